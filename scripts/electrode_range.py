#!/usr/bin/env python3
# Electrode range of the wake-up and loop rows

import argparse
import csv
import itertools
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

WAKEUP_ROW = "wakeup_time"
LOOP_ROW = "loop_margin"
MIRROR_ROW = "mirror_loop_margin"
WAKEUP_CORNERS = ("ss_cold", "tt")
LOOP_CORNERS = ("tt", "ss_cold", "ff_hot")
CDL_NF = ("0.1", "0.2", "0.3", "0.5", "1", "1.5", "2", "3", "10")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")

# Cases of benches/loop.sp
# Cases 1 to 3 set Rs themselves and case 4 is the pre-connect state. Every other case prints
# mirror_margin_deg.
RS_CASES = {1: 100.0, 2: 1000.0, 3: 10000.0}
PRECONNECT_CASE = 4

CASE_LINE = re.compile(r"loop case (?P<case>\d+)")
FIGURE_LINE = re.compile(r"(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)")
READING_LINE = re.compile(r"settle: reading (?P<path>\S+)")
REQUEST_LINE = re.compile(r"settle: request at (?P<request>\S+) us, .*")
SETTLED_LINE = re.compile(r"settle: final \S+ A, last excursion .*, settle (?P<settle>\S+) us")
UNSETTLED_LINE = re.compile(
    r"settle: error: (?P<path>\S+): not settled: .* at (?P<time>\S+) us, not before the final "
    r"window .*")
FAILED_LINE = re.compile(r"settle: error: (?P<failed>\d+) of (?P<tables>\d+) tables failed, "
                         r"no figures printed")


class RangeError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    """A worst value and where it was found. An inexact value is a lower bound."""
    value: float
    where: str
    exact: bool = True


@dataclass(frozen=True)
class Limit:
    row: str
    bound: str
    value: float

    def holds(self, figure):
        if self.bound == "max":
            if figure.value > self.value:
                return False
            if not figure.exact:
                raise RangeError(
                    f"{self.row}: at least {figure.value:.6g} at {figure.where}, within the "
                    f"limit of {self.value:g}, so the record is too short to decide")
            return True
        return figure.value >= self.value


@dataclass
class Job:
    bench: str
    corner: str
    at: dict
    folder: Path
    points: list = field(default_factory=list)


@dataclass
class Table:
    name: str
    request_us: float
    settle_us: float = None
    bound_us: float = None


@dataclass
class Result:
    cdl: float
    rs: float
    wakeup: Figure
    loop: Figure
    preconnect: Figure
    mirror: Figure
    missed: list

    @property
    def met(self):
        return not self.missed


def progress(message):
    print(f"electrode_range: {message}", file=sys.stderr, flush=True)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RangeError(f"{where}: {text!r} is not a number")
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RangeError(f"cannot read the {what}: {error}") from error


# Configuration

def read_config(path):
    """Return ({corner: entry}, {row: entry}) of a signoff configuration and its includes."""
    corners, rows = {}, {}
    pending = [Path(path)]
    while pending:
        part = pending.pop(0)
        try:
            data = tomllib.loads(read_text(part, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise RangeError(f"{part}: {error}") from error
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        corners |= {entry["name"]: entry for entry in data.get("corner", [])}
        rows |= {entry["name"]: entry for entry in data.get("spec", [])}
    return corners, rows


def row_limit(rows, name):
    if name not in rows:
        raise RangeError(f"the configuration has no row {name}")
    entry = rows[name]
    bounds = [bound for bound in ("min", "max") if bound in entry]
    if len(bounds) != 1:
        raise RangeError(f"row {name} needs exactly one of min and max, not {bounds}")
    return Limit(name, bounds[0], float(entry[bounds[0]]))


def row_conditions(rows, name):
    return {key: value if isinstance(value, list) else [value]
            for key, value in rows[name].get("at", {}).items()}


# Points and folders, named as signoff names them

def where_text(corner, conditions):
    return " ".join([corner, *(f"{name}={value}" for name, value in sorted(conditions.items()))])


def run_folder(job_folder, bench, where):
    return Path(job_folder) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def job_points(corner, row_at, job_at):
    """Return [(where, {name: value})] for every combination of the row's and the job's values.

    signoff reads the numbers given on its command line as floats and keeps the row's own
    values as the configuration types them, and so does the name of each point here.
    """
    conditions = row_at | {name: [float(value) for value in values]
                           for name, values in job_at.items()}
    names = sorted(conditions)
    points = []
    for values in itertools.product(*(conditions[name] for name in names)):
        point = dict(zip(names, values))
        points.append((where_text(corner, point), {name: float(value)
                                                   for name, value in point.items()}))
    return points


# Signoff's values

def read_values(path):
    """Return {(row, where): [values]} from signoff's values.csv."""
    text = read_text(path, "values table")
    lines = text.splitlines()
    if not lines:
        raise RangeError(f"{path} is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if tuple(header) != VALUE_COLUMNS:
        raise RangeError(f"{path}: header {','.join(header)!r}, expected "
                         f"{','.join(VALUE_COLUMNS)!r}")
    values = {}
    for line_number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise RangeError(f"{path}:{line_number}: {len(fields)} fields, expected "
                             f"{len(VALUE_COLUMNS)}")
        row, where, value = fields[:3]
        values.setdefault((row, where), []).append(parse_number(value, f"{path}:{line_number}"))
    return values


def same_values(first, second):
    return len(first) == len(second) and all(
        math.isclose(one, other, rel_tol=1e-9, abs_tol=1e-12)
        for one, other in zip(sorted(first), sorted(second)))


# Run logs

def read_settle_log(path):
    """Return the tables of a wake-up run's post.log, each settled or bounded from below."""
    tables, figures, failed = [], [], None
    for line_number, line in enumerate(read_text(path, "settle log").splitlines(), 1):
        place = f"{path}:{line_number}"
        line = line.strip()
        if match := READING_LINE.fullmatch(line):
            tables.append(Table(Path(match["path"]).name, None))
        elif match := REQUEST_LINE.fullmatch(line):
            if not tables or tables[-1].request_us is not None:
                raise RangeError(f"{place}: a request with no table read before it")
            tables[-1].request_us = parse_number(match["request"], place)
        elif match := SETTLED_LINE.fullmatch(line):
            if not tables or tables[-1].request_us is None:
                raise RangeError(f"{place}: a settle time with no request before it")
            tables[-1].settle_us = parse_number(match["settle"], place)
        elif match := UNSETTLED_LINE.fullmatch(line):
            if not tables or Path(match["path"]).name != tables[-1].name or \
                    tables[-1].request_us is None:
                raise RangeError(f"{place}: not settled, but not for the table last read")
            tables[-1].bound_us = parse_number(match["time"], place) - tables[-1].request_us
        elif match := FAILED_LINE.fullmatch(line):
            failed = (int(match["failed"]), int(match["tables"]))
        elif line.startswith("settle: error"):
            raise RangeError(f"{place}: the settle measurement failed: {line}")
        elif match := FIGURE_LINE.fullmatch(line):
            if match["name"] == "settle_us":
                figures.append(parse_number(match["value"], place))

    # Check that every table has one outcome
    if not tables:
        raise RangeError(f"{path} reads no table")
    for table in tables:
        if (table.settle_us is None) == (table.bound_us is None):
            raise RangeError(f"{path}: table {table.name} has no single outcome")
    unsettled = sum(table.bound_us is not None for table in tables)
    if unsettled:
        if failed != (unsettled, len(tables)) or figures:
            raise RangeError(f"{path}: {unsettled} of {len(tables)} tables not settled, but the "
                             f"log does not end the measurement for that")
    elif failed is not None or len(figures) != len(tables):
        raise RangeError(f"{path}: {len(tables)} tables settled, {len(figures)} settle_us figures")
    else:
        for table, figure in zip(tables, figures):
            if not math.isclose(table.settle_us, figure, rel_tol=1e-5, abs_tol=1e-3):
                raise RangeError(f"{path}: table {table.name} settles in {table.settle_us} us, "
                                 f"printed {figure} us")
            table.settle_us = figure
    return tables


def read_loop_log(path):
    """Return {case: (figure name, value)} of a loop run's log."""
    cases, case = {}, None
    for line_number, line in enumerate(read_text(path, "loop log").splitlines(), 1):
        place = f"{path}:{line_number}"
        line = line.strip()
        if match := CASE_LINE.fullmatch(line):
            case = int(match["case"])
            if case in cases:
                raise RangeError(f"{place}: loop case {case} given twice")
        elif (match := FIGURE_LINE.fullmatch(line)) and \
                match["name"] in ("phase_margin_deg", "mirror_margin_deg"):
            if case is None:
                raise RangeError(f"{place}: {match['name']} before any loop case")
            if case in cases:
                raise RangeError(f"{place}: a second margin for loop case {case}")
            cases[case] = (match["name"], parse_number(match["value"], place))

    # Check the cases against the bench's
    for case in (*RS_CASES, PRECONNECT_CASE):
        if cases.get(case, ("",))[0] != "phase_margin_deg":
            raise RangeError(f"{path} has no phase_margin_deg for loop case {case}")
    others = [case for case in cases if case not in RS_CASES and case != PRECONNECT_CASE]
    if not others or any(cases[case][0] != "mirror_margin_deg" for case in others):
        raise RangeError(f"{path}: loop cases {others} should each print mirror_margin_deg")
    return cases


# Collection

def collect_wakeup(job, values):
    """Return [(cdl, rs, Figure)] for every table of every run of a wake-up job.

    signoff leaves a row without values when any of its runs printed none, as a run with an
    unsettled table does. The settle times then come from the run logs alone.
    """
    found, unsettled = [], 0
    measured = any(row == WAKEUP_ROW for row, _ in values)
    for where, point in job.points:
        log = run_folder(job.folder, job.bench, where) / "post.log"
        tables = read_settle_log(log)
        settled = [table.settle_us for table in tables if table.bound_us is None]
        unsettled += len(tables) - len(settled)
        printed = values.get((WAKEUP_ROW, where), [])
        if measured and len(settled) < len(tables):
            raise RangeError(f"{log}: not every table settled, yet the values table holds "
                             f"{WAKEUP_ROW} values")
        if measured and not same_values(settled, printed):
            raise RangeError(f"{log}: settle times {settled} differ from the values table's "
                             f"{printed} at {where}")
        for table in tables:
            label = f"{where} {table.name}"
            figure = Figure(table.settle_us, label) if table.bound_us is None else \
                Figure(table.bound_us, label, exact=False)
            found.append((point["cdl"], point["rs"], figure))
    if not measured and not unsettled:
        raise RangeError(f"every wake-up run at {job.corner} settled, yet the values table holds "
                         f"no {WAKEUP_ROW} values")
    return found


def collect_loop(job, values):
    """Return [(cdl, case, figure name, Figure)] for every case of every run of a loop job."""
    found = []
    for where, point in job.points:
        log = run_folder(job.folder, job.bench, where) / "run.log"
        cases = read_loop_log(log)
        for row, name in ((LOOP_ROW, "phase_margin_deg"), (MIRROR_ROW, "mirror_margin_deg")):
            logged = [value for figure, value in cases.values() if figure == name]
            printed = values.get((row, where), [])
            if not same_values(logged, printed):
                raise RangeError(f"{log}: {name} {logged} differs from the values table's "
                                 f"{printed} at {where}")
        for case, (name, value) in sorted(cases.items()):
            found.append((point["cdl"], case, name, Figure(value, f"{where} case {case}")))
    return found


def worst(figures, bound):
    """Return the worst figure, the greatest for a max limit and the least for a min limit."""
    if not figures:
        return None
    if bound == "max":
        pick = max(figures, key=lambda figure: figure.value)
        if all(figure.exact for figure in figures):
            return pick
        return Figure(pick.value, pick.where, exact=False)
    return min(figures, key=lambda figure: figure.value)


def judge(wakeups, loops, limits, cdls):
    """Return a Result for each Cdl and Rs."""
    wakeup_limit, loop_limit, mirror_limit = limits
    results = []
    for cdl in cdls:
        preconnect = worst([figure for value, case, _, figure in loops
                            if value == cdl and case == PRECONNECT_CASE], loop_limit.bound)
        mirror = worst([figure for value, _, name, figure in loops
                        if value == cdl and name == "mirror_margin_deg"], mirror_limit.bound)
        for case, rs in RS_CASES.items():
            wakeup = worst([figure for value, resistance, figure in wakeups
                            if value == cdl and resistance == rs], wakeup_limit.bound)
            loop = worst([figure for value, number, _, figure in loops
                          if value == cdl and number == case], loop_limit.bound)
            checks = (("wake-up", wakeup, wakeup_limit), ("loop", loop, loop_limit),
                      ("pre-connect loop", preconnect, loop_limit),
                      ("mirror loop", mirror, mirror_limit))
            for name, figure, _ in checks:
                if figure is None:
                    raise RangeError(f"no {name} figure for Cdl {cdl:g} F, Rs {rs:g} Ohm")
            missed = [name for name, figure, limit in checks if not limit.holds(figure)]
            results.append(Result(cdl, rs, wakeup, loop, preconnect, mirror, missed))
    return results


# Summary

def nano(value):
    return f"{value * 1e9:g}"


def ohms(value):
    return f"{value:g} Ohm" if value < 1000 else f"{value / 1000:g} kOhm"


def spans(cdls, met):
    """Return the runs of consecutive grid values that are met, as (first, last) pairs."""
    runs = []
    for index, cdl in enumerate(cdls):
        if cdl not in met:
            continue
        if runs and index > 0 and runs[-1][1] == cdls[index - 1]:
            runs[-1] = (runs[-1][0], cdl)
        else:
            runs.append((cdl, cdl))
    return runs


def span_text(runs):
    if not runs:
        return "no Cdl of the grid"
    return " and ".join(f"Cdl {nano(first)} nF" if first == last else
                        f"Cdl {nano(first)} to {nano(last)} nF" for first, last in runs)


def wakeup_text(figure):
    return f"{'at least ' * (not figure.exact)}{figure.value:.1f} us"


def summary(results, cdls):
    lines = []
    for result in results:
        verdict = "met" if result.met else f"missed ({', '.join(result.missed)})"
        lines.append(
            f"Cdl {nano(result.cdl)} nF, Rs {ohms(result.rs)}: wake-up "
            f"{wakeup_text(result.wakeup)}, loop {result.loop.value:.1f} deg, pre-connect "
            f"{result.preconnect.value:.1f} deg, mirror loop {result.mirror.value:.1f} deg, "
            f"{verdict}")
    for rs in RS_CASES.values():
        met = {result.cdl for result in results if result.rs == rs and result.met}
        lines.append(f"Rs {ohms(rs)}: both rows hold for {span_text(spans(cdls, met))}")
    everywhere = {cdl for cdl in cdls
                  if all(result.met for result in results if result.cdl == cdl)}
    lines.append(f"Rs {ohms(min(RS_CASES.values()))} to {ohms(max(RS_CASES.values()))}: both "
                 f"rows hold for {span_text(spans(cdls, everywhere))}")
    return lines


def write_table(path, results, command):
    rows = [["cdl_nf", "rs_ohm", "wakeup_us", "wakeup_exact", "wakeup_at", "loop_deg", "loop_at",
             "preconnect_deg", "mirror_deg", "mirror_at", "status", "missed"]]
    for result in results:
        rows.append([nano(result.cdl), f"{result.rs:g}", f"{result.wakeup.value:.1f}",
                     "yes" if result.wakeup.exact else "no", result.wakeup.where,
                     f"{result.loop.value:.1f}", result.loop.where,
                     f"{result.preconnect.value:.1f}", f"{result.mirror.value:.1f}",
                     result.mirror.where, "met" if result.met else "missed",
                     "; ".join(result.missed)])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by {command}, do not edit\n")
        csv.writer(stream, lineterminator="\n").writerows(rows)


# Simulation

def plan(corners, rows, cdl_texts, wakeup_corners, loop_corners, out):
    """Return the signoff sim jobs, one bench at one corner each."""
    jobs = []
    cdl = [f"{text}e-9" for text in cdl_texts]
    for corner in wakeup_corners:
        if "vdd" not in corners.get(corner, {}):
            raise RangeError(f"the configuration has no corner {corner} with its vdd")

        # Pin vdd to the corner's own supply. The crossing row's 1.98 V case, which --corner
        # carries to this corner, then shares the runs instead of doubling them.
        at = {"vdd": [str(corners[corner]["vdd"])], "cdl": cdl,
              "rs": [str(rs) for rs in RS_CASES.values()]}
        job = Job("wakeup", corner, at, Path(out) / f"wakeup_{corner}")
        job.points = job_points(corner, row_conditions(rows, WAKEUP_ROW), at)
        jobs.append(job)
    for corner in loop_corners:
        if corner not in corners:
            raise RangeError(f"the configuration has no corner {corner}")
        at = {"cdl": cdl}
        if row_conditions(rows, LOOP_ROW) != row_conditions(rows, MIRROR_ROW):
            raise RangeError(f"rows {LOOP_ROW} and {MIRROR_ROW} run the loop bench at different "
                             f"conditions")
        job = Job("loop", corner, at, Path(out) / f"loop_{corner}")
        job.points = job_points(corner, row_conditions(rows, LOOP_ROW), at)
        jobs.append(job)
    return jobs


def simulate(job, config, cores):
    command = ["signoff", "sim", str(config), job.bench, "--corner", job.corner, "--samples", "0",
               "-j", str(cores), "--out", str(job.folder)]
    for name, values in job.at.items():
        command += ["--at", f"{name}={','.join(values)}"]
    log = job.folder.with_name(job.folder.name + ".log")
    progress(f"{job.bench} at {job.corner}, {len(job.points)} runs: {shlex.join(command)}")
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)
    except OSError as error:
        raise RangeError(f"cannot run signoff: {error}") from error

    # A missed row exits with 1 as well, so the logs decide what failed
    if done.returncode not in (0, 1):
        raise RangeError(f"signoff sim exited with {done.returncode}, see {log}")
    progress(f"{job.bench} at {job.corner} done in {time.monotonic() - start:.0f} s, log {log}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        description="Run the wake-up and loop benches over the electrode's double-layer "
                    "capacitance and series resistance, and tabulate where both rows hold.")
    parser.add_argument("--config", default="signoff/conveyor.toml")
    parser.add_argument("--cdl-nf", default=",".join(CDL_NF),
                        help=f"double-layer capacitances in nF (default {','.join(CDL_NF)})")
    parser.add_argument("--wakeup-corners", default=",".join(WAKEUP_CORNERS))
    parser.add_argument("--loop-corners", default=",".join(LOOP_CORNERS))
    parser.add_argument("--out", default="build/electrode_range", help="folder for the runs")
    parser.add_argument("--table", default="doc/electrode_range.csv")
    parser.add_argument("-j", "--jobs", type=int, default=2,
                        help="cores for each signoff sim (default 2)")
    parser.add_argument("--skip-runs", action="store_true",
                        help="read the runs already in --out instead of simulating")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    try:
        cdl_texts = [text.strip() for text in args.cdl_nf.split(",") if text.strip()]
        cdls = sorted({float(f"{text}e-9") for text in cdl_texts})
        if not cdls or min(cdls) <= 0:
            raise RangeError(f"--cdl-nf {args.cdl_nf!r} gives no positive capacitance")
        corners, rows = read_config(args.config)
        limits = (row_limit(rows, WAKEUP_ROW), row_limit(rows, LOOP_ROW),
                  row_limit(rows, MIRROR_ROW))
        progress("limits: " + ", ".join(f"{limit.row} {limit.bound} {limit.value:g}"
                                        for limit in limits))
        jobs = plan(corners, rows, cdl_texts, args.wakeup_corners.split(","),
                    args.loop_corners.split(","), args.out)

        # Simulate, one signoff sim at a time
        if not args.skip_runs:
            Path(args.out).mkdir(parents=True, exist_ok=True)
            for job in jobs:
                simulate(job, args.config, args.jobs)

        # Read every run
        wakeups, loops = [], []
        for job in jobs:
            values = read_values(job.folder / "spec" / "values.csv")
            if job.bench == "wakeup":
                wakeups += collect_wakeup(job, values)
            else:
                loops += collect_loop(job, values)
            progress(f"read {len(job.points)} {job.bench} runs at {job.corner}")
        results = judge(wakeups, loops, limits, cdls)
    except RangeError as error:
        print(f"electrode_range: error: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "scripts/electrode_range.py", *argv])
    write_table(args.table, results, command)
    progress(f"wrote {args.table}")
    for line in summary(results, cdls):
        print(line)
    progress(f"finished in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
