#!/usr/bin/env python3
# Gain bench currents over the swap window

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from swap_average import (MeasurementError, build_parser, measure,  # noqa: E402
                          read_gain_data, resolve_path, run_folder)

MAX_BYTES = 60_000


def progress(message):
    print(f"plot_gain: {message}", file=sys.stderr, flush=True)


def ripple_limits(time, currents, start, end):
    """Return y limits that hold the ripple levels and clip the edge glitches."""
    # Weight by time, because the simulator crowds its steps into the glitches
    grid = np.linspace(start, end, 4000)
    levels = np.concatenate([np.interp(grid, time, current) for current in currents])
    low, high = np.percentile(levels, [1, 99])
    margin = max(0.25 * (high - low), 0.05 * max(abs(low), abs(high)), 1e-15)
    return low - margin, high + margin


def plot(record, result, output):
    half = float(np.mean(result.half_periods))
    first = max(result.start - half, record.time[0])
    last = min(result.end + half, record.time[-1])
    shown = (record.time >= first) & (record.time <= last)
    time_us = record.time[shown] * 1e6
    start_us = result.start * 1e6
    end_us = result.end * 1e6

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time_us, record.iout[shown] * 1e9, lw=0.6, color="tab:blue",
              label=f"output {record.names[3]}")
    axes.plot(time_us, record.iin[shown] * 1e9, lw=0.6, color="tab:orange",
              label=f"input {record.names[2]}")

    # Mark the window and averages
    axes.axvspan(start_us, end_us, color="0.93", zorder=0,
                 label=f"window, {result.periods} whole periods")
    axes.axvline(start_us, color="black", lw=0.8, ls="-.")
    axes.axvline(end_us, color="black", lw=0.8, ls="-.")
    axes.hlines([result.iout_avg * 1e9, result.iin_avg * 1e9], start_us, end_us,
                colors=["navy", "saddlebrown"], linestyles="--", lw=0.9, label="averages")

    # Scale to the ripple
    low, high = ripple_limits(record.time, (record.iout, record.iin), result.start, result.end)
    clipped = any(np.any((current[shown] < low) | (current[shown] > high))
                  for current in (record.iout, record.iin))
    axes.set_ylim(low * 1e9, high * 1e9)
    axes.set_xlim(first * 1e6, last * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("current (nA)")
    note = f"gain {result.gain:.6f}, error {result.error_pct:+.3f}%"
    if clipped:
        note += ", glitches clipped"
    axes.text(0.01, 0.97, note, transform=axes.transAxes, va="top", fontsize=8,
              bbox=dict(facecolor="white", edgecolor="0.7", pad=2))
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=4, fontsize=7,
                frameon=False)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = build_parser("Plot the conveyor's currents over the averaged swap periods.")
    parser.add_argument("--output", help="PNG file, relative to the run folder (default gain.png)")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    path = resolve_path(args.file, args.directory)
    output = os.path.join(run_folder(args.directory), args.output or "gain.png")

    try:
        progress(f"reading {path}")
        record = read_gain_data(path)
        result = measure(record, args.periods)
    except MeasurementError as error:
        print(f"plot_gain: error: {error}", file=sys.stderr)
        return 1

    # Write the figure
    plot(record, result, output)
    size = os.path.getsize(output)
    progress(f"wrote {output}, {size / 1000:.1f} kB")
    if size >= MAX_BYTES:
        print(f"plot_gain: error: {output} is {size} bytes, limit {MAX_BYTES}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
