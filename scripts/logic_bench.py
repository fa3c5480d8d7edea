#!/usr/bin/env python3
# Sequencer logic bench

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROUTED = "build/flow/results/sky130hd/sequencer/base/6_final.v"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


class BenchError(Exception):
    pass


def progress(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def parse_figures(text, names, source):
    """Return the integer figures NAME = N of a simulation log, each printed exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in names:
            continue
        if match["name"] in figures:
            raise BenchError(f"{source} prints {match['name']} twice")
        if not re.fullmatch(r"\d+", match["value"]):
            raise BenchError(f"{source} prints {match['name']} = {match['value']}, not a count")
        figures[match["name"]] = int(match["value"])
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} prints no {', '.join(missing)}")
    return figures


def read_bench(text, source="logic_tb"):
    """Return the failures of the self-checking bench, which must have checked something."""
    figures = parse_figures(text, ("checks", "failures"), source)
    if figures["checks"] == 0:
        raise BenchError(f"{source} made no checks")
    reported = sum(1 for line in text.splitlines() if line.startswith("logic_tb: FAIL"))
    if reported != figures["failures"]:
        raise BenchError(f"{source} counts {figures['failures']} failures but reports {reported}")
    return figures["failures"]


def read_reset(text, source):
    """Return the unknown outputs of one reset test, which must have sampled them."""
    figures = parse_figures(text, ("samples", "unknown_outputs"), source)
    if figures["samples"] == 0:
        raise BenchError(f"{source} took no samples")
    return figures["unknown_outputs"]


def run(command, log, what):
    """Run one tool and keep its output in a log file."""
    progress(f"{what}: {' '.join(str(word) for word in command)}")
    try:
        done = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True,
                              text=True)
    except OSError as error:
        raise BenchError(f"{what} did not start: {error}") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise BenchError(f"{what} failed with exit code {done.returncode}, see {log}")
    return done.stdout


def simulate(name, top, sources, folder, defines=()):
    """Compile the sources with Icarus under a top module and run them, as files NAME.*."""
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", image, *sources],
        folder / f"{name}.compile.log", f"compile {name}")
    return run(["vvp", "-n", image], folder / f"{name}.log", f"run {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the sequencer's self-checking bench around the conveyor model and its "
                    "reset test on the RTL and on the routed netlist, and print failures and "
                    "unknown outputs.")
    parser.add_argument("--dir", dest="directory",
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--routed", default=ROUTED,
                        help=f"routed Verilog netlist (default {ROUTED})")
    args = parser.parse_args(argv)

    folder = Path(args.directory or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder if folder.is_absolute() else Path.cwd() / folder
    folder.mkdir(parents=True, exist_ok=True)
    routed = ROOT / args.routed

    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set, so the kit's Verilog models are missing")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
        for path in (routed, kit / "primitives.v", kit / "sky130_fd_sc_hd.v"):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

        # Run the self-checking bench
        text = simulate("logic_tb", "logic_tb", ["benches/logic/logic_tb.sv",
                                                 "model/conveyor.sv", "rtl/sequencer.sv"], folder)
        failures = read_bench(text)
        progress(f"logic_tb: {failures} failures")

        # Run the reset test on the RTL and on the routed netlist
        text = simulate("reset_rtl", "reset_tb", ["benches/logic/reset_tb.sv", "rtl/sequencer.sv"],
                        folder)
        unknown_rtl = read_reset(text, "reset_rtl")
        progress(f"reset_rtl: {unknown_rtl} unknown outputs")
        text = simulate("reset_routed", "reset_tb",
                        ["benches/logic/reset_tb.sv", routed, kit / "primitives.v",
                         kit / "sky130_fd_sc_hd.v"],
                        folder, defines=("-DFUNCTIONAL", "-DUNIT_DELAY=#1"))
        unknown_routed = read_reset(text, "reset_routed")
        progress(f"reset_routed: {unknown_routed} unknown outputs")
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_rtl + unknown_routed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
