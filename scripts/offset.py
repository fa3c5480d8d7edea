#!/usr/bin/env python3
# Output offset at zero cell current

import argparse
import os
import sys
from dataclasses import dataclass

from swap_average import (MeasurementError, check_names, find_edges, read_gain_data, run_folder,
                          whole_period_window, window_mean)

COLUMNS = ("time", "swap", "vsense_in", "vsense_out")
HEADER = "time v(swap) i(vsense_in) i(vsense_out)"
PERIODS = 8
SETTLE_S = 2e-3
SETTLE_TOLERANCE_S = 1e-6


@dataclass
class Offset:
    first_edge: float
    start: float
    end: float
    iin_avg: float
    iout_avg: float

    @property
    def settle_us(self):
        return (self.start - self.first_edge) * 1e6

    def figures(self):
        return [("offset_pa", self.iout_avg * 1e12), ("input_pa", self.iin_avg * 1e12)]


def progress(message):
    print(f"offset: {message}", file=sys.stderr, flush=True)


def read_offset(path):
    """Read a wrdata table of v(swap), i(vsense_in) and i(vsense_out)."""
    record = read_gain_data(path, COLUMNS)
    check_names(path, record.names, COLUMNS, HEADER)
    return record


def measure(record, periods=PERIODS, settle=SETTLE_S):
    edges, low, high = find_edges(record.time, record.swap)
    progress(f"{edges.size} swap edges from {edges[0] * 1e6:.6g} us, levels {low:.4g} and "
             f"{high:.4g} V")
    start, end, halves = whole_period_window(edges, periods)

    # Check the settling ahead of the window
    # A record cut short still holds enough edges for a window, so the settling time is what
    # tells a truncated record from a whole one.
    if start - edges[0] < settle - SETTLE_TOLERANCE_S:
        raise MeasurementError(
            f"record truncated: the window starts {(start - edges[0]) * 1e6:.6g} us after the "
            f"first swap edge, {settle * 1e6:.6g} us of settling needed")
    progress(f"window {start * 1e6:.6g} to {end * 1e6:.6g} us, {halves.size} half periods, "
             f"{(start - edges[0]) * 1e6:.6g} us after the first swap edge")

    # Average both currents
    iin_avg = window_mean(record.time, record.iin, start, end)
    iout_avg = window_mean(record.time, record.iout, start, end)
    progress(f"output {iout_avg * 1e12:.6g} pA, electrode {iin_avg * 1e12:.6g} pA")
    return Offset(edges[0], start, end, iin_avg, iout_avg)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Average the conveyor's output current at zero cell current over whole "
                    "swap periods and print it as the offset.")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"whole swap periods to average, ending at the last edge "
                             f"(default {PERIODS})")
    parser.add_argument("--settle", type=float, default=SETTLE_S * 1e3, metavar="MS",
                        help=f"least time from the first swap edge to the window, in ms "
                             f"(default {SETTLE_S * 1e3:g})")
    parser.add_argument("--dir", dest="directory", metavar="DIR",
                        help="run folder (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("file", nargs="?", default="offset.dat", metavar="FILE",
                        help="wrdata table, relative to the run folder (default offset.dat)")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    if args.settle < 0:
        parser.error("--settle must not be negative")
    path = os.path.join(run_folder(args.directory), args.file)

    try:
        progress(f"reading {path}")
        record = read_offset(path)
        progress(f"{record.time.size} samples from {record.time[0] * 1e6:.6g} to "
                 f"{record.time[-1] * 1e6:.6g} us")
        result = measure(record, args.periods, args.settle * 1e-3)
    except MeasurementError as error:
        print(f"offset: error: {error}", file=sys.stderr)
        return 1

    # Print figures
    for name, value in result.figures():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
