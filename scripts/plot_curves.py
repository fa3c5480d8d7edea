#!/usr/bin/env python3
# Datasheet curves from bench runs

import argparse
import os
import re
import sys
from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

import settle  # noqa: E402
from swap_average import MeasurementError, check_names, read_table  # noqa: E402

PSRR_TABLE = "psrr.dat"
PSRR_COLUMNS = ("frequency", "rejection")
PSRR_HEADER = "frequency rejection"
NOISE_TABLES = (("noise_0.dat", "swap low", "-"), ("noise_1.dat", "swap high", "--"))
NOISE_COLUMNS = ("frequency", "inoise_spectrum")
NOISE_HEADER = "frequency inoise_spectrum"
WAKEUP_TABLE = "wakeup_50.5u_0.dat"
RUN_NAME = re.compile(r"(?P<corner>\w+?)_iin_(?P<iin>[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)")
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
MAX_BYTES = 60_000
CLIP_RATIO = 1.6


@dataclass
class Run:
    folder: str
    corner: str
    iin: float

    @property
    def name(self):
        return os.path.basename(self.folder)

    @property
    def label(self):
        return current_label(self.iin)


class PlainLogFormatter(ticker.LogFormatter):
    """Label the ticks that LogFormatter labels, as plain numbers."""

    def __call__(self, value, position=None):
        return f"{value:g}" if super().__call__(value, position) else ""


def progress(message):
    print(f"plot_curves: {message}", file=sys.stderr, flush=True)


def current_label(amps):
    if abs(amps) >= 1e-9:
        return f"{amps * 1e9:+.4g} nA"
    return f"{amps * 1e12:+.4g} pA"


def parse_run(folder):
    """Return the run of a folder named CORNER_iin_CURRENT, as signoff names it."""
    folder = os.path.normpath(folder)
    match = RUN_NAME.fullmatch(os.path.basename(folder))
    if match is None:
        raise MeasurementError(
            f"run folder {folder}: the name is not CORNER_iin_CURRENT, so the corner and "
            "current are unknown")
    if not os.path.isdir(folder):
        raise MeasurementError(f"run folder {folder} not found")
    return Run(folder, match["corner"], float(match["iin"]))


def parse_runs(folders):
    runs = [parse_run(folder) for folder in folders]
    corners = sorted({run.corner for run in runs})
    if len(corners) != 1:
        raise MeasurementError(f"runs from more than one corner: {', '.join(corners)}")
    currents = [run.iin for run in runs]
    if len(set(currents)) != len(currents):
        raise MeasurementError(f"a current is given twice: {', '.join(run.name for run in runs)}")
    return runs


def caption(runs, tables):
    parents = {os.path.dirname(run.folder) for run in runs}
    if len(runs) == 1:
        where = f"run {runs[0].folder}"
    elif len(parents) == 1:
        where = f"runs {parents.pop()}/{{{', '.join(run.name for run in runs)}}}"
    else:
        where = "runs " + ", ".join(run.folder for run in runs)
    return f"corner {runs[0].corner}, {where}, {tables}"


def read_curve(path, columns, header):
    """Return the two columns of a wrdata table over a frequency sweep."""
    names, _, table = read_table(path, columns)
    check_names(path, names, columns, header)
    frequency, values = table.T
    if frequency[0] <= 0:
        raise MeasurementError(f"{path}: first frequency is {frequency[0]:.3g} Hz, not positive")
    return frequency, values


def read_psrr(run):
    return read_curve(os.path.join(run.folder, PSRR_TABLE), PSRR_COLUMNS, PSRR_HEADER)


def read_noise(run, table):
    path = os.path.join(run.folder, table)
    frequency, density = read_curve(path, NOISE_COLUMNS, NOISE_HEADER)
    bad = np.flatnonzero(density <= 0)
    if bad.size:
        raise MeasurementError(
            f"{path}: noise density is {density[bad[0]]:.3g} at {frequency[bad[0]]:.6g} Hz, "
            "not positive")
    return frequency, density


def worst_rejection(frequency, rejection):
    """Return the frequency and value of the lowest rejection."""
    index = int(np.argmin(rejection))
    return frequency[index], rejection[index]


def frequency_label(hertz):
    if hertz >= 1e3:
        return f"{hertz / 1e3:.3g} kHz"
    return f"{hertz:.3g} Hz"


def new_figure(title, text):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", va="bottom")
    axes.grid(True, which="both", lw=0.3)
    return figure, axes


def finish(figure, axes):
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout(rect=(0, 0.04, 1, 1))


def psrr_figure(runs):
    figure, axes = new_figure("Working-electrode rejection of vdd ripple",
                              caption(runs, f"table {PSRR_TABLE}"))
    for run in runs:
        progress(f"reading {os.path.join(run.folder, PSRR_TABLE)}")
        frequency, rejection = read_psrr(run)
        where, worst = worst_rejection(frequency, rejection)
        progress(f"{run.label}: worst {worst:.4g} dB at {frequency_label(where)}")
        axes.semilogx(frequency, rejection, lw=1.2,
                      label=f"{run.label}, worst {worst:.1f} dB at {frequency_label(where)}")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    finish(figure, axes)
    return figure


def noise_figure(runs):
    currents = ", ".join(run.label for run in runs)
    tables = " and ".join(table for table, _, _ in NOISE_TABLES)
    figure, axes = new_figure(f"Input-referred current noise density at {currents}",
                              caption(runs, f"tables {tables}"))
    for run in runs:
        for table, phase, style in NOISE_TABLES:
            progress(f"reading {os.path.join(run.folder, table)}")
            frequency, density = read_noise(run, table)
            label = phase if len(runs) == 1 else f"{run.label}, {phase}"
            axes.loglog(frequency, density * 1e12, lw=1.2, ls=style, label=label)

    # Label the density ticks as plain numbers, the minor ones where it spans under a decade
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(PlainLogFormatter(labelOnlyBase=False))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (pA/√Hz)")
    finish(figure, axes)
    return figure


def wakeup_figure(runs, table=WAKEUP_TABLE):
    figure, axes = new_figure("Output current at wake-up", caption(runs, f"table {table}"))
    measured = []
    for run in runs:
        path = os.path.join(run.folder, table)
        progress(f"reading {path}")
        record = settle.read_wakeup(path)
        measured.append((run, record, settle.measure(record)))

    # Draw from the request, and mark where the output stays within 1 %
    for run, record, result in measured:
        time_us = (record.time - result.request) * 1e6
        line, = axes.plot(time_us, record.iout * 1e9, lw=0.7,
                          label=f"{run.label}, within 1 % after {result.settle_us:.1f} us")
        axes.axvline(result.settle_us, color=line.get_color(), lw=0.8, ls=":")
    axes.axvline(0.0, color="black", lw=0.8, ls="-.", label="power-up request (pd falls)")

    # Clip the connection and swap spikes to the final levels
    limit = CLIP_RATIO * max(abs(result.final) for _, _, result in measured)
    axes.set_ylim(-limit * 1e9, limit * 1e9)
    if any(np.any(np.abs(record.iout) > limit) for _, record, _ in measured):
        axes.text(0.01, 0.03, "spikes clipped", transform=axes.transAxes, fontsize=7)
    axes.set_xlabel("time from the power-up request (us)")
    axes.set_ylabel("output current (nA)")
    finish(figure, axes)
    return figure


def save(figure, output):
    folder = os.path.dirname(output)
    if folder and not os.path.isdir(folder):
        raise MeasurementError(f"output folder {folder} not found")
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(output)
    progress(f"wrote {output}, {size / 1000:.1f} kB")
    if size >= MAX_BYTES:
        raise MeasurementError(f"{output} is {size} bytes, limit {MAX_BYTES}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Plot the supply rejection, noise density or wake-up curves of bench runs.")
    parser.add_argument("kind", choices=("psrr", "noise", "wakeup"))
    parser.add_argument("--output", required=True, help="PNG file")
    parser.add_argument("--table",
                        help=f"wake-up table in each run folder (default {WAKEUP_TABLE})")
    parser.add_argument("runs", nargs="+", metavar="RUN",
                        help="run folders, named CORNER_iin_CURRENT")
    args = parser.parse_args(argv)
    if args.table and args.kind != "wakeup":
        parser.error("--table applies to the wake-up curves only")

    try:
        runs = parse_runs(args.runs)
        if args.kind == "psrr":
            figure = psrr_figure(runs)
        elif args.kind == "noise":
            figure = noise_figure(runs)
        else:
            figure = wakeup_figure(runs, args.table or WAKEUP_TABLE)
        save(figure, args.output)
    except MeasurementError as error:
        plt.close("all")
        print(f"plot_curves: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
