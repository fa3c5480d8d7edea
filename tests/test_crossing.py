# Zero-crossing measurement tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossing.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(CASES))

import crossing  # noqa: E402
import make_cases  # noqa: E402

FIGURES = ["error_na", "stall_us", "ideal_stall_us"]
WORST_NA = make_cases.WORST * 1e9
STALL_US = make_cases.STALL * 1e6
IDEAL_US = 2 * make_cases.BAND / (2 * make_cases.CROSSING_START / make_cases.CROSSING_SPAN) * 1e6

# The 2 ns error steps at the window ends leave 5e-6 of a bump, while a half period of slip
# halves it and the early error before the ramp is 5 nA.
TIGHT_NA = 1e-4
TIGHT_US = 1e-3


def run_main(capsys, *argv):
    code = crossing.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def parse_figures(out):
    pairs = (line.split(" = ") for line in out.splitlines())
    return [(name, float(value)) for name, value in pairs]


def synthetic(**options):
    columns = make_cases.crossing_record(**options)
    return crossing.Record("synthetic", crossing.HEADER.split(), *columns)


# Known answers

@pytest.mark.parametrize("case, sign", [("crossing_falling.dat", 1), ("crossing_rising.dat", -1)],
                         ids=["falling", "rising"])
def test_known_crossing(case, sign, capsys):
    code, out, err = run_main(capsys, "--dir", CASES, case)
    assert code == 0, err
    assert IDEAL_US == pytest.approx(60.0)
    assert parse_figures(out) == [("error_na", pytest.approx(sign * WORST_NA, abs=TIGHT_NA)),
                                  ("stall_us", pytest.approx(STALL_US, abs=TIGHT_US)),
                                  ("ideal_stall_us", pytest.approx(IDEAL_US, abs=TIGHT_US))]
    assert "from 2970 to 3170 us" in err
    assert "ideal conveyor" in err


@pytest.mark.parametrize("bumps, expected", [
    (((3.1e-3, 1.5e-9), (4.0e-3, -1.2e-9)), 1.5),
    (((3.1e-3, -1.2e-9), (4.0e-3, 1.5e-9)), 1.5),
    (((3.1e-3, -1.5e-9), (4.0e-3, 1.2e-9)), -1.5),
    (((3.1e-3, 1.2e-9), (4.0e-3, -1.5e-9)), -1.5),
], ids=["positive first", "positive second", "negative first", "negative second"])
def test_worst_of_two_bumps(bumps, expected):
    result = crossing.measure(synthetic(bumps=bumps))
    assert result.error_na == pytest.approx(expected, abs=TIGHT_NA)
    worst_time = [time for time, value in bumps if abs(value * 1e9) == abs(expected)][0]
    assert result.window_starts[result.worst] == pytest.approx(worst_time, abs=1e-9)


def test_early_error_excluded():
    # Half periods before 500 us carry 5 nA, which only a window off the ramp would see
    result = crossing.measure(synthetic())
    assert result.window_starts.min() == pytest.approx(950e-6, abs=1e-9)
    assert abs(result.errors).max() == pytest.approx(WORST_NA * 1e-9, abs=TIGHT_NA * 1e-9)


@pytest.mark.parametrize("start", [make_cases.CROSSING_START, -make_cases.CROSSING_START],
                         ids=["falling", "rising"])
@pytest.mark.parametrize("stall", [120e-6, 350e-6])
def test_stall_lengths(start, stall):
    result = crossing.measure(synthetic(start=start, stall=stall))
    assert result.stall_us == pytest.approx(stall * 1e6, abs=TIGHT_US)
    assert result.ideal_stall_us == pytest.approx(IDEAL_US, abs=TIGHT_US)


def test_blanking_hides_decoy():
    record = synthetic()
    assert crossing.measure(record).stall_us == pytest.approx(STALL_US, abs=TIGHT_US)

    # Without blanking, the dip at the 2950 us edge counts as the entry
    unblanked = crossing.measure(record, blank=0.0)
    assert unblanked.enter == pytest.approx(2950.35e-6, abs=0.01e-6)
    assert unblanked.stall_us > STALL_US + 15.0


def test_band_span_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([2.0, 0.5, -0.5, -2.0])
    assert crossing.band_span(time, values, 1.0, 0.0, 3.0) == pytest.approx((2.0 / 3.0, 7.0 / 3.0))


# Failures

FILE_FAILURES = {
    "truncated": ("crossing_truncated.dat", "record truncated: the programmed current still moves"),
    "garbled": ("crossing_garbled.dat", "is not a number"),
    "missing column": ("crossing_missing_column.dat", "header names 4 columns"),
    "empty": ("crossing_empty.dat", "is empty"),
    "missing": ("crossing_absent.dat", "not found"),
}


@pytest.mark.parametrize("case", FILE_FAILURES)
def test_bad_file_fails(case, capsys):
    name, message = FILE_FAILURES[case]
    code, out, err = run_main(capsys, "--dir", CASES, name)
    assert code != 0
    assert out == ""
    assert message in err


def test_cut_before_crossing_fails(tmp_path, capsys):
    lines = (CASES / "crossing_falling.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 2.5e-3]
    (tmp_path / "crossing.dat").write_text("\n".join(lines[:1] + kept) + "\n")
    code, out, err = run_main(capsys, "--dir", tmp_path)
    assert code != 0
    assert out == ""
    assert "does not cross zero" in err


def test_wrong_header_fails(tmp_path, capsys):
    text = (CASES / "crossing_falling.dat").read_text()
    (tmp_path / "crossing.dat").write_text(
        text.replace("i(vsense_out) i(vprogram)", "i(vprogram) i(vsense_out)", 1))
    code, out, err = run_main(capsys, "--dir", tmp_path)
    assert code != 0
    assert out == ""
    assert "header column 4 is i(vprogram)" in err


def test_stall_past_ramp_fails():
    record = synthetic()
    record.iin = np.where(record.time > 4.5e-3, 0.0, record.iin)
    with pytest.raises(crossing.MeasurementError, match="up to an end of the ramp"):
        crossing.measure(record)


# Command line

def test_command_line_signoff_dir(tmp_path):
    shutil.copyfile(CASES / "crossing_rising.dat", tmp_path / "crossing.dat")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert [name for name, value in figures] == FIGURES
    assert figures[0][1] == pytest.approx(-WORST_NA, abs=TIGHT_NA)


def test_command_line_failure_exit(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "crossing: error:" in done.stderr and "not found" in done.stderr
