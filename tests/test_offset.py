# Offset measurement tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "offset.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
import offset  # noqa: E402
from swap_average import Record, window_mean  # noqa: E402

OFFSET_PA = make_cases.OFFSET * 1e12
INPUT_PA = make_cases.OFFSET_INPUT * 1e12

# The records are piecewise linear with every corner a sample, so only the 9-digit print is
# left, while a window of 15 half periods moves the mean by 2.7 pA and the tail by far more.
TIGHT_PA = 1e-3


def run_main(capsys, *argv):
    code = offset.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def parse_figures(out):
    pairs = (line.split(" = ") for line in out.splitlines())
    return [(name, float(value)) for name, value in pairs]


def synthetic(**options):
    time, swap, iin, iout = make_cases.offset_record(**options)
    return Record("synthetic", offset.HEADER.split(), np.arange(time.size) + 2,
                  time, swap, iin, iout)


# Known answers

@pytest.mark.parametrize("case, sign", [("offset_pos.dat", 1), ("offset_neg.dat", -1)],
                         ids=["positive", "negative"])
def test_known_offset(case, sign, capsys):
    code, out, err = run_main(capsys, "--dir", CASES, case)
    assert code == 0, err
    assert parse_figures(out) == [("offset_pa", pytest.approx(sign * OFFSET_PA, abs=TIGHT_PA)),
                                  ("input_pa", pytest.approx(sign * INPUT_PA, abs=TIGHT_PA))]
    assert "window 2200 to 3000 us" in err


def test_misplaced_window_reads_off():
    record = synthetic()
    result = offset.measure(record)
    assert result.start == pytest.approx(2200e-6, abs=1e-9)
    assert result.settle_us == pytest.approx(2000.0, abs=1e-3)

    # Show that the ripple and the tail would move a misplaced window
    half = make_cases.ripple.HALF
    odd = window_mean(record.time, record.iout, result.start + half, result.end)
    early = window_mean(record.time, record.iout, 1000e-6, 1800e-6)
    assert abs(odd * 1e12 - OFFSET_PA) == pytest.approx(40.0 / 15, abs=TIGHT_PA)
    assert abs(early * 1e12 - OFFSET_PA) > 50.0


def test_fewer_periods(capsys):
    code, out, err = run_main(capsys, "--periods", 3, "--dir", CASES, "offset_neg.dat")
    assert code == 0, err
    assert parse_figures(out)[0] == ("offset_pa", pytest.approx(-OFFSET_PA, abs=TIGHT_PA))
    assert "window 2700 to 3000 us" in err


def test_settle_option(capsys):
    code, out, err = run_main(capsys, "--settle", 2.5, "--dir", CASES, "offset_pos.dat")
    assert code != 0
    assert out == ""
    assert "2500 us of settling needed" in err

    # Accept the truncated record when less settling is asked for
    code, out, err = run_main(capsys, "--settle", 1.5, "--dir", CASES, "offset_truncated.dat")
    assert code == 0, err
    assert parse_figures(out)[0] == ("offset_pa", pytest.approx(OFFSET_PA, abs=TIGHT_PA))


# Failures

FILE_FAILURES = {
    "truncated": ("offset_truncated.dat", "record truncated: the window starts 1900 us after"),
    "garbled": ("offset_garbled.dat", "is not a number"),
    "missing column": ("offset_missing_column.dat", "header names 3 columns"),
    "empty": ("offset_empty.dat", "is empty"),
    "missing": ("offset_absent.dat", "not found"),
}


@pytest.mark.parametrize("case", FILE_FAILURES)
def test_bad_file_fails(case, capsys):
    name, message = FILE_FAILURES[case]
    code, out, err = run_main(capsys, "--dir", CASES, name)
    assert code != 0
    assert out == ""
    assert message in err


def test_wrong_header_fails(tmp_path, capsys):
    text = (CASES / "offset_pos.dat").read_text()
    (tmp_path / "offset.dat").write_text(
        text.replace("i(vsense_in) i(vsense_out)", "i(vsense_out) i(vsense_in)", 1))
    code, out, err = run_main(capsys, "--dir", tmp_path)
    assert code != 0
    assert out == ""
    assert "header column 3 is i(vsense_out)" in err


def test_flat_swap_fails():
    record = synthetic()
    record.swap = np.zeros_like(record.swap)
    with pytest.raises(offset.MeasurementError, match="swap phase never toggles"):
        offset.measure(record)


# Command line

def test_command_line_signoff_dir(tmp_path):
    shutil.copyfile(CASES / "offset_neg.dat", tmp_path / "offset.dat")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert parse_figures(done.stdout)[0] == ("offset_pa",
                                             pytest.approx(-OFFSET_PA, abs=TIGHT_PA))
    assert "offset: reading" in done.stderr


def test_command_line_failure_exit(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "offset: error:" in done.stderr and "not found" in done.stderr
