#!/usr/bin/env python3
# Gain error over whole swap periods

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

COLUMNS = ("time", "swap phase", "input current", "output current")
MIN_SWING_V = 0.5
HALF_PERIOD_TOLERANCE = 0.03
MIN_INPUT_CURRENT_A = 1e-15


class MeasurementError(Exception):
    pass


@dataclass
class Record:
    path: str
    names: list
    lines: np.ndarray
    time: np.ndarray
    swap: np.ndarray
    iin: np.ndarray
    iout: np.ndarray


@dataclass
class Measurement:
    periods: int
    start: float
    end: float
    half_periods: np.ndarray
    iin_avg: float
    iout_avg: float

    @property
    def window_us(self):
        return (self.end - self.start) * 1e6

    @property
    def gain(self):
        return self.iout_avg / self.iin_avg

    @property
    def error_pct(self):
        return (self.gain - 1.0) * 100.0

    def figures(self):
        return [
            ("error_pct", self.error_pct),
            ("gain", self.gain),
            ("iin_avg", self.iin_avg),
            ("iout_avg", self.iout_avg),
            ("periods", self.periods),
            ("window_us", self.window_us),
        ]


def progress(message):
    print(f"swap_average: {message}", file=sys.stderr, flush=True)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    """Return the header names, line numbers and values of a wrdata table, a row per sample."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} not found")
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read: {error.strerror}") from None
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasurementError(f"{path} is empty")

    # Check header
    header_line, names = numbered[0]
    if all(is_number(field) for field in names):
        raise MeasurementError(
            f"{path} line {header_line}: header missing, the first line holds numbers; "
            "write the table with 'set wr_vecnames'")
    if len(names) != len(columns):
        raise MeasurementError(
            f"{path} line {header_line}: header names {len(names)} columns ({' '.join(names)}), "
            f"expected {len(columns)}: {', '.join(columns)}")

    # Parse rows
    rows = []
    lines = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path} line {number}: {len(fields)} values, expected {len(names)}")
        values = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path} line {number}: {name} value '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path} line {number}: {name} value is {field}")
            values.append(value)
        rows.append(values)
        lines.append(number)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} data rows after the header")
    table = np.array(rows)
    lines = np.array(lines)

    # Check time order
    steps = np.diff(table[:, 0])
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0] + 1
        raise MeasurementError(
            f"{path} line {lines[index]}: time is not increasing "
            f"({table[index, 0]:.9g} s after {table[index - 1, 0]:.9g} s)")

    return names, lines, table


def check_names(path, names, columns, header):
    """Fail unless each header name holds its expected column's name."""
    for number, (name, expected) in enumerate(zip(names, columns), 1):
        if expected not in name.lower():
            raise MeasurementError(
                f"{path}: header column {number} is {name}, expected "
                f"{header.split()[number - 1]}; write the table as {header}")


def read_gain_data(path, columns=COLUMNS):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    names, lines, table = read_table(path, columns)
    return Record(path, names, lines, *table.T)


def find_edges(time, swap, flat="record truncated: the swap phase never toggles"):
    """Return the midpoint crossing times of a logic signal and its two levels."""
    low = swap.min()
    high = swap.max()
    if high - low < MIN_SWING_V:
        raise MeasurementError(f"{flat} (it spans {high - low:.3g} V)")
    threshold = 0.5 * (low + high)

    # Interpolate each crossing
    above = swap > threshold
    crossing = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[crossing], time[crossing + 1]
    v0, v1 = swap[crossing], swap[crossing + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), low, high


def whole_period_window(edges, periods, tolerance=HALF_PERIOD_TOLERANCE):
    """Return start, end and half periods of the last whole periods ending at the last edge."""
    needed = 2 * periods + 1
    if edges.size < needed:
        raise MeasurementError(
            f"record truncated: {edges.size} swap edges found, {needed} needed "
            f"for {periods} whole periods")
    window = edges[-needed:]
    halves = np.diff(window)

    # Check equal half periods
    mean = halves.mean()
    spread = np.abs(halves / mean - 1.0)
    if spread.max() > tolerance:
        worst = int(np.argmax(spread))
        raise MeasurementError(
            f"half periods unequal: {halves.min() * 1e6:.4g} to {halves.max() * 1e6:.4g} us, "
            f"half period {worst + 1} of {halves.size} is {spread[worst] * 100:.3g}% from "
            f"the mean {mean * 1e6:.4g} us (limit {tolerance * 100:.3g}%)")
    return window[0], window[-1], halves


def window_mean(time, values, start, end):
    """Average values over [start, end] by the trapezoidal rule, ends interpolated."""
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, end, side="left")
    inner_time = time[first:last]
    inner_values = values[first:last]
    ends = np.interp([start, end], time, values)
    span_time = np.concatenate(([start], inner_time, [end]))
    span_values = np.concatenate(([ends[0]], inner_values, [ends[1]]))
    return trapezoid(span_values, span_time) / (end - start)


def measure(record, periods=8, tolerance=HALF_PERIOD_TOLERANCE):
    # Find the window
    edges, low, high = find_edges(record.time, record.swap)
    progress(f"{edges.size} swap edges on {record.names[1]}, levels {low:.4g} and {high:.4g} V")
    start, end, halves = whole_period_window(edges, periods, tolerance)
    progress(f"window {start * 1e6:.6g} to {end * 1e6:.6g} us, {halves.size} half periods "
             f"of {halves.min() * 1e6:.6g} to {halves.max() * 1e6:.6g} us")

    # Average both currents
    iin_avg = window_mean(record.time, record.iin, start, end)
    iout_avg = window_mean(record.time, record.iout, start, end)
    if abs(iin_avg) < MIN_INPUT_CURRENT_A:
        raise MeasurementError(
            f"mean input current {record.names[2]} is {iin_avg:.3g} A, "
            f"below {MIN_INPUT_CURRENT_A:.0e} A, so the gain is undefined")
    return Measurement(periods, start, end, halves, iin_avg, iout_avg)


def run_folder(directory):
    if directory is None:
        return os.environ.get("SIGNOFF_DIR") or "."
    return directory


def resolve_path(file, directory):
    return os.path.join(run_folder(directory), file or "gain.dat")


def build_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--periods", type=int, default=8,
                        help="whole swap periods to average, ending at the last edge (default 8)")
    parser.add_argument("--dir", dest="directory", metavar="DIR",
                        help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("file", nargs="?", metavar="FILE",
                        help="wrdata table, relative to the run folder (default gain.dat)")
    return parser


def main(argv=None):
    parser = build_parser("Average the conveyor's currents over whole swap periods "
                          "and print the gain error.")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    path = resolve_path(args.file, args.directory)

    try:
        progress(f"reading {path}")
        record = read_gain_data(path)
        progress(f"{record.time.size} samples from {record.time[0] * 1e6:.6g} to "
                 f"{record.time[-1] * 1e6:.6g} us, columns {' '.join(record.names)}")
        result = measure(record, args.periods)
    except MeasurementError as error:
        print(f"swap_average: error: {error}", file=sys.stderr)
        return 1

    # Print figures
    for name, value in result.figures():
        text = str(value) if isinstance(value, int) else f"{value:.9g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
