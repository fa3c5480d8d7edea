#!/usr/bin/env python3
# Conveyor error through the zero crossing

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from settle import blanked
from swap_average import (MeasurementError, check_names, find_edges, read_table, run_folder,
                          window_mean)

COLUMNS = ("time", "swap", "vsense_in", "vsense_out", "vprogram")
HEADER = "time v(swap) i(vsense_in) i(vsense_out) i(vprogram)"
BAND_A = 0.3e-9
BLANK_S = 2e-6
PLATEAU_TOLERANCE = 1e-4


@dataclass
class Record:
    path: str
    names: list
    time: np.ndarray
    swap: np.ndarray
    iin: np.ndarray
    iout: np.ndarray
    iprog: np.ndarray


@dataclass
class Crossing:
    ramp_start: float
    ramp_end: float
    window_starts: np.ndarray
    errors: np.ndarray
    enter: float
    leave: float
    ideal_enter: float
    ideal_leave: float

    @property
    def worst(self):
        return int(np.argmax(np.abs(self.errors)))

    @property
    def error_na(self):
        return self.errors[self.worst] * 1e9

    @property
    def stall_us(self):
        return (self.leave - self.enter) * 1e6

    @property
    def ideal_stall_us(self):
        return (self.ideal_leave - self.ideal_enter) * 1e6

    def figures(self):
        return [("error_na", self.error_na), ("stall_us", self.stall_us),
                ("ideal_stall_us", self.ideal_stall_us)]


def progress(message):
    print(f"crossing: {message}", file=sys.stderr, flush=True)


def read_crossing(path):
    """Read a wrdata table of v(swap), i(vsense_in), i(vsense_out) and i(vprogram)."""
    names, _, table = read_table(path, COLUMNS)
    check_names(path, names, COLUMNS, HEADER)
    return Record(path, names, *table.T)


def find_ramp(time, iprog, period):
    """Return the start and end of the programmed ramp between its two plateaus."""
    first, last = iprog[0], iprog[-1]
    if first * last >= 0:
        raise MeasurementError(
            f"the programmed current goes from {first * 1e9:.4g} to {last * 1e9:.4g} nA, "
            "so it does not cross zero; the record is truncated or the ramp is missing")
    tolerance = PLATEAU_TOLERANCE * abs(last - first)
    start = time[np.flatnonzero(np.abs(iprog - first) > tolerance)[0] - 1]
    end = time[np.flatnonzero(np.abs(iprog - last) > tolerance)[-1] + 1]

    # Check both plateaus
    # The bench holds the final current for a swap period, so a record cut inside the ramp
    # ends without a plateau.
    if time[-1] - end < period:
        raise MeasurementError(
            f"record truncated: the programmed current still moves {(time[-1] - end) * 1e6:.4g} "
            f"us before the end, and must hold its final value for a swap period "
            f"({period * 1e6:.4g} us)")
    return start, end


def band_span(time, values, band, start, end, edges=None, blank=BLANK_S):
    """Return the first entry into and the last exit from |values| <= band in [start, end].

    The signal is taken as linear between samples, and with edges given, every stretch of
    blank after an edge is ignored. Returns None when the signal never enters the band.
    """
    # Evaluate at the samples, both ends and both ends of each blanking
    bounds = [start, end]
    if edges is not None:
        bounds += list(edges) + list(edges + blank)
    points = np.union1d(time, bounds)
    points = points[(points >= start) & (points <= end)]
    values = np.interp(points, time, values)
    t0, t1 = points[:-1], points[1:]
    v0, v1 = values[:-1], values[1:]
    keep = np.ones(t0.shape, dtype=bool)
    if edges is not None:
        keep = ~blanked(0.5 * (t0 + t1), edges, blank)

    # Solve each segment for its part inside the band
    slope = v1 - v0
    flat = slope == 0
    safe = np.where(flat, 1.0, slope)
    low = np.where(flat, np.where(np.abs(v0) <= band, 0.0, 2.0),
                   np.minimum((-band - v0) / safe, (band - v0) / safe))
    high = np.where(flat, np.where(np.abs(v0) <= band, 1.0, -1.0),
                    np.maximum((-band - v0) / safe, (band - v0) / safe))
    low = np.clip(low, 0.0, None)
    high = np.clip(high, None, 1.0)
    inside = keep & (low <= high)
    if not inside.any():
        return None
    enter = (t0 + low * (t1 - t0))[inside].min()
    leave = (t0 + high * (t1 - t0))[inside].max()
    return enter, leave


def period_errors(record, edges, ramp_start, ramp_end):
    """Return the start and the output minus programmed mean of each whole period on the ramp."""
    starts = []
    errors = []
    for first, last in zip(edges[:-2], edges[2:]):
        if last <= ramp_start or first >= ramp_end:
            continue
        output = window_mean(record.time, record.iout, first, last)
        programmed = window_mean(record.time, record.iprog, first, last)
        starts.append(first)
        errors.append(output - programmed)
    if not errors:
        raise MeasurementError(
            f"no whole swap period overlaps the ramp from {ramp_start * 1e6:.6g} to "
            f"{ramp_end * 1e6:.6g} us")
    return np.array(starts), np.array(errors)


def measure(record, band=BAND_A, blank=BLANK_S):
    edges, low, high = find_edges(record.time, record.swap)
    if edges.size < 3:
        raise MeasurementError(f"record truncated: {edges.size} swap edges, 3 needed for a period")
    period = 2.0 * np.median(np.diff(edges))
    progress(f"{edges.size} swap edges from {edges[0] * 1e6:.6g} us, period "
             f"{period * 1e6:.4g} us, levels {low:.4g} and {high:.4g} V")

    # Find the ramp
    ramp_start, ramp_end = find_ramp(record.time, record.iprog, period)
    if ramp_start < edges[0]:
        raise MeasurementError(
            f"the ramp starts at {ramp_start * 1e6:.6g} us, before the swap at "
            f"{edges[0] * 1e6:.6g} us")
    progress(f"programmed current from {record.iprog[0] * 1e9:.4g} nA to "
             f"{record.iprog[-1] * 1e9:.4g} nA, ramp from {ramp_start * 1e6:.6g} to "
             f"{ramp_end * 1e6:.6g} us")

    # Compare output and programmed current over each whole period
    starts, errors = period_errors(record, edges, ramp_start, ramp_end)
    worst = int(np.argmax(np.abs(errors)))
    progress(f"{errors.size} whole periods on the ramp, worst error {errors[worst] * 1e9:.4g} nA "
             f"in the period from {starts[worst] * 1e6:.6g} us")

    # Time the band around the crossing
    ideal = band_span(record.time, record.iprog, band, ramp_start, ramp_end)
    if ideal is None:
        raise MeasurementError(f"the programmed current never comes within "
                               f"{band * 1e9:.3g} nA of zero")
    span = band_span(record.time, record.iin, band, ramp_start, ramp_end, edges, blank)
    if span is None:
        raise MeasurementError(f"the electrode current {record.names[2]} never comes within "
                               f"{band * 1e9:.3g} nA of zero on the ramp")
    enter, leave = span
    if enter <= ramp_start or leave >= ramp_end:
        raise MeasurementError(
            f"the electrode current {record.names[2]} is within {band * 1e9:.3g} nA of zero "
            f"from {enter * 1e6:.6g} to {leave * 1e6:.6g} us, up to an end of the ramp from "
            f"{ramp_start * 1e6:.6g} to {ramp_end * 1e6:.6g} us")
    result = Crossing(ramp_start, ramp_end, starts, errors, enter, leave, *ideal)
    progress(f"electrode current within {band * 1e9:.3g} nA of zero from {enter * 1e6:.6g} to "
             f"{leave * 1e6:.6g} us, {result.stall_us:.6g} us; an ideal conveyor follows the "
             f"programmed ramp through the band in {result.ideal_stall_us:.6g} us")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the conveyor's error and the electrode current's stall as the "
                    "cell current ramps through zero.")
    parser.add_argument("--dir", dest="directory", metavar="DIR",
                        help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("file", nargs="?", default="crossing.dat", metavar="FILE",
                        help="wrdata table, relative to the run folder (default crossing.dat)")
    args = parser.parse_args(argv)
    path = os.path.join(run_folder(args.directory), args.file)

    try:
        progress(f"reading {path}")
        record = read_crossing(path)
        progress(f"{record.time.size} samples from {record.time[0] * 1e6:.6g} to "
                 f"{record.time[-1] * 1e6:.6g} us")
        result = measure(record)
    except MeasurementError as error:
        print(f"crossing: error: {error}", file=sys.stderr)
        return 1

    # Print figures
    for name, value in result.figures():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
