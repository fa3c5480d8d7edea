#!/usr/bin/env python3
# Mismatched part's half-period step and averaged wake-up

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.integrate import cumulative_trapezoid

from settle import find_request
from swap_average import (MeasurementError, check_names, find_edges, read_table, run_folder,
                          whole_period_window, window_mean)

FILE = "mismatch_wakeup.dat"
COLUMNS = ("time", "pd", "swap", "vsense_in", "vsense_out")
HEADER = "time v(pd) v(swap) i(vsense_in) i(vsense_out)"
PERIODS = 2
BAND = 0.01
MIN_CURRENT_A = 1e-15


@dataclass
class Record:
    path: str
    names: list
    time: np.ndarray
    pd: np.ndarray
    swap: np.ndarray
    iin: np.ndarray
    iout: np.ndarray


@dataclass
class Result:
    request: float
    period: float
    start: float
    end: float
    iin_avg: float
    final: float
    high_avg: float
    low_avg: float
    excursion: float

    @property
    def step_pct(self):
        return (self.high_avg - self.low_avg) / self.iin_avg * 100.0

    @property
    def averaged_settle_us(self):
        return (self.excursion - self.request) * 1e6


def progress(message):
    print(f"mismatch_wakeup: {message}", file=sys.stderr, flush=True)


def read_record(path):
    """Read a wrdata table of v(pd), v(swap), i(vsense_in) and i(vsense_out)."""
    names, _, table = read_table(path, COLUMNS)
    check_names(path, names, COLUMNS, HEADER)
    return Record(path, names, *table.T)


def half_period_means(time, values, swap, edges):
    """Return the means of values over the high and over the low half periods between edges."""
    threshold = 0.5 * (swap.min() + swap.max())
    middles = 0.5 * (edges[:-1] + edges[1:])
    high = np.interp(middles, time, swap) > threshold
    means = np.array([window_mean(time, values, start, end)
                      for start, end in zip(edges[:-1], edges[1:])])
    return means[high].mean(), means[~high].mean()


def moving_average(time, values, period):
    """Return the times and values of the mean over the period ending at each time.

    The mean is taken at every sample and one period after every sample, where its slope
    changes, from the first time that a whole period lies in the record.
    """
    integral = cumulative_trapezoid(values, time, initial=0.0)
    ends = np.union1d(time, time + period)
    ends = ends[(ends >= time[0] + period) & (ends <= time[-1])]
    means = (np.interp(ends, time, integral) - np.interp(ends - period, time, integral)) / period
    return ends, means


def last_excursion(ends, means, final, request, band=BAND):
    """Return the last time from the request on with the mean outside the band, else None."""
    limit = band * abs(final)
    if ends[0] > request and abs(means[0] - final) <= limit:
        raise MeasurementError(
            f"the one-period average is already within {band:.0%} of its final value at "
            f"{ends[0] * 1e6:.6g} us, its first whole window, so its settling is not recorded")
    keep = ends >= request
    ends, means = ends[keep], means[keep]
    outside = np.abs(means - final) > limit
    if not outside.any():
        return None
    last = np.flatnonzero(outside)[-1]
    if last + 1 == ends.size:
        return ends[last]

    # Interpolate the entry into the band
    t0, t1 = ends[last], ends[last + 1]
    v0, v1 = means[last], means[last + 1]
    target = final + math.copysign(limit, v0 - final)
    return t0 + (target - v0) * (t1 - t0) / (v1 - v0)


def measure(record, periods=PERIODS):
    request = find_request(record.time, record.pd)

    # Find the settled periods
    edges = find_edges(record.time, record.swap)[0]
    start, end = whole_period_window(edges, periods)[:2]
    period = (end - start) / periods
    progress(f"request at {request * 1e6:.6g} us, {edges.size} swap edges, window "
             f"{start * 1e6:.6g} to {end * 1e6:.6g} us, period {period * 1e6:.6g} us")
    if request >= start:
        raise MeasurementError(
            f"the request at {request * 1e6:.6g} us is not before the final window, "
            f"which starts at {start * 1e6:.6g} us")

    # Average the settled periods
    iin_avg = window_mean(record.time, record.iin, start, end)
    final = window_mean(record.time, record.iout, start, end)
    for name, value in ((record.names[3], iin_avg), (record.names[4], final)):
        if abs(value) < MIN_CURRENT_A:
            raise MeasurementError(
                f"mean {name} over the final window is {value:.3g} A, so the figures are undefined")
    settled = edges[(edges >= start) & (edges <= end)]
    high_avg, low_avg = half_period_means(record.time, record.iout, record.swap, settled)

    # Find the last excursion of the one-period average
    ends, means = moving_average(record.time, record.iout, period)
    excursion = last_excursion(ends, means, final, request)
    if excursion is None:
        excursion = request
    if excursion >= start:
        raise MeasurementError(
            f"not settled: the one-period average is more than {BAND:.0%} from its final "
            f"{final:.6g} A at {excursion * 1e6:.6g} us, not before the final window from "
            f"{start * 1e6:.6g} to {end * 1e6:.6g} us")
    result = Result(request, period, start, end, iin_avg, final, high_avg, low_avg, excursion)
    progress(f"input {iin_avg:.6g} A, final {final:.6g} A, high half {high_avg:.6g} A, "
             f"low half {low_avg:.6g} A, last excursion at {excursion * 1e6:.6g} us")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure a mismatched conveyor's half-period step and the settle time of "
                    "its output averaged over one swap period.")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"whole swap periods for the final value and the step, ending at "
                             f"the last edge (default {PERIODS})")
    parser.add_argument("--dir", dest="directory", metavar="DIR",
                        help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("file", nargs="?", default=FILE, metavar="FILE",
                        help=f"wrdata table, relative to the run folder (default {FILE})")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    path = os.path.join(run_folder(args.directory), args.file)

    try:
        progress(f"reading {path}")
        record = read_record(path)
        progress(f"{record.time.size} samples from {record.time[0] * 1e6:.6g} to "
                 f"{record.time[-1] * 1e6:.6g} us")
        result = measure(record, args.periods)
    except MeasurementError as error:
        print(f"mismatch_wakeup: error: {error}", file=sys.stderr)
        return 1

    # Print figures
    print(f"step_pct = {result.step_pct:.9g}")
    print(f"averaged_settle_us = {result.averaged_settle_us:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
