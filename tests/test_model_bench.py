# Model bench tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import model_bench  # noqa: E402
import spice_deck  # noqa: E402
from model_bench import Side  # noqa: E402
from ripple import CURRENT, alternating, ripple, write_record  # noqa: E402
from spice_deck import DeckError  # noqa: E402
from swap_average import MeasurementError  # noqa: E402

MODEL_HEADER = model_bench.MODEL_HEADER
GAIN_HEADER = model_bench.GAIN_HEADER
TIGHT = 1e-5


def sides(pos_gain, neg_gain, pos_input=CURRENT, neg_input=-CURRENT):
    return {"pos": Side(pos_input, pos_gain * pos_input),
            "neg": Side(neg_input, neg_gain * neg_input)}


def progress(message):
    print(f"test_model_bench: {message}", file=sys.stderr, flush=True)


# Comparison known answers

def test_equal_gains_inputs_apart_read_zero():
    # DR11: the model's electrode potential differs, so its cell current is 1 % off, and an
    # equal gain must still read zero agreement.
    figures = model_bench.compare(sides(1.002, 0.997, 1.01 * CURRENT, -1.01 * CURRENT),
                                  sides(1.002, 0.997))
    assert figures["agreement_pos_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["agreement_neg_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["agreement_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["gain_error_pct"] == pytest.approx(-0.3, abs=1e-9)


def test_equal_gains_records_apart_read_zero(tmp_path):
    gains = alternating(16)
    write_record(tmp_path / "model_pos.dat", ripple(gains, current=1.01 * CURRENT), MODEL_HEADER)
    write_record(tmp_path / "model_neg.dat", ripple(gains, current=-1.01 * CURRENT), MODEL_HEADER)
    write_record(tmp_path / "gain_pos.dat", ripple(gains, current=CURRENT), GAIN_HEADER)
    write_record(tmp_path / "gain_neg.dat", ripple(gains, current=-CURRENT), GAIN_HEADER)
    model = {sign: model_bench.measure_record(tmp_path / f"model_{sign}.dat",
                                              model_bench.MODEL_COLUMNS, MODEL_HEADER)
             for sign in model_bench.SIGNS}
    transistors = {sign: model_bench.measure_record(tmp_path / f"gain_{sign}.dat",
                                                    model_bench.GAIN_COLUMNS, GAIN_HEADER)
                   for sign in model_bench.SIGNS}
    assert model["pos"].iin_avg == pytest.approx(1.01 * CURRENT, rel=1e-6)
    figures = model_bench.compare(model, transistors)
    assert figures["agreement_pct"] == pytest.approx(0.0, abs=100 * TIGHT)
    assert figures["gain_error_pct"] == pytest.approx(0.1190476, abs=100 * TIGHT)


@pytest.mark.parametrize("model_gain, transistor_gain, expected",
                         [(2.0, 1.0, 100.0), (1.0, 2.0, -100.0)])
def test_factor_two(model_gain, transistor_gain, expected):
    figures = model_bench.compare(sides(model_gain, model_gain),
                                  sides(transistor_gain, transistor_gain))
    for sign in model_bench.SIGNS:
        assert figures[f"agreement_{sign}_pct"] == pytest.approx(expected, rel=1e-12)
        assert figures[f"model_error_{sign}_pct"] == pytest.approx(100.0 * (model_gain - 1.0),
                                                                  rel=1e-12)
    assert figures["agreement_pct"] == pytest.approx(expected, rel=1e-12)


def test_factor_two_in_one_sign_only():
    figures = model_bench.compare(sides(1.0, 2.0), sides(1.0, 1.0))
    assert figures["agreement_pos_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["agreement_neg_pct"] == pytest.approx(100.0, rel=1e-12)
    assert figures["agreement_pct"] == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("pos, neg, expected", [(0.003, -0.004, -0.004), (-0.004, 0.003, -0.004),
                                                (-0.003, 0.004, 0.004), (0.004, -0.003, 0.004)])
def test_worst_sign_kept_either_order(pos, neg, expected):
    figures = model_bench.compare(sides(1.0 + pos, 1.0 + neg), sides(1.0, 1.0))
    assert figures["agreement_pct"] == pytest.approx(100.0 * expected, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(100.0 * expected, rel=1e-9)
    figures = model_bench.compare(sides(1.0, 1.0), sides(1.0 + pos, 1.0 + neg))
    assert figures["agreement_pct"] == pytest.approx(-100.0 * expected, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-12)


# Comparison failures

@pytest.mark.parametrize("edit, message", [
    (lambda side: side.pop("neg"), "lack the neg run"),
    (lambda side: side.pop("pos"), "lack the pos run"),
    (lambda side: setattr(side["pos"], "iout_avg", float("nan")), "iout_avg is nan"),
    (lambda side: setattr(side["neg"], "iin_avg", float("inf")), "iin_avg is inf"),
    (lambda side: setattr(side["pos"], "iin_avg", None), "iin_avg is None"),
    (lambda side: setattr(side["pos"], "iin_avg", 0.0), "gain is undefined"),
    (lambda side: setattr(side["neg"], "iin_avg", CURRENT), "of the wrong sign"),
])
@pytest.mark.parametrize("broken", ["model", "transistors"])
def test_bad_sides_fail(edit, message, broken):
    model, transistors = sides(1.0, 1.0), sides(1.0, 1.0)
    edit(model if broken == "model" else transistors)
    with pytest.raises(MeasurementError, match=message):
        model_bench.compare(model, transistors)


def record_lines(tmp_path, header):
    path = write_record(tmp_path / "record.dat", ripple(alternating(16)), header)
    return path, path.read_text().splitlines()


@pytest.mark.parametrize("edit, message", [
    (None, "not found"),
    (lambda lines: [], "is empty"),
    (lambda lines: lines[:1] + [lines[1].rsplit(" ", 1)[0] + " 1.0x-07"] + lines[2:],
     "is not a number"),
    (lambda lines: ["time swap out_i cell_i"] + lines[1:], "header column 3 is out_i"),
    (lambda lines: ["time swap cell_i"] + [line.rsplit(" ", 1)[0] for line in lines[1:]],
     "header names 3 columns"),
    (lambda lines: lines[:len(lines) * 9 // 10], "record truncated"),
])
def test_bad_model_records_fail(tmp_path, edit, message):
    path, lines = record_lines(tmp_path, MODEL_HEADER)
    if edit is None:
        path.unlink()
    else:
        path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasurementError, match=message):
        model_bench.measure_record(path, model_bench.MODEL_COLUMNS, MODEL_HEADER)


def test_transistor_record_columns_checked(tmp_path):
    path, _ = record_lines(tmp_path, "time v(xdut.xtop.swap) i(vsense_out) i(vsense_in)")
    with pytest.raises(MeasurementError, match=r"header column 3 is i\(vsense_out\)"):
        model_bench.measure_record(path, model_bench.GAIN_COLUMNS, GAIN_HEADER)


# Block parameters

def test_follower_fit_known_answer():
    thermal_v = model_bench.BOLTZMANN_V_PER_K * 300.15
    vgs = np.arange(-0.6, 0.75, 0.01)
    current = 100e-9 * np.exp((vgs - 0.41) / (1.45 * thermal_v))
    fit = model_bench.fit_follower(vgs, current, thermal_v, "Mn")
    assert fit["n"] == pytest.approx(1.45, rel=1e-9)
    assert fit["vt"] == pytest.approx(0.41, abs=1e-9)
    assert fit["i0"] == model_bench.ANCHOR_A


def test_follower_fit_range_checked():
    thermal_v = model_bench.BOLTZMANN_V_PER_K * 300.15
    vgs = np.arange(-0.6, 0.3, 0.01)
    current = 100e-9 * np.exp((vgs - 0.41) / (1.45 * thermal_v))
    with pytest.raises(MeasurementError, match="must reach"):
        model_bench.fit_follower(vgs, current, thermal_v, "Mn")


def test_crossing_known_answer():
    vgs = np.arange(-0.5, 0.5, 0.01)
    mn = 1e-9 * np.exp((vgs - 0.1) / 0.04)
    mp = 1e-9 * np.exp(-(vgs - 0.1) / 0.05)
    assert model_bench.crossing(vgs, mn, mp) == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(MeasurementError, match="cross 0 times"):
        model_bench.crossing(vgs, mn, mn * 2)


def test_mirror_parameters_known_answer():
    # Every phase and mirror has its own gain, so an exchanged name or sign shows
    values = {"drive_a": 1e-7, "low_rest_a": 2e-12, "high_rest_a": 4e-12,
              "low_mn_a": 1.01e-7 + 2e-12, "low_mp_a": -0.97e-7 + 2e-12,
              "high_mn_a": 0.99e-7 + 4e-12, "high_mp_a": -1.03e-7 + 4e-12,
              "swap_rest_a": 30e-12}
    parameters = model_bench.mirror_parameters(values)
    assert parameters["gp_low"] == pytest.approx(1.01, rel=1e-9)
    assert parameters["gn_low"] == pytest.approx(0.97, rel=1e-9)
    assert parameters["gp_high"] == pytest.approx(0.99, rel=1e-9)
    assert parameters["gn_high"] == pytest.approx(1.03, rel=1e-9)
    assert parameters["ios"] == pytest.approx(30e-12, rel=1e-9)


def test_ota_parameters_known_answer():
    # An OTA of exactly 60 dB resting at 1.3 V, held at 1.0 V by 0.3 mV at sense, has no offset
    values = {"a0_db": 60.0, "pole_hz": 1e4, "rest_gate_v": 1.3, "servo_gate_v": 1.0,
              "servo_input_v": 0.3e-3, "gate_low_v": 0.07, "gate_high_v": 1.79}
    parameters = model_bench.ota_parameters(values)
    assert parameters["a0"] == pytest.approx(1000.0, rel=1e-12)
    assert parameters["p1"] == pytest.approx(2 * math.pi * 1e4, rel=1e-12)
    assert parameters["vos"] == pytest.approx(0.0, abs=1e-12)
    values["servo_input_v"] = 0.5e-3
    assert model_bench.ota_parameters(values)["vos"] == pytest.approx(0.2e-3, rel=1e-9)


# Deck assembly

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def corner(tmp_path):
    header = write(tmp_path / "run" / "header.spice", ".param vdd=1.8\n")
    netlist = write(tmp_path / "run" / "cells.spice",
                    "* cells\n.subckt ota a b\nr1 a b 1k\n.ends ota\n"
                    ".subckt mirror_p a b\nr1 a b 1k\n.ends mirror_p\n")
    return header, netlist


def test_nested_includes_relative_to_each_file(tmp_path, corner):
    write(tmp_path / "deck" / "top.sp", "Nested deck\n.include parts/fixture.spice\nvtop a 0 1\n")
    write(tmp_path / "deck" / "parts" / "fixture.spice",
          "* fixture\n.include ../../lib/core.spice\nvfixture b 0 1\n")
    write(tmp_path / "lib" / "core.spice",
          "* core\n.include cells/ota.spice\n.subckt core a b\nxota a b ota\n"
          "xmirror a b\n+ mirror_p\n.ends\n")
    write(tmp_path / "lib" / "cells" / "ota.spice",
          "* own copy\n.subckt ota a b\nr9 a b 9k\n.ends\n")
    text = spice_deck.assemble(tmp_path / "deck" / "top.sp", *corner, {"iin": "-1e-07"})
    lines = text.splitlines()
    assert lines[0] == "Nested deck"
    assert lines[1] == f".include {corner[0].resolve()}"
    assert lines[2] == f".include {corner[1].resolve()}"
    assert "r9 a b 9k" not in lines
    order = [lines.index(line) for line in (".subckt core a b", "vfixture b 0 1", "vtop a 0 1")]
    assert order == sorted(order)
    assert lines[-2:] == [".param iin=-1e-07", ".end"]
    assert not any("sky130_fd_sc_hd.spice" in line for line in lines)


def test_kit_cells_bring_the_kit_library(tmp_path, corner, monkeypatch):
    kit = write(tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" /
                "sky130_fd_sc_hd.spice", "* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    deck = write(tmp_path / "deck.sp",
                 "Kit cells\nx1 a b vss vss vdd vdd y\n+ sky130_fd_sc_hd__and2_1\n")
    text = spice_deck.assemble(deck, *corner)
    assert f".include {kit.resolve()}" in text.splitlines()

    # A deck that includes the library itself keeps its own line alone
    deck = write(tmp_path / "deck.sp", f"Kit cells\n.include {kit}\nx1 a b vss vss vdd vdd y "
                                        "sky130_fd_sc_hd__and2_1\n")
    lines = spice_deck.assemble(deck, *corner).splitlines()
    assert lines.count(f".include {kit.resolve()}") == 1


@pytest.mark.parametrize("text, extra, message", [
    ("Missing\n.include nowhere.spice\n", {}, "nowhere.spice not found"),
    ("Loop\n.include deck.sp\n", {}, "includes itself"),
    ("Library\n.lib /models.lib tt\n", {}, "models come from the corner's header"),
    (".include other.spice\n", {"other.spice": "* other\n"}, "must be the deck's title"),
    ("Open\n.subckt lone a b\nr1 a b 1k\n", {}, "left open"),
    ("Unset\n.include $NO_SUCH_FOLDER_SET/x.spice\n", {}, "unset variable"),
])
def test_bad_decks_fail(tmp_path, corner, text, extra, message):
    for name, content in extra.items():
        write(tmp_path / name, content)
    deck = write(tmp_path / "deck.sp", text)
    with pytest.raises(DeckError, match=message):
        spice_deck.assemble(deck, *corner)


def test_missing_corner_files_fail(tmp_path, corner):
    deck = write(tmp_path / "deck.sp", "Plain\nr1 a 0 1k\n")
    with pytest.raises(DeckError, match="netlist .* not found"):
        spice_deck.assemble(deck, corner[0], tmp_path / "no_cells.spice")


def test_figures_read_and_checked():
    log = ("a0_db               =  5.88e+01\npole_hz = 1.38e+04 at= 2.0e+00\nrest = nan\n"
           "drive_a = 1.0000000000e-07\n")
    values = spice_deck.figures(log, ["a0_db", "drive_a"], "ota.sp")
    assert values == {"a0_db": 58.8, "drive_a": 1e-7}
    with pytest.raises(DeckError, match="printed no pole_hz"):
        spice_deck.figures(log, ["pole_hz"], "ota.sp")
    with pytest.raises(DeckError, match="rest is nan"):
        spice_deck.figures(log, ["rest"], "ota.sp")
    assert spice_deck.log_errors("Error: measure  pole_hz  when(WHEN) : out of interval\nok\n")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR" in err


# Model

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed for the model tests")
    folder = tmp_path_factory.mktemp("model")
    progress("compiling the model")
    return model_bench.compile_model(folder), folder


def phase_gains(record, start_us, end_us):
    data = np.loadtxt(record, skiprows=1)
    time, swap, cell, out = data.T
    inside = (time > start_us * 1e-6) & (time < end_us * 1e-6)
    assert inside.sum() > 10
    return out[inside].mean() / cell[inside].mean(), swap[inside].mean()


@pytest.mark.parametrize("current", [CURRENT, -CURRENT])
def test_model_copies_each_mirror_in_each_phase(model_image, current):
    # Every mirror and phase has its own gain, so an exchanged mirror, phase or sign shows
    image, folder = model_image
    gains = {"gp_low": 1.03, "gp_high": 0.99, "gn_low": 0.96, "gn_high": 0.98, "ios": 0.0}
    progress(f"running the model at {current:+.3g} A for 301 us")
    command = ["vvp", "-n", str(image), f"+iin={current}", "+stop_us=301",
               f"+record={folder / 'phases.dat'}"]
    command += [f"+{key}={value}" for key, value in gains.items()]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    high, high_swap = phase_gains(folder / "phases.dat", 210, 245)
    low, low_swap = phase_gains(folder / "phases.dat", 260, 295)
    assert high_swap == pytest.approx(1.8) and low_swap == 0.0
    mirror = "gp" if current > 0 else "gn"
    assert high == pytest.approx(gains[f"{mirror}_high"], abs=1e-3)
    assert low == pytest.approx(gains[f"{mirror}_low"], abs=1e-3)


def test_model_needs_its_settings(model_image):
    image, folder = model_image
    done = subprocess.run(["vvp", "-n", str(image), "+stop_us=10", f"+record={folder / 'x.dat'}"],
                          cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "+iin=AMPERES" in done.stdout + done.stderr
