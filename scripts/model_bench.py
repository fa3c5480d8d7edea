#!/usr/bin/env python3
# Model against transistors

import argparse
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_deck  # noqa: E402
import swap_average  # noqa: E402
from spice_deck import DeckError  # noqa: E402
from swap_average import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCK_DECKS = ROOT / "benches" / "model"
GAIN_DECK = ROOT / "benches" / "gain.sp"
MODEL_SOURCES = [ROOT / "model" / "conveyor_tb.sv", ROOT / "model" / "conveyor.sv",
                 ROOT / "rtl" / "sequencer.sv"]

CURRENT_A = 100e-9
VOUT_V = 0.8
RECORD_US = 1001
PERIODS = 8
BOLTZMANN_V_PER_K = 8.617333262e-5
FIT_LOW_A = 10e-12
FIT_HIGH_A = 350e-9
ANCHOR_A = 100e-9
MIN_FIT_POINTS = 10
SPICE_TIMEOUT_S = 900
MODEL_TIMEOUT_S = 600
SIGNS = ("pos", "neg")
MODEL_COLUMNS = ("time", "swap", "cell_i", "out_i")
MODEL_HEADER = "time swap cell_i out_i"
GAIN_COLUMNS = ("time", "swap", "vsense_in", "vsense_out")
GAIN_HEADER = "time v(xdut.xtop.swap) i(vsense_in) i(vsense_out)"
FOLLOWER_FIGURES = ["riso_source_ohm", "riso_sink_ohm", "ron_source_ohm", "ron_sink_ohm",
                    "rpre_ohm"]
OTA_FIGURES = ["rest_gate_v", "gate_high_v", "gate_low_v", "servo_gate_v", "servo_input_v",
               "a0_db", "pole_hz"]
MIRROR_FIGURES = ["drive_a"] + [f"{phase}_{case}_a" for phase in ("low", "high")
                                for case in ("rest", "mn", "mp")]
SWAP_FIGURES = ["swap_rest_a"]


class ModelError(Exception):
    pass


def progress(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


@dataclass
class Side:
    """One side's averages over the same whole swap periods."""
    iin_avg: float
    iout_avg: float

    @property
    def gain(self):
        return self.iout_avg / self.iin_avg


def worst(values):
    """Return the value of largest magnitude, sign kept; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    return max(values, key=abs)


def compare(model, transistors):
    """Return the agreement and error figures from each side's averages at each sign.

    Each gain is that side's own averaged output over its own averaged input, so a small
    difference in the electrode's potential, which moves both currents alike, reads zero.
    """
    for side, name in ((model, "model"), (transistors, "transistors")):
        missing = [sign for sign in SIGNS if sign not in side]
        if missing:
            raise MeasurementError(f"{name} lack the {' and '.join(missing)} run")
        for sign in SIGNS:
            for field in ("iin_avg", "iout_avg"):
                value = getattr(side[sign], field)
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise MeasurementError(f"{name} {sign} {field} is {value}")
            if abs(side[sign].iin_avg) < swap_average.MIN_INPUT_CURRENT_A:
                raise MeasurementError(f"{name} {sign} mean input current is "
                                       f"{side[sign].iin_avg:.3g} A, so the gain is undefined")
            expected = 1.0 if sign == "pos" else -1.0
            if math.copysign(1.0, side[sign].iin_avg) != expected:
                raise MeasurementError(f"{name} {sign} mean input current is "
                                       f"{side[sign].iin_avg:.3g} A, of the wrong sign")

    figures = {}
    for sign in SIGNS:
        figures[f"agreement_{sign}_pct"] = 100.0 * (model[sign].gain - transistors[sign].gain)
        figures[f"model_error_{sign}_pct"] = 100.0 * (model[sign].gain - 1.0)
        figures[f"transistor_error_{sign}_pct"] = 100.0 * (transistors[sign].gain - 1.0)
    figures["agreement_pct"] = worst(figures[f"agreement_{sign}_pct"] for sign in SIGNS)
    figures["gain_error_pct"] = worst(figures[f"model_error_{sign}_pct"] for sign in SIGNS)
    return figures


def measure_record(path, columns, header, periods=PERIODS):
    """Average a record's currents over its last whole swap periods."""
    names, lines, table = swap_average.read_table(str(path), columns)
    swap_average.check_names(str(path), names, columns, header)
    record = swap_average.Record(str(path), names, lines, *table.T)
    result = swap_average.measure(record, periods)
    return Side(result.iin_avg, result.iout_avg)


# Block parameters

def fit_follower(vgs, current, thermal_v, name):
    """Fit I = I_0 exp((V_gs - V_t)/(n U_T)) over the current range that matters.

    I_0 is the anchor current, so V_t is the fitted gate-source voltage at 100 nA.
    """
    if current.min() > FIT_LOW_A or current.max() < FIT_HIGH_A:
        raise MeasurementError(
            f"{name} spans {current.min():.3g} to {current.max():.3g} A in the sweep, "
            f"which must reach {FIT_LOW_A:.3g} to {FIT_HIGH_A:.3g} A")
    inside = (current >= FIT_LOW_A) & (current <= FIT_HIGH_A)
    if inside.sum() < MIN_FIT_POINTS:
        raise MeasurementError(f"{name} has {inside.sum()} sweep points from {FIT_LOW_A:.3g} "
                               f"to {FIT_HIGH_A:.3g} A, {MIN_FIT_POINTS} needed")
    order = np.argsort(vgs[inside])
    if np.any(np.diff(current[inside][order]) <= 0):
        raise MeasurementError(f"{name} current does not rise with its gate drive")
    slope, intercept = np.polyfit(vgs[inside], np.log(current[inside]), 1)
    if slope <= 0:
        raise MeasurementError(f"{name} fit falls with its gate drive")
    residual = intercept + slope * vgs[inside] - np.log(current[inside])
    worst_pct = 100 * np.expm1(np.abs(residual).max())
    progress(f"{name}: {inside.sum()} points, worst fit error {worst_pct:.1f} %")
    return {"vt": (math.log(ANCHOR_A) - intercept) / slope,
            "i0": ANCHOR_A,
            "n": 1.0 / (slope * thermal_v)}


def crossing(vgs, mn, mp):
    """Return the gate-source voltage where both followers carry the same current."""
    difference = np.log(mn) - np.log(mp)
    changes = np.flatnonzero(np.diff(np.sign(difference)) != 0)
    if changes.size != 1:
        raise MeasurementError(f"the follower currents cross {changes.size} times in the sweep")
    k = changes[0]
    return vgs[k] - difference[k] * (vgs[k + 1] - vgs[k]) / (difference[k + 1] - difference[k])


def followers(folder, header, netlist, temp_c):
    text = spice_deck.run(spice_deck.assemble(BLOCK_DECKS / "followers.sp", header, netlist),
                          folder, "followers", SPICE_TIMEOUT_S)
    values = spice_deck.figures(text, FOLLOWER_FIGURES, "followers.sp")
    _, _, table = swap_average.read_table(str(Path(folder) / "followers.dat"),
                                          ("gate-source voltage", "Mn current", "Mp current"))
    vgs, mn, mp = table.T
    if np.any(mn <= 0) or np.any(mp <= 0):
        raise MeasurementError("a follower current in followers.dat is not positive")

    # Fit each follower where it conducts
    thermal_v = BOLTZMANN_V_PER_K * (temp_c + 273.15)
    n_fit = fit_follower(vgs, mn, thermal_v, "Mn")
    p_fit = fit_follower(-vgs, mp, thermal_v, "Mp")
    return {
        "vtn": n_fit["vt"], "i0n": n_fit["i0"], "nn": n_fit["n"],
        "vtp": p_fit["vt"], "i0p": p_fit["i0"], "np": p_fit["n"],
        "riso": 0.5 * (values["riso_source_ohm"] + values["riso_sink_ohm"]),
        "ron": 0.5 * (values["ron_source_ohm"] + values["ron_sink_ohm"]),
        "rpre": values["rpre_ohm"],
    }, crossing(vgs, mn, mp)


def ota_parameters(values):
    """Return A0, p1, V_g0, V_os and the output limits from the OTA deck's figures.

    The offset is placed so that the linear law meets the servo's point, the OTA's operating
    point in the conveyor at rest.
    """
    a0 = 10.0 ** (values["a0_db"] / 20.0)
    vos = (values["servo_gate_v"] - values["rest_gate_v"]) / a0 + values["servo_input_v"]
    return {"a0": a0, "p1": 2.0 * math.pi * values["pole_hz"], "vg0": values["rest_gate_v"],
            "vos": vos, "vg_low": values["gate_low_v"], "vg_high": values["gate_high_v"]}


def mirror_parameters(values):
    """Return each mirror's gain in each phase and the output offset from the mirror deck."""
    drive = values["drive_a"]
    if drive <= 0:
        raise MeasurementError(f"the mirror deck's drive is {drive:.3g} A")
    parameters = {}
    for phase in ("low", "high"):
        rest = values[f"{phase}_rest_a"]
        parameters[f"gp_{phase}"] = (values[f"{phase}_mn_a"] - rest) / drive
        parameters[f"gn_{phase}"] = (rest - values[f"{phase}_mp_a"]) / drive
    parameters["ios"] = values["swap_rest_a"]
    return parameters


def ota(folder, header, netlist, rest_gate_v):
    deck = spice_deck.assemble(BLOCK_DECKS / "ota.sp", header, netlist,
                               {"vo": f"{rest_gate_v:.9g}"})
    text = spice_deck.run(deck, folder, "ota", SPICE_TIMEOUT_S)
    return ota_parameters(spice_deck.figures(text, OTA_FIGURES, "ota.sp"))


def mirrors(folder, header, netlist):
    text = spice_deck.run(spice_deck.assemble(BLOCK_DECKS / "mirrors.sp", header, netlist),
                          folder, "mirrors", SPICE_TIMEOUT_S)
    values = spice_deck.figures(text, MIRROR_FIGURES, "mirrors.sp")

    # Take the offset with the swap running
    # The charge that the crossbar moves at each edge reaches the output only on average.
    text = spice_deck.run(spice_deck.assemble(BLOCK_DECKS / "mirrors_swap.sp", header, netlist),
                          folder, "mirrors_swap", SPICE_TIMEOUT_S)
    values.update(spice_deck.figures(text, SWAP_FIGURES, "mirrors_swap.sp"))
    return mirror_parameters(values)


def write_parameters(path, parameters):
    path.write_text("".join(f"+{name}={value:.12g}\n" for name, value in parameters.items()))


# Model and transistor runs

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "conveyor.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
    command += [str(source) for source in MODEL_SOURCES]
    done = run_tool(command, folder, folder / "compile.log", MODEL_TIMEOUT_S)
    if done != 0 or not image.is_file():
        raise ModelError(f"iverilog failed, see {folder / 'compile.log'}")
    warnings = [line for line in (folder / "compile.log").read_text().splitlines() if line.strip()]
    if warnings:
        raise ModelError(f"iverilog warned: {warnings[0]}")
    return image


def run_tool(command, folder, log_path, timeout):
    try:
        with open(log_path, "w") as log:
            return subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=timeout).returncode
    except FileNotFoundError:
        raise ModelError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} ran past {timeout} s, see {log_path}") from None


def run_model(image, folder, parameters, current):
    name = f"model_{'pos' if current > 0 else 'neg'}"
    record = folder / f"{name}.dat"
    command = ["vvp", "-n", str(image), f"+iin={current:.9g}", f"+stop_us={RECORD_US}",
               f"+record={record}"]
    command += [f"+{key}={value:.12g}" for key, value in parameters.items()]
    log_path = folder / f"{name}.log"
    done = run_tool(command, folder, log_path, MODEL_TIMEOUT_S)
    log = log_path.read_text(errors="replace")
    if done != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"the model run at {current:.3g} A failed, see {log_path}")
    return record


def run_transistors(folder, header, netlist, current):
    name = f"gain_{'pos' if current > 0 else 'neg'}"
    deck = spice_deck.assemble(GAIN_DECK, header, netlist,
                               {"iin": f"{current:.9g}", "vout": f"{VOUT_V:.9g}"})
    run_folder = Path(folder) / name
    spice_deck.run(deck, run_folder, "gain", SPICE_TIMEOUT_S)
    return run_folder / "gain.dat"


# Command line

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run this as a command bench of signoff")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise ModelError(f"{name} is '{settings[name]}', not a number") from None
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Take the model's parameters from block simulations at the corner of "
                    "$SIGNOFF_HEADER, run the model and the conveyor's gain deck at +-100 nA, "
                    "and print their agreement over whole swap periods.")
    parser.parse_args(argv)

    try:
        corner = environment()
        folder = Path(corner["SIGNOFF_DIR"])
        header = Path(corner["SIGNOFF_HEADER"])
        netlist = Path(corner["SIGNOFF_NETLIST"])
        vdd = corner["SIGNOFF_VDD"]
        temp_c = corner["SIGNOFF_TEMP"]

        # Simulate the blocks
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {vdd} V, {temp_c} C")
        progress("simulating the followers and switches")
        follower_parameters, rest_offset = followers(folder / "followers", header, netlist, temp_c)
        rest_gate_v = vdd / 2.0 + rest_offset
        progress(f"the followers carry equal currents with the gate {1e3 * rest_offset:.1f} mV "
                 "above sense")
        progress("simulating the OTA")
        ota_parameters = ota(folder / "ota", header, netlist, rest_gate_v)
        progress("simulating the mirrors in each swap phase")
        mirror_parameters = mirrors(folder / "mirrors", header, netlist)
        parameters = {**ota_parameters, **follower_parameters, **mirror_parameters}
        settings = {"vdd": vdd, "temp_c": temp_c, **parameters}
        write_parameters(folder / "model_parameters.txt", settings)
        progress(f"parameters written to {folder / 'model_parameters.txt'}")

        # Run the model
        model_folder = folder / "model"
        image = compile_model(model_folder)
        model = {}
        for sign, current in zip(SIGNS, (CURRENT_A, -CURRENT_A)):
            progress(f"running the model at {current:+.3g} A")
            record = run_model(image, model_folder, settings, current)
            model[sign] = measure_record(record, MODEL_COLUMNS, MODEL_HEADER)

        # Run the transistors
        transistors = {}
        for sign, current in zip(SIGNS, (CURRENT_A, -CURRENT_A)):
            progress(f"running the gain deck at {current:+.3g} A, out at {VOUT_V} V")
            record = run_transistors(folder, header, netlist, current)
            transistors[sign] = measure_record(record, GAIN_COLUMNS, GAIN_HEADER)

        figures = {**compare(model, transistors), **parameters}
        broken = [name for name, value in figures.items() if not math.isfinite(value)]
        if broken:
            raise MeasurementError(f"{', '.join(broken)} not finite")
    except (DeckError, MeasurementError, ModelError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    # Print figures
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"simulations took {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
