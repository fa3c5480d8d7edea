#!/usr/bin/env python3
# Long records of the conveyor model

import argparse
import csv
import math
import re
import resource
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import crossing  # noqa: E402
import model_bench  # noqa: E402
import swap_average  # noqa: E402
from model_bench import ModelError  # noqa: E402
from swap_average import (MeasurementError, check_names, find_edges, read_table,  # noqa: E402
                          whole_period_window, window_mean)

ROOT = Path(__file__).resolve().parents[1]
CROSSING_DECK = ROOT / "benches" / "crossing.sp"

# Model settings and records
PARAMETER_NAMES = ("vdd", "temp_c", "a0", "p1", "vg0", "vos", "vg_low", "vg_high", "vtn", "i0n",
                   "nn", "vtp", "i0p", "np", "riso", "ron", "rpre", "gp_low", "gn_low", "gp_high",
                   "gn_high", "ios")
PARAMETER_LINE = re.compile(r"\+(?P<name>[a-z_]\w*)=(?P<value>\S+)")
DEFAULT_STEP_NS = 10.0
DEFAULT_DECIMATION = 25
MIN_TIMEOUT_S = model_bench.MODEL_TIMEOUT_S

# Time-out of a run
# A step takes about 20 us of CPU, so ten times that leaves room for a loaded machine.
STEP_CPU_S = 200e-6
MODEL_COLUMNS = model_bench.MODEL_COLUMNS
MODEL_HEADER = model_bench.MODEL_HEADER
RAMP_COLUMNS = ("time", "swap", "counter_v", "program_i", "cell_i", "out_i")
RAMP_HEADER = "time swap counter_v program_i cell_i out_i"
PERIODS = model_bench.PERIODS

# Gain sweep
SWEEP_LOW_A = 10e-12
SWEEP_HIGH_A = 350e-9
POINTS_PER_DECADE = 3
TRANSISTOR_CURRENTS_A = (1e-9, 10e-9, 100e-9, 350e-9)
TRANSISTOR_VOUT_V = model_bench.VOUT_V
GAIN_ROWS = ("gain_error", "function_typical", "function_corners", "gain_error_1na")
STRETCH_LIMIT = (1e-9, 5.0)
BINDING_LIMIT = (100e-9, 1.5)
END_LIMIT_PCT = 5.0
SETTLED_PP = 0.01

# Settling ahead of the averaged periods
# The model's gain error takes about 13 ms at 10 pA and 2 ms at 464 pA to come within 0.001
# percentage points of its final value, against the 2 ms below 5 nA of the transistor deck, so
# the lower decades settle longer. Every record holds eight more periods ahead of the averaged
# ones, so that each point can show that it has settled.
SETTLE_US = ((200e-12, 20000.0), (1e-9, 5000.0), (5e-9, 2000.0))
CHECK_SETTLE_US = 800.0

# Cyclic voltammetry
CV_PEAK_TO_PEAK_V = 0.7
CV_RATE_V_PER_S = 0.1
CV_RCT_OHM = 1e6
CV_HOLD_S = 1e-3
CV_STEP_NS = 5000.0
CV_ROW_S = 25e-6
CV_TAIL_S = 100e-6
AWAY_A = 1e-9
NEAR_PLOT_A = 5e-9
COUNTER_TOLERANCE_V = 1e-6

# Step check
# Each stretch runs at 10 ns and at the record's step from the same hold, one centred on the
# top vertex and one on the first zero crossing, and the per-period means must agree.
STRETCH_S = 20e-3
STRETCH_CENTRES = (("vertex", 1.0), ("crossing", 0.5))
STEP_TOLERANCE_A = 0.1e-12

# Crossing stimulus of benches/crossing.sp
CROSSING_PARAMETERS = ("rramp", "istart", "istop", "tramp", "tspan")
CROSSING_ROWS = {"crossing_error": "error_na", "crossing_stall": "stall_us"}
SPICE_NUMBER = re.compile(r"(?P<mantissa>[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                          r"(?P<suffix>meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}
PARAM_LINE = re.compile(r"^\s*\.param\s+(?P<body>.*)$", re.IGNORECASE)
TRAN_LINE = re.compile(r"^\s*\.?tran\s+(?P<step>\S+)\s+(?P<stop>\S+)", re.IGNORECASE)

# Plots
WIDTH_IN = 7.0
HEIGHT_IN = 6.4
DPI = 100
CAPTION_CHARACTERS = 125


def progress(message):
    print(f"model_records: {message}", file=sys.stderr, flush=True)


def add_caption(figure, text, lines_height=0.018):
    """Write the caption under the axes and return the height that it takes."""
    lines = [line for paragraph in text.split("\n")
             for line in textwrap.wrap(paragraph, CAPTION_CHARACTERS)]
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom")
    return 0.01 + lines_height * len(lines)


def current_label(amps, signed=True):
    sign = "+" if signed else ""
    if abs(amps) >= 1e-9:
        return f"{amps * 1e9:{sign}.4g} nA"
    return f"{amps * 1e12:{sign}.4g} pA"


# Model runs

def read_parameters(path):
    """Return the model's plusargs from a parameter file that the model bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found; run the model bench at the corner first")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PARAMETER_LINE.fullmatch(line.strip())
        if match is None:
            raise ModelError(f"{path} line {number}: '{line}' is not +NAME=VALUE")
        try:
            value = float(match["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: {match['name']} is '{match['value']}'")
        if match["name"] in parameters:
            raise ModelError(f"{path} line {number}: {match['name']} is given twice")
        parameters[match["name"]] = value
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    unknown = [name for name in parameters if name not in PARAMETER_NAMES]
    if unknown:
        raise ModelError(f"{path} holds unknown parameters {', '.join(unknown)}")
    return parameters


@dataclass
class Run:
    """One model run: its plusargs beyond the parameters, and its length."""
    name: str
    stop_us: float
    settings: dict
    step_ns: float = DEFAULT_STEP_NS

    @property
    def steps(self):
        return self.stop_us * 1e3 / self.step_ns


def run_model(image, folder, parameters, run):
    record = folder / f"{run.name}.dat"
    log_path = folder / f"{run.name}.log"
    command = ["vvp", "-n", str(image), f"+stop_us={run.stop_us:.12g}", f"+record={record}",
               f"+step_ns={run.step_ns:.12g}"]
    command += [f"+{key}" if value is None else f"+{key}={value}"
                for key, value in run.settings.items()]
    command += [f"+{key}={value:.12g}" for key, value in parameters.items()]
    timeout = max(MIN_TIMEOUT_S, run.steps * STEP_CPU_S)
    started = time.monotonic()
    done = model_bench.run_tool(command, folder, log_path, timeout)
    log = log_path.read_text(errors="replace")
    if done != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"the model run {run.name} failed, see {log_path}")
    progress(f"{run.name}: {run.stop_us / 1e3:.6g} ms at {run.step_ns:g} ns in "
             f"{time.monotonic() - started:.1f} s")
    return record


def run_all(folder, parameters, runs, jobs):
    """Compile the model once and run each record, jobs at a time; return their paths."""
    folder = Path(folder).resolve()
    image = model_bench.compile_model(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_model, image, folder, parameters, run) for run in runs]
        return [future.result() for future in futures]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_name(label):
    """Return the label with the commit that the working copy stands on."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise ModelError("git did not answer, so the run cannot be named") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise ModelError(f"git describe failed: {done.stderr.strip()}")
    return f"{label} on commit {done.stdout.strip()}"


# Gain sweep

def sweep_currents(low=SWEEP_LOW_A, high=SWEEP_HIGH_A, per_decade=POINTS_PER_DECADE):
    """Return magnitudes from low at per_decade points a decade, 3 digits, high as the last."""
    currents = []
    step = 0
    while True:
        value = float(f"{low * 10.0 ** (step / per_decade):.3g}")
        if value >= high * (1.0 - 1e-9):
            break
        currents.append(value)
        step += 1
    return currents + [high]


def settle_us(current):
    for below, settle in SETTLE_US:
        if abs(current) < below:
            return settle
    return CHECK_SETTLE_US


def settle_text():
    steps = [f"{settle / 1e3:g} ms below {current_label(below, False)}"
             for below, settle in SETTLE_US]
    return ", ".join(steps) + f" and {CHECK_SETTLE_US / 1e3:g} ms above"


def sweep_runs(currents):
    runs = []
    for magnitude in currents:
        for current in (magnitude, -magnitude):
            runs.append(Run(f"gain_{current:+.3g}A", model_bench.RECORD_US + settle_us(current),
                            {"iin": f"{current:.9g}"}))
    return runs


@dataclass
class Point:
    current: float
    iin_avg: float
    iout_avg: float
    earlier_iin_avg: float
    earlier_iout_avg: float
    window_end: float

    @property
    def error_pct(self):
        return 100.0 * (self.iout_avg / self.iin_avg - 1.0)

    @property
    def earlier_error_pct(self):
        return 100.0 * (self.earlier_iout_avg / self.earlier_iin_avg - 1.0)


def measure_point(path, current, periods=PERIODS, settled_pp=SETTLED_PP):
    """Average the last whole periods and the same number before them, which must agree."""
    names, lines, table = read_table(str(path), MODEL_COLUMNS)
    check_names(str(path), names, MODEL_COLUMNS, MODEL_HEADER)
    time_s, swap, iin, iout = table.T
    edges, _, _ = find_edges(time_s, swap)
    start, end, _ = whole_period_window(edges, periods)
    earlier_start, earlier_end, _ = whole_period_window(edges[:-2 * periods], periods)
    means = [window_mean(time_s, values, first, last) for first, last in
             ((start, end), (earlier_start, earlier_end)) for values in (iin, iout)]
    for value in (means[0], means[2]):
        if abs(value) < swap_average.MIN_INPUT_CURRENT_A or value * current <= 0:
            raise MeasurementError(f"{path}: mean input current {value:.4g} A at a cell current "
                                   f"of {current:.4g} A")
    point = Point(current, *means, end)
    drift = point.error_pct - point.earlier_error_pct
    if abs(drift) > settled_pp:
        raise MeasurementError(
            f"{path}: not settled, the gain error moves {drift:+.4g} percentage points between "
            f"the eight periods ending at {earlier_end * 1e6:.6g} us and those ending at "
            f"{end * 1e6:.6g} us (at most {settled_pp:g})")
    return point


def low_current_end(points, limit=END_LIMIT_PCT):
    """Return the magnitude at which |error| falls through limit going up from the lowest point.

    The crossing is interpolated in log |error| against log current, which is exact for an
    error falling as 1/I. None means that no point reaches the limit.
    """
    points = sorted(points, key=lambda point: abs(point.current))
    outside = [k for k, point in enumerate(points) if abs(point.error_pct) >= limit]
    if not outside:
        return None
    k = outside[-1]
    if k == len(points) - 1:
        raise MeasurementError(f"the gain error is {points[k].error_pct:.4g} % at the highest "
                               f"current, {current_label(points[k].current)}")
    low, high = points[k], points[k + 1]
    low_x, high_x = math.log(abs(low.current)), math.log(abs(high.current))
    low_y, high_y = math.log(abs(low.error_pct)), math.log(abs(high.error_pct))
    fraction = (math.log(limit) - low_y) / (high_y - low_y)
    return math.exp(low_x + fraction * (high_x - low_x))


def parse_where(where):
    """Return the corner and settings of a values table's where column."""
    fields = where.split()
    if not fields:
        raise MeasurementError("an empty where")
    settings = {}
    for field in fields[1:]:
        name, _, value = field.partition("=")
        try:
            settings[name] = float(value)
        except ValueError:
            raise MeasurementError(f"where '{where}': '{field}' is not NAME=NUMBER") from None
    return fields[0], settings


def read_values(path, columns=("row", "where", "value")):
    """Return the rows of a signoff values table as (row, where, value)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} not found")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise MeasurementError(f"{path}: header lacks {', '.join(missing)}")
        rows = []
        for number, entry in enumerate(reader, 2):
            text = entry["value"]
            try:
                value = float(text)
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"{path} line {number}: value '{text}' is not a number")
            rows.append((entry["row"], entry["where"], value))
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    return rows


def transistor_errors(path, currents=TRANSISTOR_CURRENTS_A, corner="tt", vout=TRANSISTOR_VOUT_V):
    """Return {current: error_pct} at both signs from the gain rows of a values table."""
    found = {}
    for row, where, value in read_values(path):
        if row not in GAIN_ROWS:
            continue
        run_corner, settings = parse_where(where)
        if run_corner != corner or not math.isclose(settings.get("vout", math.nan), vout):
            continue
        current = settings.get("iin")
        if current is None:
            raise MeasurementError(f"{path}: row {row} at '{where}' names no iin")
        key = next((known for known in found if math.isclose(known, current)), current)
        if key in found and not math.isclose(found[key], value, rel_tol=1e-9, abs_tol=1e-12):
            raise MeasurementError(f"{path}: two gain errors at '{where}', {found[key]:.9g} and "
                                   f"{value:.9g} %")
        found[key] = value
    errors = {}
    for magnitude in currents:
        for current in (magnitude, -magnitude):
            key = next((known for known in found if math.isclose(known, current)), None)
            if key is None:
                raise MeasurementError(f"{path}: no gain error at {corner} iin={current:g} "
                                       f"vout={vout:g}")
            errors[current] = found[key]
    return errors


def write_sweep_table(path, command, points, transistors, sources):
    lines = [f"# Written by {command} from {sources[0]} and {sources[1]}, model settled "
             f"{settle_text()}",
             "source,iin_a,error_pct,iin_avg_a,iout_avg_a,settle_us"]
    for point in sorted(points, key=lambda point: (point.current < 0, abs(point.current))):
        lines.append(f"model,{point.current:.3g},{point.error_pct:.6g},{point.iin_avg:.6g},"
                     f"{point.iout_avg:.6g},{settle_us(point.current):g}")
    for current, error in sorted(transistors.items(), key=lambda item: (item[0] < 0,
                                                                        abs(item[0]))):
        lines.append(f"transistors,{current:.3g},{error:.6g},,,")
    Path(path).write_text("\n".join(lines) + "\n")


def mark_limit(axes, current, limit, text):
    axes.errorbar([current], [0.0], yerr=[[limit], [limit]], fmt="none", ecolor="tab:red",
                  elinewidth=1.2, capsize=6, zorder=1)
    axes.annotate(text, (current, limit), textcoords="offset points", xytext=(0, 4),
                  fontsize=7, color="tab:red", ha="center", va="bottom")


def sweep_figure(points, transistors, ends, caption):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                         dpi=DPI, gridspec_kw={"height_ratios": (3, 2)})
    top.set_title("Gain error of the model from 10 pA to 350 nA, tt", fontsize=10)
    styles = {1: ("tab:blue", "o", "model, sourced (+)"), -1: ("tab:orange", "s",
                                                               "model, sunk (-)")}
    marks = {1: ("D", "transistors, sourced (+)"), -1: ("v", "transistors, sunk (-)")}
    for axes in (top, bottom):
        for sign, (color, marker, label) in styles.items():
            side = sorted((point for point in points if point.current * sign > 0),
                          key=lambda point: abs(point.current))
            axes.semilogx([abs(point.current) for point in side],
                          [point.error_pct for point in side], color=color, marker=marker,
                          ms=4, lw=1.2, label=label)
        for sign, (marker, label) in marks.items():
            side = sorted((current, error) for current, error in transistors.items()
                          if current * sign > 0)
            axes.plot([abs(current) for current, _ in side], [error for _, error in side],
                      ls="none", marker=marker, ms=7, mfc="none", mec="black", mew=1.2,
                      label=label)
        axes.axhline(0.0, color="0.5", lw=0.5)
        axes.grid(True, which="both", lw=0.3)
    for (current, limit), kind in ((STRETCH_LIMIT, "stretch"), (BINDING_LIMIT, "binding")):
        mark_limit(top, current, limit,
                   f"±{limit:g} % at {current_label(current, False)} ({kind})")
    for sign, end in ends.items():
        if end is not None:
            top.axvline(end, color=styles[sign][0], lw=0.6, ls=":",
                        label=f"{END_LIMIT_PCT:g} % passed, {current_label(sign * end)}")
    top.set_ylim(-20.0, 20.0)
    top.set_ylabel("gain error (%)")
    top.legend(fontsize=7, loc="lower right", ncol=2)

    # Zoom on the upper decades
    bottom.set_ylim(-0.5, 0.5)
    bottom.set_xlim(SWEEP_LOW_A / 1.5, SWEEP_HIGH_A * 1.5)
    bottom.set_ylabel("gain error (%), zoom")
    bottom.set_xlabel("|cell current| (A)")
    figure.tight_layout(rect=(0, add_caption(figure, caption), 1, 1))
    return figure


def sweep(args):
    parameters = read_parameters(args.parameters)
    transistors = transistor_errors(args.transistors)
    currents = sweep_currents()
    runs = sweep_runs(currents)
    folder = Path(args.out)
    progress(f"{len(runs)} model runs from {current_label(currents[0])} to "
             f"{current_label(currents[-1])}, both signs, into {folder}")
    paths = run_all(folder, parameters, runs, args.jobs)

    # Measure every point
    points = []
    for run, path in zip(runs, paths):
        current = float(run.settings["iin"])
        point = measure_point(path, current)
        progress(f"{current_label(current)}: {point.error_pct:+.4f} % over the periods ending at "
                 f"{point.window_end * 1e3:.4g} ms, {point.earlier_error_pct:+.4f} % before")
        points.append(point)
    ends = {sign: low_current_end([point for point in points if point.current * sign > 0])
            for sign in (1, -1)}
    for sign, end in ends.items():
        where = "below the sweep" if end is None else current_label(sign * end)
        progress(f"{'sourced' if sign > 0 else 'sunk'}: the gain error passes "
                 f"{END_LIMIT_PCT:g} % at {where}")
    for magnitude in TRANSISTOR_CURRENTS_A:
        for current in (magnitude, -magnitude):
            model = next(point for point in points if math.isclose(point.current, current))
            progress(f"at {current_label(current)}: model {model.error_pct:+.4f} %, transistors "
                     f"{transistors[current]:+.4f} %")

    # Write the table and the plot
    name = run_name(args.run)
    write_sweep_table(args.csv, name, points, transistors, (args.parameters, args.transistors))
    progress(f"wrote {args.csv}")
    end_text = " and ".join("below the sweep" if end is None else current_label(sign * end)
                            for sign, end in ends.items())
    caption = (f"{name}. Model: tt parameters from {args.parameters}, 10 ns step, eight whole "
               f"swap periods after {settle_text()} of settling, {END_LIMIT_PCT:g} % passed at "
               f"{end_text}.\nTransistors: {args.transistors}, gain bench, out at "
               f"{TRANSISTOR_VOUT_V} V.")
    figure = sweep_figure(points, transistors, ends, caption)
    figure.savefig(args.plot)
    progress(f"wrote {args.plot}")
    return {"points": points, "transistors": transistors, "ends": ends}


# Cyclic voltammetry

def triangle(phase, peak_to_peak=CV_PEAK_TO_PEAK_V, rate=CV_RATE_V_PER_S):
    """Return the offset from vref at a time into a cycle that starts at the lower vertex."""
    half = peak_to_peak / rate
    phase = np.mod(np.asarray(phase, dtype=float), 2.0 * half)
    rising = -0.5 * peak_to_peak + rate * phase
    falling = 0.5 * peak_to_peak - rate * (phase - half)
    return np.where(phase <= half, rising, falling)


@dataclass
class Cycle:
    """A stretch of the triangle from start, after a hold at its first value."""
    start: float
    length: float
    hold: float = CV_HOLD_S
    peak_to_peak: float = CV_PEAK_TO_PEAK_V
    rate: float = CV_RATE_V_PER_S

    @property
    def end(self):
        return self.hold + self.length

    def offset(self, seconds):
        seconds = np.asarray(seconds, dtype=float)
        phase = self.start + np.clip(seconds - self.hold, 0.0, self.length)
        return triangle(phase, self.peak_to_peak, self.rate)

    def points(self):
        """Return the waveform's corners as (seconds, offset) for the testbench."""
        half = self.peak_to_peak / self.rate
        slack = 1e-9 * half
        vertices = []
        k = math.floor((self.start + slack) / half) + 1
        while k * half < self.start + self.length - slack:
            vertices.append(k * half)
            k += 1
        times = [self.hold] + [self.hold + vertex - self.start for vertex in vertices]
        times.append(self.end)
        if self.hold > 0:
            times.insert(0, 0.0)
        return [(seconds, float(self.offset(seconds))) for seconds in times]


def write_waveform(path, points):
    Path(path).write_text("".join(f"{seconds:.12g} {volts:.12g}\n" for seconds, volts in points))
    return path


@dataclass
class Periods:
    """Means over consecutive whole swap periods from the first edge."""
    start: np.ndarray
    end: np.ndarray
    counter: np.ndarray
    cell: np.ndarray
    out: np.ndarray

    @property
    def error(self):
        return self.out - self.cell


def integral_at(time_s, values, points):
    """Return the trapezoidal integral of values from time_s[0] to each point."""
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1])
                                                  * np.diff(time_s))))
    index = np.clip(np.searchsorted(time_s, points, side="right") - 1, 0, time_s.size - 2)
    at = np.interp(points, time_s, values)
    return cumulative[index] + 0.5 * (values[index] + at) * (points - time_s[index])


def period_windows(time_s, swap):
    """Return the starts and ends of consecutive whole swap periods from the first edge."""
    edges, _, _ = find_edges(time_s, swap)
    if edges.size < 3:
        raise MeasurementError(f"record truncated: {edges.size} swap edges, 3 needed for a period")
    return edges[:-2:2], edges[2::2]


def window_means(time_s, values, starts, ends):
    """Return the mean over each window, as window_mean takes it."""
    if starts.min() < time_s[0] or ends.max() > time_s[-1]:
        raise MeasurementError(f"windows from {starts.min():.6g} to {ends.max():.6g} s reach "
                               f"outside the record from {time_s[0]:.6g} to {time_s[-1]:.6g} s")
    total = integral_at(time_s, values, ends) - integral_at(time_s, values, starts)
    return total / (ends - starts)


def read_ramp(path, vref, cycle=None):
    """Read a record of the testbench with a counter waveform, checked against the cycle."""
    names, _, table = read_table(str(path), RAMP_COLUMNS)
    check_names(str(path), names, RAMP_COLUMNS, RAMP_HEADER)
    time_s, swap, counter, program, cell, out = table.T
    if cycle is not None:
        if time_s[-1] < cycle.end:
            raise MeasurementError(f"{path}: record truncated at {time_s[-1]:.6g} s, before the "
                                   f"end of the cycle at {cycle.end:.6g} s")
        deviation = np.abs(counter - vref - cycle.offset(time_s))
        worst = int(np.argmax(deviation))
        if deviation[worst] > COUNTER_TOLERANCE_V:
            raise MeasurementError(
                f"{path}: the counter is {1e3 * (counter[worst] - vref):.6g} mV from vref at "
                f"{time_s[worst]:.6g} s, {1e6 * deviation[worst]:.4g} uV off the cycle")
    return names, time_s, swap, counter, program, cell, out


def cycle_periods(path, vref, cycle, windows=None):
    """Return the means of the whole periods that lie within the swept part of the cycle.

    With windows given, as (starts, ends) of another record's periods, the means are taken
    over those, so that records whose rows locate the swap edges differently can be compared.
    """
    _, time_s, swap, counter, _, cell, out = read_ramp(path, vref, cycle)
    if windows is None:
        starts, ends = period_windows(time_s, swap)
        inside = (starts >= cycle.hold) & (ends <= cycle.end)
        if not inside.any():
            raise MeasurementError(f"{path}: no whole swap period within the sweep")
        starts, ends = starts[inside], ends[inside]
    else:
        starts, ends = windows
    means = [window_means(time_s, values, starts, ends) for values in (counter - vref, cell, out)]
    return Periods(starts, ends, *means)


@dataclass
class CvFigures:
    worst_pct: float
    worst_current: float
    worst_counter: float
    near_error: float
    near_current: float
    periods: int

    def rows(self):
        return [("worst_away_pct", self.worst_pct), ("worst_away_current_a", self.worst_current),
                ("worst_near_error_a", self.near_error)]


def cv_figures(periods, away=AWAY_A):
    """Return the worst gain error at |cell| >= away and the worst out - cell below it."""
    far = np.abs(periods.cell) >= away
    if not far.any():
        raise MeasurementError(f"the cell current never reaches {away * 1e9:g} nA")
    if far.all():
        raise MeasurementError(f"the cell current never falls below {away * 1e9:g} nA")
    errors = 100.0 * periods.error[far] / periods.cell[far]
    worst = int(np.argmax(np.abs(errors)))
    near = np.flatnonzero(~far)[np.argmax(np.abs(periods.error[~far]))]
    return CvFigures(errors[worst], periods.cell[far][worst], periods.counter[far][worst],
                     periods.error[near], periods.cell[near], periods.cell.size)


@dataclass
class StepCheck:
    error: float
    out: float
    cell: float
    cell_at: float
    periods: int


def compare_steps(fine, coarse):
    """Return the largest differences of out - cell, out and cell over the same windows."""
    if not (np.array_equal(fine.start, coarse.start) and np.array_equal(fine.end, coarse.end)):
        raise MeasurementError("the stretches are not averaged over the same windows")
    cell = np.abs(fine.cell - coarse.cell)
    worst = int(np.argmax(cell))
    return StepCheck(np.abs(fine.error - coarse.error).max(), np.abs(fine.out - coarse.out).max(),
                     cell[worst], coarse.start[worst], coarse.cell.size)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if match is None:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    scale = SPICE_SCALE[match["suffix"].lower()] if match["suffix"] else 1.0
    return float(match["mantissa"]) * scale


def crossing_stimulus(deck=CROSSING_DECK):
    """Return the crossing deck's ramp settings and its transient's stop time."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"{deck} not found")
    values = {}
    stop = None
    for line in deck.read_text().splitlines():
        match = PARAM_LINE.match(line)
        if match:
            for field in match["body"].split():
                name, _, value = field.partition("=")
                if name.lower() in CROSSING_PARAMETERS:
                    values[name.lower()] = spice_number(value)
        match = TRAN_LINE.match(line)
        if match:
            stop = spice_number(match["stop"])
    missing = [name for name in CROSSING_PARAMETERS if name not in values]
    if missing or stop is None:
        raise MeasurementError(f"{deck} lacks {', '.join(missing + ([] if stop else ['tran']))}")
    return values, stop


def crossing_points(values):
    """Return the ramp's corners as offsets from vref, as the deck's PWL source holds them."""
    start = -values["istart"] * values["rramp"]
    stop = -values["istop"] * values["rramp"]
    return [(0.0, start), (values["tramp"], start),
            (values["tramp"] + values["tspan"], stop)]


def model_crossing(path, vref):
    """Measure a model record on the crossing stimulus with scripts/crossing.py's own code."""
    names, time_s, swap, _, program, cell, out = read_ramp(path, vref)
    record = crossing.Record(str(path), [names[0], names[1], names[4], names[5], names[3]],
                             time_s, swap, cell, out, program)
    return crossing.measure(record)


def transistor_crossing(path, corner="tt"):
    found = {}
    for row, where, value in read_values(path):
        if row in CROSSING_ROWS and parse_where(where)[0] == corner:
            if row in found:
                raise MeasurementError(f"{path}: row {row} twice at {corner}")
            found[row] = value
    missing = [row for row in CROSSING_ROWS if row not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} at {corner}")
    return {CROSSING_ROWS[row]: value for row, value in found.items()}


def cv_figure(periods, figures, caption):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                         gridspec_kw={"height_ratios": (3, 2)})
    top.set_title(f"Cyclic voltammetry of the model, {CV_PEAK_TO_PEAK_V:g} V peak to peak at "
                  f"{CV_RATE_V_PER_S * 1e3:g} mV/s, Rct {CV_RCT_OHM / 1e6:g} MOhm, tt",
                  fontsize=10)
    rising = np.gradient(periods.counter) > 0
    sweeps = ((rising, "tab:blue", "-", "counter rising"),
              (~rising, "tab:orange", "--", "counter falling"))
    for mask, color, style, label in sweeps:
        top.plot(periods.counter[mask], periods.out[mask] * 1e9, color=color, ls=style, lw=1.0,
                 label=f"output, {label}")
    top.set_xlabel("counter potential - vref (V)")
    top.set_ylabel("output current (nA)")
    top.grid(True, lw=0.3)
    top.legend(fontsize=7, loc="upper right")

    # Zoom on the crossings
    near = np.abs(periods.cell) < NEAR_PLOT_A
    for mask, color, style, label in sweeps:
        bottom.plot(periods.cell[mask & near] * 1e9, periods.error[mask & near] * 1e12,
                    color=color, ls=style, lw=1.0, label=label)
    bottom.axhline(0.0, color="0.5", lw=0.5)
    bottom.set_xlabel("cell current (nA)")
    bottom.set_ylabel("output - cell current (pA)")
    bottom.set_title(f"Near the zero crossings, |cell current| < {NEAR_PLOT_A * 1e9:g} nA, per "
                     "whole swap period", fontsize=8)
    bottom.grid(True, lw=0.3)
    bottom.legend(fontsize=7, loc="best")
    figure.tight_layout(rect=(0, add_caption(figure, caption), 1, 1))
    return figure


def project_path(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_crossing_table(path, command, model, model_path, transistors, transistor_path):
    lines = [f"# Written by {command}",
             "source,error_na,stall_us,ideal_stall_us,run",
             f"model,{model.error_na:.6g},{model.stall_us:.6g},{model.ideal_stall_us:.6g},"
             f"{project_path(model_path)}",
             f"transistors,{transistors['error_na']:.6g},{transistors['stall_us']:.6g},,"
             f"{project_path(transistor_path)}"]
    Path(path).write_text("\n".join(lines) + "\n")


def cv(args):
    parameters = read_parameters(args.parameters)
    transistors = transistor_crossing(args.transistors)
    vref = parameters["vdd"] / 2.0
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    decimation = round(CV_ROW_S * 1e9 / args.step_ns)
    if decimation < 1 or not math.isclose(decimation * args.step_ns, CV_ROW_S * 1e9):
        raise ModelError(f"a step of {args.step_ns:g} ns does not divide the "
                         f"{CV_ROW_S * 1e6:g} us between rows")

    # Lay out the cycle, the stretches and the crossing ramp
    half = CV_PEAK_TO_PEAK_V / CV_RATE_V_PER_S
    full = Cycle(0.0, 2.0 * half)
    stretches = {name: Cycle(fraction * half - 0.5 * STRETCH_S, STRETCH_S)
                 for name, fraction in STRETCH_CENTRES}
    ramp, ramp_stop = crossing_stimulus()
    runs = []
    for name, cycle in [("cv", full)] + list(stretches.items()):
        write_waveform(folder / f"{name}.pwl", cycle.points())
        steps = [(args.step_ns, decimation)]
        if name != "cv":
            steps.insert(0, (DEFAULT_STEP_NS, DEFAULT_DECIMATION))
        for step_ns, rows in steps:
            runs.append(Run(f"{name}_{step_ns:g}ns", (cycle.end + CV_TAIL_S) * 1e6,
                            {"counter": str(folder / f"{name}.pwl"), "rct": f"{CV_RCT_OHM:.9g}",
                             "cdl_on_counter": None, "decimation": str(rows)}, step_ns))
    write_waveform(folder / "ramp.pwl", crossing_points(ramp))
    runs.append(Run("ramp_10ns", ramp_stop * 1e6,
                    {"counter": str(folder / "ramp.pwl"), "rct": f"{ramp['rramp']:.9g}"}))

    # Run the longest first, so that the short runs share the other core
    runs.sort(key=lambda run: -run.steps)
    progress(f"{len(runs)} model runs into {folder}, the cycle at a {args.step_ns:g} ns step")
    paths = dict(zip((run.name for run in runs), run_all(folder, parameters, runs, args.jobs)))

    # Check the step on both stretches
    differences = {}
    for name, cycle in stretches.items():
        coarse = cycle_periods(paths[f"{name}_{args.step_ns:g}ns"], vref, cycle)
        fine = cycle_periods(paths[f"{name}_{DEFAULT_STEP_NS:g}ns"], vref, cycle,
                             (coarse.start, coarse.end))
        check = compare_steps(fine, coarse)
        differences[name] = check
        progress(f"{name} stretch, {check.periods} periods: the {args.step_ns:g} ns step moves "
                 f"out - cell by at most {check.error * 1e12:.3g} pA from 10 ns, out by "
                 f"{check.out * 1e12:.3g} pA and cell by {check.cell * 1e12:.3g} pA, the cell "
                 f"most in the period from {check.cell_at * 1e3:.6g} ms")
        if check.error > STEP_TOLERANCE_A:
            raise MeasurementError(f"the {args.step_ns:g} ns step moves out - cell by "
                                   f"{check.error * 1e12:.3g} pA on the {name} stretch, more than "
                                   f"{STEP_TOLERANCE_A * 1e12:g} pA")

    # Measure the cycle
    periods = cycle_periods(paths[f"cv_{args.step_ns:g}ns"], vref, full)
    figures = cv_figures(periods)
    progress(f"{figures.periods} whole periods; away from the crossing (|cell| >= "
             f"{AWAY_A * 1e9:g} nA) the worst gain error is {figures.worst_pct:+.4f} % at "
             f"{current_label(figures.worst_current)}, counter {figures.worst_counter * 1e3:+.2f} "
             f"mV; below it the worst out - cell is {figures.near_error * 1e12:+.3f} pA")
    ramp_result = model_crossing(paths["ramp_10ns"], vref)
    progress(f"crossing ramp: model {ramp_result.error_na:+.4g} nA, {ramp_result.stall_us:.4g} us;"
             f" transistors {transistors['error_na']:+.4g} nA, {transistors['stall_us']:.4g} us")

    # Write the table and the plot
    name = run_name(args.run)
    write_crossing_table(args.csv, name, ramp_result, paths["ramp_10ns"], transistors,
                         args.transistors)
    progress(f"wrote {args.csv}")
    worst_step = max(check.error for check in differences.values())
    worst_cell = max(check.cell for check in differences.values())
    caption = (
        f"{name}. Model: tt parameters from {args.parameters}, {args.step_ns / 1e3:g} us step "
        f"(out - cell within {worst_step * 1e12:.2g} pA and the cell current within "
        f"{worst_cell * 1e12:.2g} pA of a 10 ns step over {STRETCH_S * 1e3:g} ms through the "
        f"top vertex and through the first crossing), Cdl 1 nF on the counter, means over whole "
        f"swap periods.\nWorst gain error at |cell| >= {AWAY_A * 1e9:g} nA: "
        f"{figures.worst_pct:+.3f} % at {current_label(figures.worst_current)}. Crossing ramp "
        f"+20 to -20 nA (scripts/crossing.py): model {ramp_result.error_na:.3g} nA, "
        f"{ramp_result.stall_us:.4g} us at 10 ns; transistors {transistors['error_na']:.3g} nA, "
        f"{transistors['stall_us']:.4g} us ({args.transistors}).")
    figure = cv_figure(periods, figures, caption)
    figure.savefig(args.plot)
    progress(f"wrote {args.plot}")
    return {"figures": figures, "crossing": ramp_result, "transistors": transistors,
            "differences": differences}


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the conveyor model's long records and "
                                                 "plot them against the transistors' figures.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("sweep", "gain error from 10 pA to 350 nA"),
                       ("cv", "cyclic voltammetry and the crossing ramp")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--parameters", required=True, metavar="FILE",
                             help="model_parameters.txt of a model bench run")
        command.add_argument("--transistors", required=True, metavar="CSV",
                             help="spec/values.csv of the transistors' signoff sim run")
        command.add_argument("--out", required=True, metavar="DIR", help="folder for the records")
        command.add_argument("--csv", required=True, metavar="FILE", help="table to write")
        command.add_argument("--plot", required=True, metavar="PNG", help="plot to write")
        command.add_argument("--run", default=f"model_records.py {name}",
                             help="how the run is named on the plot")
        command.add_argument("--jobs", type=int, default=2, help="model runs at once (default 2)")
        if name == "cv":
            command.add_argument("--step-ns", type=float, default=CV_STEP_NS,
                                 help=f"step of the cycle (default {CV_STEP_NS:g})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        (sweep if args.command == "sweep" else cv)(args)
    except (MeasurementError, ModelError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1
    progress(f"done in {time.monotonic() - started:.0f} s, {cpu_seconds():.0f} s of CPU in the "
             "model runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
