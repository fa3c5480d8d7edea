#!/usr/bin/env python3
# Wake-up settle time

import argparse
import glob
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from swap_average import (MeasurementError, check_names, find_edges, read_gain_data, run_folder,
                          whole_period_window, window_mean)

PATTERN = "wakeup_*.dat"
COLUMNS = ("time", "pd", "swap", "vsense_out")
HEADER = "time v(pd) v(swap) i(vsense_out)"
PERIODS = 2
BLANK_S = 2e-6
BAND = 0.01
MIN_FINAL_A = 1e-15


@dataclass
class Wakeup:
    path: str
    names: list
    time: np.ndarray
    pd: np.ndarray
    swap: np.ndarray
    iout: np.ndarray


@dataclass
class Settling:
    path: str
    request: float
    start: float
    end: float
    final: float
    excursion: float

    @property
    def settle_us(self):
        if self.excursion is None:
            return 0.0
        return (self.excursion - self.request) * 1e6


def progress(message):
    print(f"settle: {message}", file=sys.stderr, flush=True)


def read_wakeup(path):
    """Read a wrdata table of v(pd), v(swap) and i(vsense_out)."""
    record = read_gain_data(path, COLUMNS)
    check_names(path, record.names, COLUMNS, HEADER)
    return Wakeup(path, record.names, record.time, record.swap, record.iin, record.iout)


def find_request(time, pd):
    """Return the falling midpoint crossing of v(pd)."""
    crossings, low, high = find_edges(
        time, pd, "v(pd) never falls, so the power-up request is missing")
    if pd[0] < 0.5 * (low + high):
        raise MeasurementError(
            f"v(pd) starts low ({pd[0]:.3g} V), so the power-up request is missing")
    if crossings.size > 1:
        raise MeasurementError(
            f"v(pd) rises again at {crossings[1] * 1e6:.6g} us, after the request at "
            f"{crossings[0] * 1e6:.6g} us")
    return crossings[0]


def blanked(points, edges, blank=BLANK_S):
    """Return which points lie in [edge, edge + blank) of some swap edge."""
    latest = np.searchsorted(edges, points, side="right") - 1
    hidden = np.zeros(points.shape, dtype=bool)
    after = latest >= 0
    hidden[after] = points[after] < edges[latest[after]] + blank
    return hidden


def last_excursion(time, iout, edges, final, request, blank=BLANK_S, band=BAND):
    """Return the last unblanked time from the request on with iout outside the band, else None."""
    limit = band * abs(final)

    # Evaluate at the samples, the request and both ends of each blanking
    bounds = np.concatenate(([request], edges, edges + blank))
    bounds = bounds[(bounds >= time[0]) & (bounds <= time[-1])]
    points = np.union1d(time, bounds)
    points = points[points >= request]
    values = np.interp(points, time, iout)
    outside = (np.abs(values - final) > limit) & ~blanked(points, edges, blank)
    if not outside.any():
        return None
    last = np.flatnonzero(outside)[-1]
    if last + 1 == points.size:
        return points[last]

    # Follow the last excursion to the band, or to the blanking that hides its rest
    t0, t1 = points[last], points[last + 1]
    v0, v1 = values[last], values[last + 1]
    target = final + math.copysign(limit, v0 - final)
    if (v0 - target) * (v1 - target) < 0:
        return t0 + (target - v0) * (t1 - t0) / (v1 - v0)
    return t1


def measure(wakeup, periods=PERIODS):
    request = find_request(wakeup.time, wakeup.pd)

    # Find the final window
    edges = find_edges(wakeup.time, wakeup.swap)[0]
    start, end = whole_period_window(edges, periods)[:2]
    progress(f"request at {request * 1e6:.6g} us, {edges.size} swap edges, window "
             f"{start * 1e6:.6g} to {end * 1e6:.6g} us")
    if request >= start:
        raise MeasurementError(
            f"the request at {request * 1e6:.6g} us is not before the final window, "
            f"which starts at {start * 1e6:.6g} us")

    # Take the final value
    final = window_mean(wakeup.time, wakeup.iout, start, end)
    if abs(final) < MIN_FINAL_A:
        raise MeasurementError(
            f"final {wakeup.names[3]} is {final:.3g} A, so its {BAND:.0%} band is undefined")

    # Find the last excursion
    excursion = last_excursion(wakeup.time, wakeup.iout, edges, final, request)
    if excursion is not None and excursion >= start:
        raise MeasurementError(
            f"not settled: {wakeup.names[3]} is more than {BAND:.0%} from its final "
            f"{final:.6g} A at {excursion * 1e6:.6g} us, not before the final window from "
            f"{start * 1e6:.6g} to {end * 1e6:.6g} us")
    result = Settling(wakeup.path, request, start, end, final, excursion)
    last = "never" if excursion is None else f"at {excursion * 1e6:.6g} us"
    progress(f"final {final:.6g} A, last excursion {last}, settle {result.settle_us:.6g} us")
    return result


def wakeup_paths(folder, files):
    if files:
        return [os.path.join(folder, file) for file in files]
    if not os.path.isdir(folder):
        raise MeasurementError(f"run folder {folder} not found")
    paths = sorted(glob.glob(os.path.join(glob.escape(folder), PATTERN)))
    if not paths:
        raise MeasurementError(f"no {PATTERN} in {folder}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the conveyor's settle time after the power-up request "
                    "in each wake-up table.")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"whole swap periods for the final value, ending at the last edge "
                             f"(default {PERIODS})")
    parser.add_argument("--dir", dest="directory", metavar="DIR",
                        help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("files", nargs="*", metavar="FILE",
                        help=f"wrdata tables, relative to the run folder (default every {PATTERN})")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")

    try:
        paths = wakeup_paths(run_folder(args.directory), args.files)
    except MeasurementError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1

    # Measure every table
    # A failed table stops all figures, so that a partial set is never judged as the worst.
    results = []
    failures = 0
    for path in paths:
        progress(f"reading {path}")
        try:
            wakeup = read_wakeup(path)
            progress(f"{wakeup.time.size} samples from {wakeup.time[0] * 1e6:.6g} to "
                     f"{wakeup.time[-1] * 1e6:.6g} us")
        except MeasurementError as error:
            print(f"settle: error: {error}", file=sys.stderr)
            failures += 1
            continue
        try:
            results.append(measure(wakeup, args.periods))
        except MeasurementError as error:
            print(f"settle: error: {path}: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"settle: error: {failures} of {len(paths)} tables failed, no figures printed",
              file=sys.stderr)
        return 1

    # Print figures
    worst = max(results, key=lambda result: result.settle_us)
    for result in results:
        print(f"settle_us = {result.settle_us:.9g}")
    progress(f"worst {os.path.basename(worst.path)}")
    print(f"settle_worst_us = {worst.settle_us:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
