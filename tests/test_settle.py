# Wake-up settle tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "settle.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import settle  # noqa: E402
import wakeup  # noqa: E402

BAND = 0.01
EARLY = "wakeup_50.5u.dat"
LATE = "wakeup_99.5u.dat"

# Settling ends where the phase-a level (1 + MISMATCH) * (1 - exp(-t / TAU)) enters the band
APPROACH_US = wakeup.TAU * math.log((1 + wakeup.MISMATCH) / (BAND + wakeup.MISMATCH)) * 1e6
POSITIVE_US = (wakeup.CONNECT - 50.5e-6) * 1e6 + APPROACH_US
NEGATIVE_US = (wakeup.CONNECT - 99.5e-6) * 1e6 + APPROACH_US

# The late glitch at the 300 us edge spans 2.05 to 2.25 us after it, and its trailing lobe
# enters the band 0.05 us * (BAND + MISMATCH) / GLITCH before its end
LATE_GLITCH_US = 300 + 2.25 - 0.05 * (BAND + wakeup.MISMATCH) / wakeup.GLITCH - 50.5


def run_main(capsys, *argv):
    code = settle.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def parse_lines(out):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines())]


def run_folder(tmp_path, cases):
    """Copy committed cases into a run folder under the bench's file names."""
    for bench_name, case in cases.items():
        shutil.copyfile(CASES / case, tmp_path / bench_name)
    return tmp_path


def synthetic(**options):
    columns = wakeup.wakeup(**options)
    return settle.Wakeup("synthetic", wakeup.HEADER.split(), *columns)


# Known answers

@pytest.mark.parametrize("case, expected, current", [
    ("wakeup_settle_pos.dat", POSITIVE_US, wakeup.CURRENT),
    ("wakeup_settle_neg.dat", NEGATIVE_US, -wakeup.CURRENT),
], ids=["positive", "negative"])
def test_known_settle(case, expected, current, capsys):
    code, out, err = run_main(capsys, "--dir", CASES, case)
    assert code == 0, err
    assert parse_lines(out) == [("settle_us", pytest.approx(expected, abs=0.01)),
                                ("settle_worst_us", pytest.approx(expected, abs=0.01))]

    # Check the final value, and that the glitches need the blanking
    record = settle.read_wakeup(str(CASES / case))
    result = settle.measure(record)
    assert result.final == pytest.approx(current, rel=1e-6)
    unblanked = settle.last_excursion(record.time, record.iout, settle.find_edges(
        record.time, record.swap)[0], result.final, result.request, blank=0.0)
    assert unblanked > result.end


@pytest.mark.parametrize("order", ["positive early", "positive late"])
def test_worst_of_two_files(order, tmp_path, capsys):
    if order == "positive early":
        cases = {EARLY: "wakeup_settle_pos.dat", LATE: "wakeup_settle_neg.dat"}
        expected = [POSITIVE_US, NEGATIVE_US]
    else:
        cases = {EARLY: "wakeup_settle_neg.dat", LATE: "wakeup_settle_pos.dat"}
        expected = [NEGATIVE_US, POSITIVE_US]
    code, out, err = run_main(capsys, "--dir", run_folder(tmp_path, cases))
    assert code == 0, err
    lines = parse_lines(out)
    assert [name for name, value in lines] == ["settle_us", "settle_us", "settle_worst_us"]
    assert [value for name, value in lines[:2]] == pytest.approx(expected, abs=0.01)
    assert lines[2][1] == pytest.approx(POSITIVE_US, abs=0.01)
    assert EARLY in err and LATE in err


def test_glitch_just_outside_blanking_counts(capsys):
    code, out, err = run_main(capsys, "--dir", CASES, "wakeup_late_glitch.dat")
    assert code == 0, err
    assert parse_lines(out)[0] == ("settle_us", pytest.approx(LATE_GLITCH_US, abs=0.01))

    # Lengthen the blanking past the glitch, which then hides it
    record = settle.read_wakeup(str(CASES / "wakeup_late_glitch.dat"))
    result = settle.measure(record)
    edges = settle.find_edges(record.time, record.swap)[0]
    hidden = settle.last_excursion(record.time, record.iout, edges, result.final,
                                   result.request, blank=2.3e-6)
    assert (hidden - result.request) * 1e6 == pytest.approx(POSITIVE_US, abs=0.01)


def test_settled_before_request_is_zero():
    result = settle.measure(synthetic(connect=-300e-6))
    assert result.excursion is None
    assert result.settle_us == 0.0


def test_band_crossing_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    iout = np.array([0.0, 0.5, 1.0, 1.0])
    edges = np.array([10.0])
    assert settle.last_excursion(time, iout, edges, 1.0, 0.5, blank=0.1, band=0.1) == \
        pytest.approx(1.8, rel=1e-12)


# Failures

def test_never_settled_fails(capsys):
    code, out, err = run_main(capsys, "--dir", CASES, "wakeup_never_settled.dat")
    assert code != 0
    assert out == ""
    assert "not settled" in err
    assert "not before the final window from 350 to 550 us" in err


FILE_FAILURES = {
    "truncated": ({EARLY: "wakeup_truncated.dat"}, "record truncated: 4 swap edges found, 5 needed"),
    "garbled": ({EARLY: "wakeup_garbled.dat"}, "is not a number"),
    "missing column": ({EARLY: "wakeup_missing_column.dat"}, "header names 3 columns"),
    "empty": ({EARLY: "wakeup_empty.dat"}, "is empty"),
    "one of two garbled": ({EARLY: "wakeup_settle_pos.dat", LATE: "wakeup_garbled.dat"},
                           "1 of 2 tables failed"),
    "none": ({}, "no wakeup_*.dat in"),
}


@pytest.mark.parametrize("case", FILE_FAILURES)
def test_bad_file_fails(case, tmp_path, capsys):
    cases, message = FILE_FAILURES[case]
    code, out, err = run_main(capsys, "--dir", run_folder(tmp_path, cases))
    assert code != 0
    assert out == ""
    assert message in err


def test_named_file_missing(tmp_path, capsys):
    code, out, err = run_main(capsys, "--dir", tmp_path, EARLY)
    assert code != 0
    assert out == ""
    assert "not found" in err


@pytest.mark.parametrize("case", ["no request", "request starts low", "request rises",
                                  "request in window"])
def test_bad_signal_fails(case):
    record = synthetic()
    if case == "no request":
        record.pd = np.full_like(record.pd, 1.8)
        message = "power-up request is missing"
    elif case == "request starts low":
        record.pd = 1.8 - record.pd
        message = "starts low"
    elif case == "request rises":
        record.pd = np.where(record.time > 500e-6, 1.8, record.pd)
        message = "rises again"
    else:
        record = synthetic(request=400e-6)
        message = "not before the final window"
    with pytest.raises(settle.MeasurementError, match=message):
        settle.measure(record)


def test_wrong_header_fails(tmp_path):
    text = (CASES / "wakeup_settle_pos.dat").read_text()
    path = tmp_path / EARLY
    path.write_text(text.replace("v(pd) v(swap)", "v(swap) v(pd)", 1))
    with pytest.raises(settle.MeasurementError, match="header column 2 is v"):
        settle.read_wakeup(str(path))


# Command line

def test_command_line_signoff_dir(tmp_path):
    run_folder(tmp_path, {EARLY: "wakeup_settle_pos.dat", LATE: "wakeup_settle_neg.dat"})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert parse_lines(done.stdout)[-1] == ("settle_worst_us",
                                            pytest.approx(POSITIVE_US, abs=0.01))
    assert "worst wakeup_50.5u.dat" in done.stderr
