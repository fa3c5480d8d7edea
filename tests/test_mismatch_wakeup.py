# Mismatched part's step and averaged wake-up tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mismatch_wakeup.py"
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_wakeup  # noqa: E402

HEADER = "time v(pd) v(xdut.xtop.swap) i(vsense_in) i(vsense_out)"
CURRENT = 100e-9
HALF = 50e-6
PERIOD = 2 * HALF
EDGE = 2e-9
REQUEST = 1.5e-6
SWAP_START = 201e-6
STOP = 502e-6
BAND = 0.01


def record_columns(current=CURRENT, low=0.0, high=0.0, request=REQUEST, connect=101e-6,
                   approach=10e-6, stop=STOP, bumps=(), vdd=1.8, step=0.5e-6):
    """Return (time, pd, swap, iin, iout) of a piecewise-linear wake-up of a mismatched part.

    The output ramps from zero at the connection to current * (1 + low) over the approach,
    and from the first swap edge, a rising one, it is current * (1 + high) while the swap
    phase is high and current * (1 + low) while it is low. Each bump (start, width, height)
    adds current * height over its width.
    """
    edges = np.arange(SWAP_START, stop, HALF)

    # Place corners
    swap_time = [0.0]
    swap_level = [0.0]
    level_time = [0.0, connect, connect + approach]
    level_value = [0.0, 0.0, 1.0 + low]
    for k, edge in enumerate(edges):
        before, after = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        swap_time += [edge - EDGE / 2, edge + EDGE / 2]
        swap_level += [before, after]
        level_time += [edge - EDGE / 2, edge + EDGE / 2]
        level_value += [1.0 + (low if after else high), 1.0 + (high if after else low)]
    swap_time.append(stop)
    swap_level.append(swap_level[-1])
    level_time.append(stop)
    level_value.append(level_value[-1])
    request_time = [0.0, request - EDGE / 2, request + EDGE / 2, stop]
    bump_times = [[start - EDGE / 2, start + EDGE / 2, start + width - EDGE / 2,
                   start + width + EDGE / 2] for start, width, height in bumps]

    # Sample on a 1 ps raster, so that no time repeats
    corners = np.concatenate([swap_time, level_time, request_time, *bump_times])
    time = np.unique(np.round(np.concatenate((np.arange(0.0, stop, step), corners)), 12))
    time = time[(time >= 0.0) & (time <= stop)]

    pd = np.interp(time, request_time, [vdd, vdd, 0.0, 0.0])
    swap = np.interp(time, swap_time, swap_level)
    level = np.interp(time, level_time, level_value)
    for times, (start, width, height) in zip(bump_times, bumps):
        level += np.interp(time, times, [0.0, height, height, 0.0])
    iin = np.full_like(time, current)
    return time, pd, swap, iin, current * level


def write_table(path, columns, header=HEADER):
    rows = np.column_stack(columns)
    lines = [header] + [" ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(capsys, folder, *argv):
    code = mismatch_wakeup.main(["--dir", str(folder), *[str(arg) for arg in argv]])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    lines = [line.split(" = ") for line in out.splitlines()]
    assert [name for name, value in lines] == ["step_pct", "averaged_settle_us"]
    return [float(value) for name, value in lines]


def step_pct(low, high):
    """Step between the half periods, less what the 2 ns ramps at both ends take off."""
    return (high - low) * 100 * (1 - EDGE / (2 * HALF))


def step_settle_us(low, high):
    """Settle time while the first high half period moves the average to its final value."""
    final = 1.0 + (low + high) / 2
    entry = SWAP_START + HALF - BAND * PERIOD * abs(final) / abs(high - low)
    return (entry - REQUEST) * 1e6


# Known answers

@pytest.mark.parametrize("low, high", [(-0.03, 0.03), (0.05, -0.047)],
                         ids=["step up", "step down"])
@pytest.mark.parametrize("current", [CURRENT, -CURRENT], ids=["source", "sink"])
def test_known_step_and_settle(low, high, current, tmp_path, capsys):
    write_table(tmp_path / mismatch_wakeup.FILE, record_columns(current, low, high))
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    step, settle = figures(out)
    assert step == pytest.approx(step_pct(low, high), abs=1e-6)
    assert settle == pytest.approx(step_settle_us(low, high), abs=0.01)
    assert "window 301 to 501 us, period 100 us" in err


@pytest.mark.parametrize("current", [CURRENT, -CURRENT], ids=["source", "sink"])
def test_small_step_settles_with_approach(current, tmp_path, capsys):
    # Take the approach's band entry, before the swap starts, while the average window
    # still begins ahead of the connection
    low, high, connect, approach = 0.004, -0.004, 61e-6, 2e-6
    write_table(tmp_path / mismatch_wakeup.FILE,
                record_columns(current, low, high, connect=connect, approach=approach))
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    entry = connect + approach / 2 + (1 - BAND) * PERIOD / (1 + low)
    assert entry < connect + PERIOD
    expected = [step_pct(low, high), (entry - REQUEST) * 1e6]
    assert figures(out) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("stop", [STOP, STOP + HALF],
                         ids=["window starts high", "window starts low"])
def test_step_sign_follows_swap_phase(stop, tmp_path, capsys):
    low, high = 0.05, -0.047
    write_table(tmp_path / mismatch_wakeup.FILE, record_columns(low=low, high=high, stop=stop))
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    expected = [step_pct(low, high), step_settle_us(low, high)]
    assert figures(out) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("heights", [(3.0, 5.0), (5.0, 3.0)], ids=["larger last", "larger first"])
def test_last_excursion_counts(heights, tmp_path, capsys):
    # Settle early, then leave the band twice, each bump for one period after it
    first, last, width = 115e-6, 240e-6, 1e-6
    bumps = [(first, width, heights[0]), (last, width, heights[1])]
    write_table(tmp_path / mismatch_wakeup.FILE,
                record_columns(connect=11e-6, approach=2e-6, stop=STOP + PERIOD, bumps=bumps))
    code, out, err = run_main(capsys, tmp_path)
    assert code == 0, err
    entry = last + width + PERIOD - BAND * PERIOD / heights[1]
    assert figures(out) == pytest.approx([0.0, (entry - REQUEST) * 1e6], abs=1e-4)


def test_moving_average_trails_by_one_period():
    time = np.linspace(0.0, 4.0, 401)
    ends, means = mismatch_wakeup.moving_average(time, 2.0 * time, 2.0)
    assert ends[0] == pytest.approx(2.0)
    assert ends[-1] == pytest.approx(4.0)
    assert np.interp([2.5, 3.0], ends, means) == pytest.approx([3.0, 4.0], abs=1e-12)


# Failures

def test_never_settled_fails(tmp_path, capsys):
    write_table(tmp_path / mismatch_wakeup.FILE,
                record_columns(low=-0.03, high=0.03, bumps=[(420e-6, 1e-6, 5.0)]))
    code, out, err = run_main(capsys, tmp_path)
    assert code != 0
    assert out == ""
    assert "not settled" in err
    assert "not before the final window from 301 to 501 us" in err


def table_lines(tmp_path):
    path = write_table(tmp_path / "whole.dat", record_columns(low=-0.03, high=0.03))
    return path.read_text().splitlines(keepends=True)


def garbled(lines):
    fields = lines[500].split()
    fields[4] = "1.0e-07x"
    return lines[:500] + [" ".join(fields) + "\n"] + lines[501:]


def truncated(lines):
    return lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 380e-6]


FILE_FAILURES = {
    "missing": (None, "not found"),
    "empty": (lambda lines: [], "is empty"),
    "header only": (lambda lines: lines[:1], "holds 0 data rows"),
    "truncated": (truncated, "record truncated: 4 swap edges found, 5 needed"),
    "cut mid-line": (lambda lines: lines[:-3] + [lines[-3][:40]], "values, expected 5"),
    "garbled": (garbled, "is not a number"),
    "missing column": (lambda lines: [" ".join(line.split()[:4]) + "\n" for line in lines],
                       "header names 4 columns"),
    "columns swapped": (lambda lines: [lines[0].replace("v(pd) v(xdut.xtop.swap)",
                                                        "v(xdut.xtop.swap) v(pd)")] + lines[1:],
                        "header column 2 is v(xdut.xtop.swap)"),
}


@pytest.mark.parametrize("case", FILE_FAILURES)
def test_bad_file_fails(case, tmp_path, capsys):
    change, message = FILE_FAILURES[case]
    if change is not None:
        (tmp_path / mismatch_wakeup.FILE).write_text("".join(change(table_lines(tmp_path))))
    code, out, err = run_main(capsys, tmp_path)
    assert code != 0
    assert out == ""
    assert message in err


# Command line

def test_command_line_signoff_dir(tmp_path):
    write_table(tmp_path / mismatch_wakeup.FILE, record_columns(low=-0.03, high=0.03))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx([step_pct(-0.03, 0.03),
                                                  step_settle_us(-0.03, 0.03)], abs=1e-4)
    assert "reading" in done.stderr
