# Swap-period averaging tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "swap_average.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import swap_average  # noqa: E402
from ripple import (CURRENT, HALF, HEADER, RATIO, SETTLE, alternating, ripple,  # noqa: E402
                    write_record)

FIGURES = ["error_pct", "gain", "iin_avg", "iout_avg", "periods", "window_us"]

# The 2 ns current ramps at the window ends leave a residue below 1e-6, while a
# factor of 2, a shifted window or a swapped sign moves the gain by 1e-3 or more.
TIGHT = 1e-5


def record_of(columns):
    time, swap, iin, iout = (np.asarray(column, dtype=float) for column in columns)
    return swap_average.Record("synthetic", HEADER.split(), np.arange(time.size) + 2,
                               time, swap, iin, iout)


def expected_gain(gains, periods=8):
    return float(np.mean(gains[-2 * periods:]))


def run_main(capsys, *argv):
    code = swap_average.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def parse_figures(out):
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# Known answers

@pytest.mark.parametrize("current", [CURRENT, -CURRENT])
def test_known_ripple_mean(current):
    gains = alternating(16)
    result = swap_average.measure(record_of(ripple(gains, current=current)))
    assert expected_gain(gains) == pytest.approx((RATIO + 1 / RATIO) / 2, rel=1e-12)
    assert result.iin_avg == pytest.approx(current, rel=1e-6)
    assert result.iout_avg == pytest.approx(current * expected_gain(gains), rel=TIGHT)
    assert result.gain == pytest.approx(expected_gain(gains), rel=TIGHT)
    assert result.error_pct == pytest.approx(0.1190476, abs=100 * TIGHT)
    assert result.start == pytest.approx(SETTLE, abs=1e-12)
    assert result.end == pytest.approx(SETTLE + 16 * HALF, abs=1e-12)
    assert result.window_us == pytest.approx(800.0, abs=1e-6)


def test_window_is_last_whole_periods():
    # The two leading half periods carry odd gains, so a window shifted by one
    # half period, or one that starts at the first edge, reads a different mean.
    gains = [0.7, 1.3] + alternating(16, high_first=False)
    result = swap_average.measure(record_of(ripple(gains)))
    assert result.gain == pytest.approx(expected_gain(gains), rel=TIGHT)
    assert result.start == pytest.approx(SETTLE + 2 * HALF, abs=1e-12)
    shifted = np.mean(gains[1:17])
    assert abs(result.gain - shifted) > 1e-3


@pytest.mark.parametrize("swap_first_high", [True, False])
def test_unequal_levels_either_order(swap_first_high):
    gains = {}
    for high_first in (True, False):
        columns = ripple(alternating(16, high_first), swap_first_high=swap_first_high)
        gains[high_first] = swap_average.measure(record_of(columns)).gain
    assert gains[True] == pytest.approx((RATIO + 1 / RATIO) / 2, rel=TIGHT)
    assert gains[False] == pytest.approx(gains[True], rel=TIGHT)


def test_settling_excluded():
    gains = alternating(16)
    for settle_gain in (0.0, 0.5, 3.0):
        result = swap_average.measure(record_of(ripple(gains, settle_gain=settle_gain)))
        assert result.gain == pytest.approx(expected_gain(gains), rel=TIGHT)


def test_nonuniform_steps():
    gains = alternating(16, high_first=False)
    time, swap, iin, iout = ripple(gains, spacing="random")
    steps = np.diff(time)
    assert steps.max() / steps.min() > 100
    result = swap_average.measure(record_of((time, swap, iin, iout)))
    assert result.gain == pytest.approx(expected_gain(gains), rel=TIGHT)

    # Sample means are biased here, so this catches a rule that ignores the steps
    inside = (time >= result.start) & (time <= result.end)
    assert abs(iout[inside].mean() / iin[inside].mean() - result.gain) > 1e-3


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_supply_range(vdd):
    gains = alternating(16)
    result = swap_average.measure(record_of(ripple(gains, vdd=vdd)))
    assert result.gain == pytest.approx(expected_gain(gains), rel=TIGHT)


def test_fewer_periods():
    gains = alternating(16)
    result = swap_average.measure(record_of(ripple(gains)), periods=3)
    assert result.periods == 3
    assert result.window_us == pytest.approx(300.0, abs=1e-6)
    assert result.start == pytest.approx(SETTLE + 10 * HALF, abs=1e-12)


def test_window_ends_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = 2.0 * time + 1.0
    assert swap_average.window_mean(time, values, 0.5, 3.2) == pytest.approx(4.7, rel=1e-12)


# Command line

def test_column_names_checked():
    names = ["time", "v(swap)", "i(vsense_in)", "i(vsense_out)"]
    columns = ("time", "swap", "vsense_in", "vsense_out")
    header = "time v(swap) i(vsense_in) i(vsense_out)"
    swap_average.check_names("run.dat", names, columns, header)
    exchanged = [names[0], names[1], names[3], names[2]]
    with pytest.raises(swap_average.MeasurementError,
                       match=r"header column 3 is i\(vsense_out\), expected i\(vsense_in\)"):
        swap_average.check_names("run.dat", exchanged, columns, header)


def test_command_line_figures(tmp_path):
    write_record(tmp_path / "gain.dat", ripple(alternating(16), current=-CURRENT))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == FIGURES
    figures = parse_figures(done.stdout)
    assert figures["error_pct"] == pytest.approx(0.1190476, abs=100 * TIGHT)
    assert figures["iin_avg"] == pytest.approx(-CURRENT, rel=1e-6)
    assert figures["periods"] == 8
    assert "periods = 8" in done.stdout.splitlines()
    assert figures["window_us"] == pytest.approx(800.0, abs=1e-4)
    assert "window" in done.stderr


def test_command_line_dir_and_file(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    write_record(tmp_path / "other.dat", ripple(alternating(16)))
    code, out, err = run_main(capsys, "--dir", tmp_path, "--periods", 4, "other.dat")
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["periods"] == 4
    assert figures["window_us"] == pytest.approx(400.0, abs=1e-4)


def test_command_line_failure_exit(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not found" in done.stderr


# Failures

def mangled(tmp_path, edit):
    lines = write_record(tmp_path / "gain.dat", ripple(alternating(16))).read_text().splitlines()
    (tmp_path / "gain.dat").write_text("\n".join(edit(lines)) + "\n")


def replace_line(index, text):
    return lambda lines: lines[:index] + [text] + lines[index + 1:]


def swap_lines(index):
    return lambda lines: lines[:index] + [lines[index + 1], lines[index]] + lines[index + 2:]


FAILURES = {
    "missing": (None, "not found"),
    "empty": (lambda lines: [], "is empty"),
    "header only": (lambda lines: lines[:1], "0 data rows"),
    "no header": (lambda lines: lines[1:], "header missing"),
    "short header": (replace_line(0, "time v(swap) i(vsense_in)"), "header names 3 columns"),
    "text in row": (replace_line(40, "1.0e-05 0.0 1.0e-07 abc"), "is not a number"),
    "short row": (replace_line(40, "1.0e-05 0.0 1.0e-07"), "3 values, expected 4"),
    "long row": (replace_line(40, "1.0e-05 0.0 1.0e-07 1.0e-07 0.0"), "5 values, expected 4"),
    "nan": (replace_line(40, "2.0e-05 0.0 nan 1.0e-07"), "is nan"),
    "time reversed": (swap_lines(300), "time is not increasing"),
    "time repeated": (lambda lines: lines[:300] + [lines[299]] + lines[300:],
                      "time is not increasing"),
    "truncated": (lambda lines: lines[:len(lines) * 9 // 10], "record truncated"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_bad_file_fails(case, tmp_path, capsys):
    edit, message = FAILURES[case]
    if edit is not None:
        mangled(tmp_path, edit)
    code, out, err = run_main(capsys, "--dir", tmp_path)
    assert code != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("case", ["unequal halves", "no swap", "missing edge", "zero input",
                                  "femtoamp input"])
def test_bad_signal_fails(case, tmp_path, capsys):
    gains = alternating(16)
    if case == "unequal halves":
        columns = ripple(gains, durations=[45e-6, 55e-6] * 8)
        message = "half periods unequal"
    elif case == "no swap":
        time, swap, iin, iout = ripple(gains)
        columns = (time, np.zeros_like(swap), iin, iout)
        message = "never toggles"
    elif case == "missing edge":
        columns = ripple(alternating(17), durations=[HALF] * 8 + [2 * HALF] + [HALF] * 8)
        message = "half periods unequal"
    else:
        current = 0.0 if case == "zero input" else 0.5e-15
        time, swap, iin, iout = ripple(gains, current=current)
        columns = (time, swap, iin, iout + 100e-9)
        message = "mean input current"
    write_record(tmp_path / "gain.dat", columns)
    code, out, err = run_main(capsys, "--dir", tmp_path)
    assert code != 0
    assert out == ""
    assert message in err


def test_plot_is_small(tmp_path, monkeypatch):
    import plot_gain

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    write_record(tmp_path / "gain.dat", ripple(alternating(16), spacing="random"))
    assert plot_gain.main(["--dir", str(tmp_path)]) == 0
    image = tmp_path / "gain.png"
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert image.stat().st_size < 60_000


# Committed cases

@pytest.mark.parametrize("name, current", [("gain_ripple_pos.dat", CURRENT),
                                           ("gain_ripple_neg.dat", -CURRENT),
                                           ("gain_ripple_low_first.dat", CURRENT)],
                         ids=["positive", "negative", "low first"])
def test_committed_ripple(name, current, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_main(capsys, "--dir", CASES, name)
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == FIGURES
    figures = parse_figures(out)
    assert figures["gain"] == pytest.approx((RATIO + 1 / RATIO) / 2, rel=TIGHT)
    assert figures["error_pct"] == pytest.approx(0.1190476, abs=100 * TIGHT)
    assert figures["iin_avg"] == pytest.approx(current, rel=1e-6)
    assert figures["window_us"] == pytest.approx(800.0, abs=1e-4)

    result = swap_average.measure(swap_average.read_gain_data(str(CASES / name)))
    assert result.start == pytest.approx(SETTLE, abs=1e-11)


COMMITTED_FAILURES = {
    "gain_truncated.dat": "record truncated: 11 swap edges found, 17 needed",
    "gain_garbled.dat": "is not a number",
    "gain_missing_column.dat": "header names 3 columns",
    "gain_empty.dat": "is empty",
}


@pytest.mark.parametrize("name", COMMITTED_FAILURES)
def test_committed_failure(name, capsys):
    code, out, err = run_main(capsys, "--dir", CASES, name)
    assert code != 0
    assert out == ""
    assert COMMITTED_FAILURES[name] in err
