# Datasheet curve plot tests

import math
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import plot_curves  # noqa: E402
import wakeup  # noqa: E402

# Known answers of the committed cases
FALLING_WORST_DB = 60.0 - 10.0 * math.log10(1.0 + (100e3 / 20e3) ** 2)
RISING_WORST_DB = 50.0 + 10.0 * math.log10(1.0 + (1.0 / 1e3) ** 2)
NOISE_TOP_PA = math.hypot(0.1, 1.0)
APPROACH_US = wakeup.TAU * math.log((1 + wakeup.MISMATCH) / (0.01 + wakeup.MISMATCH)) * 1e6
POSITIVE_US = (wakeup.CONNECT - 50.5e-6) * 1e6 + APPROACH_US
NEGATIVE_US = (wakeup.CONNECT - 99.5e-6) * 1e6 + APPROACH_US


def make_runs(tmp_path, runs):
    """Copy committed cases into run folders under the benches' table names."""
    for folder, tables in runs.items():
        (tmp_path / folder).mkdir()
        for table, case in tables.items():
            shutil.copyfile(CASES / case, tmp_path / folder / table)
    return [str(tmp_path / folder) for folder in runs]


def run_main(capsys, *argv):
    code = plot_curves.main([str(arg) for arg in argv])
    _, err = capsys.readouterr()
    print(err)
    return code, err


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def curves(figure):
    axes = figure.axes[0]
    return [(line.get_label(), line.get_xdata(), line.get_ydata()) for line in axes.get_lines()
            if not line.get_label().startswith("_")]


# Run folder names

@pytest.mark.parametrize("name, corner, current", [
    ("tt_iin_1e-07", "tt", 1e-7),
    ("tt_iin_-1e-07", "tt", -1e-7),
    ("ff_hot_high_rc_iin_1e-08", "ff_hot_high_rc", 1e-8),
])
def test_run_names(name, corner, current, tmp_path):
    (tmp_path / name).mkdir()
    run = plot_curves.parse_run(str(tmp_path / name))
    assert (run.corner, run.iin) == (corner, current)


@pytest.mark.parametrize("current, label", [
    (1e-7, "+100 nA"), (-1e-7, "-100 nA"), (1e-8, "+10 nA"), (-1e-11, "-10 pA")])
def test_current_labels(current, label):
    assert plot_curves.current_label(current) == label


@pytest.mark.parametrize("names, message", [
    (["tt_iin_1e-07_vdd_1.98"], "not CORNER_iin_CURRENT"),
    (["tt_iin_1e-07", "ss_cold_iin_-1e-07"], "more than one corner"),
    (["tt_iin_1e-07", "tt_iin_1.0e-07"], "given twice"),
])
def test_rejected_run_names(names, message, tmp_path):
    for name in names:
        (tmp_path / name).mkdir()
    with pytest.raises(plot_curves.MeasurementError, match=message):
        plot_curves.parse_runs([str(tmp_path / name) for name in names])


def test_missing_run_folder(tmp_path, capsys):
    code, err = run_main(capsys, "psrr", "--output", tmp_path / "psrr.png",
                         tmp_path / "tt_iin_1e-07")
    assert code == 1
    assert "not found" in err
    assert not (tmp_path / "psrr.png").exists()


# Supply rejection

@pytest.mark.parametrize("order", ["falling first", "rising first"])
def test_psrr_known(order, tmp_path, capsys):
    cases = {"tt_iin_1e-07": {"psrr.dat": "psrr_falling.dat"},
             "tt_iin_-1e-07": {"psrr.dat": "psrr_rising.dat"}}
    if order == "rising first":
        cases = dict(reversed(list(cases.items())))
    folders = make_runs(tmp_path, cases)
    figure = plot_curves.psrr_figure(plot_curves.parse_runs(folders))
    lines = {label.split(",")[0]: (label, x, y) for label, x, y in curves(figure)}
    plot_curves.plt.close(figure)

    # Check each curve's worst and its place
    assert set(lines) == {"+100 nA", "-100 nA"}
    label, frequency, rejection = lines["+100 nA"]
    assert label.endswith(f"worst {FALLING_WORST_DB:.1f} dB at 100 kHz")
    assert rejection.min() == pytest.approx(FALLING_WORST_DB, abs=1e-6)
    label, frequency, rejection = lines["-100 nA"]
    assert label.endswith("worst 50.0 dB at 1 Hz")
    assert rejection.min() == pytest.approx(RISING_WORST_DB, abs=1e-6)
    assert (frequency[0], frequency[-1]) == (1.0, 100e3)

    code, err = run_main(capsys, "psrr", "--output", tmp_path / "psrr.png", *folders)
    assert code == 0, err
    assert png_size(tmp_path / "psrr.png") == (640, 400)


@pytest.mark.parametrize("values", [[52.0, 55.0, 61.0], [61.0, 55.0, 52.0]])
def test_worst_rejection_either_end(values):
    frequency = np.array([1.0, 10.0, 100.0])
    where, worst = plot_curves.worst_rejection(frequency, np.array(values))
    assert worst == 52.0
    assert where == frequency[values.index(52.0)]


# Noise density

def test_noise_known(tmp_path, capsys):
    folders = make_runs(tmp_path, {"tt_iin_1e-08": {"noise_0.dat": "noise_swap_low.dat",
                                                    "noise_1.dat": "noise_swap_high.dat"}})
    figure = plot_curves.noise_figure(plot_curves.parse_runs(folders))
    lines = {label: (x, y) for label, x, y in curves(figure)}
    assert figure.axes[0].get_ylabel() == "noise density (pA/√Hz)"
    plot_curves.plt.close(figure)

    # Check the scale in pA per root hertz, and which phase is which
    assert set(lines) == {"swap low", "swap high"}
    frequency, density = lines["swap low"]
    assert (frequency[0], frequency[-1]) == (1.0, 1e3)
    assert density[0] == pytest.approx(0.1, rel=1e-4)
    assert density[-1] == pytest.approx(NOISE_TOP_PA, rel=1e-6)
    assert lines["swap high"][1][-1] == pytest.approx(1.2 * NOISE_TOP_PA, rel=1e-6)

    code, err = run_main(capsys, "noise", "--output", tmp_path / "noise.png", *folders)
    assert code == 0, err
    assert png_size(tmp_path / "noise.png") == (640, 400)


# Wake-up

def test_wakeup_known(tmp_path, capsys):
    folders = make_runs(tmp_path, {
        "tt_iin_1e-07": {"wakeup_50.5u_0.dat": "wakeup_settle_pos.dat"},
        "tt_iin_-1e-07": {"wakeup_50.5u_0.dat": "wakeup_settle_neg.dat"}})
    figure = plot_curves.wakeup_figure(plot_curves.parse_runs(folders))
    lines = {label.split(",")[0]: (label, x, y) for label, x, y in curves(figure)}
    plot_curves.plt.close(figure)

    # Check time from each request, the sign of each output and the settle marks
    label, time_us, current_na = lines["+100 nA"]
    assert label.endswith(f"within 1 % after {POSITIVE_US:.1f} us")
    assert time_us[0] == pytest.approx(-50.5, abs=1e-3)
    assert current_na[-1] == pytest.approx(100.0, rel=0.01)
    label, time_us, current_na = lines["-100 nA"]
    assert label.endswith(f"within 1 % after {NEGATIVE_US:.1f} us")
    assert time_us[0] == pytest.approx(-99.5, abs=1e-3)
    assert current_na[-1] == pytest.approx(-100.0, rel=0.01)

    code, err = run_main(capsys, "wakeup", "--output", tmp_path / "wakeup.png", *folders)
    assert code == 0, err
    assert png_size(tmp_path / "wakeup.png") == (640, 400)


# Missing and garbled tables

@pytest.mark.parametrize("kind, folder, tables, message", [
    ("psrr", "tt_iin_1e-07", {}, "psrr.dat not found"),
    ("psrr", "tt_iin_1e-07", {"psrr.dat": "psrr_garbled.dat"}, "not a number"),
    ("psrr", "tt_iin_1e-07", {"psrr.dat": "psrr_missing_column.dat"}, "header names 1 columns"),
    ("noise", "tt_iin_1e-08", {"noise_0.dat": "noise_swap_low.dat"}, "noise_1.dat not found"),
    ("noise", "tt_iin_1e-08", {"noise_0.dat": "noise_garbled.dat",
                               "noise_1.dat": "noise_swap_high.dat"}, "not a number"),
    ("noise", "tt_iin_1e-08", {"noise_0.dat": "noise_missing_column.dat",
                               "noise_1.dat": "noise_swap_high.dat"}, "header names 1 columns"),
    ("noise", "tt_iin_1e-08", {"noise_0.dat": "psrr_falling.dat",
                               "noise_1.dat": "noise_swap_high.dat"}, "expected inoise_spectrum"),
    ("wakeup", "tt_iin_1e-07", {}, "wakeup_50.5u_0.dat not found"),
    ("wakeup", "tt_iin_1e-07", {"wakeup_50.5u_0.dat": "wakeup_garbled.dat"}, "not a number"),
    ("wakeup", "tt_iin_1e-07", {"wakeup_50.5u_0.dat": "wakeup_empty.dat"}, "empty"),
    ("wakeup", "tt_iin_1e-07", {"wakeup_50.5u_0.dat": "wakeup_never_settled.dat"}, "not settled"),
], ids=["psrr missing", "psrr garbled", "psrr column", "noise missing", "noise garbled",
        "noise column", "noise wrong table", "wakeup missing", "wakeup garbled", "wakeup empty",
        "wakeup unsettled"])
def test_bad_tables_fail(kind, folder, tables, message, tmp_path, capsys):
    folders = make_runs(tmp_path, {folder: tables})
    output = tmp_path / f"{kind}.png"
    code, err = run_main(capsys, kind, "--output", output, *folders)
    assert code == 1
    assert message in err
    assert not output.exists()


@pytest.mark.parametrize("kind, table, case, row, column, message", [
    ("psrr", "psrr.dat", "psrr_falling.dat", 1, 0, "not positive"),
    ("noise", "noise_1.dat", "noise_swap_high.dat", 5, 1, "noise density is 0 at"),
], ids=["zero frequency", "zero density"])
def test_zero_values_fail(kind, table, case, row, column, message, tmp_path, capsys):
    folder = tmp_path / "tt_iin_1e-08"
    folder.mkdir()
    shutil.copyfile(CASES / "noise_swap_low.dat", folder / "noise_0.dat")

    # Zero one value of a known table
    lines = (CASES / case).read_text().splitlines()
    fields = lines[row].split()
    fields[column] = "0.00000000e+00"
    lines[row] = " " + "  ".join(fields)
    (folder / table).write_text("\n".join(lines) + "\n")

    code, err = run_main(capsys, kind, "--output", tmp_path / "out.png", folder)
    assert code == 1
    assert message in err
