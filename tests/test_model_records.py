# Model long-record tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(CASES))

import crossing  # noqa: E402
import make_cases  # noqa: E402
import model_bench  # noqa: E402
import model_records  # noqa: E402
from model_bench import ModelError  # noqa: E402
from model_records import Cycle, Point  # noqa: E402
from swap_average import MeasurementError, window_mean  # noqa: E402

RIPPLE_ERROR_PCT = 100.0 * (0.5 * (1.05 + 1.0 / 1.05) - 1.0)
SMALL_CYCLE = Cycle(0.0, 2 * make_cases.MODEL_SWEEP, hold=make_cases.MODEL_HOLD,
                    peak_to_peak=2 * make_cases.MODEL_SWING,
                    rate=2 * make_cases.MODEL_SWING / make_cases.MODEL_SWEEP)
VREF = make_cases.MODEL_VREF
PARAMETERS = {name: 1.0 for name in model_records.PARAMETER_NAMES}
TIGHT_PP = 1e-4


def progress(message):
    print(f"test_model_records: {message}", file=sys.stderr, flush=True)


def point(current, error_pct):
    return Point(current, current, current * (1.0 + error_pct / 100.0), current, current, 0.0)


# Sweep arithmetic

def test_sweep_currents():
    currents = model_records.sweep_currents()
    progress(f"{len(currents)} currents: {currents}")
    assert currents[:4] == [10e-12, 21.5e-12, 46.4e-12, 100e-12]
    assert currents[-3:] == [100e-9, 215e-9, 350e-9]
    assert len(currents) == 15
    for decade in (1e-9, 10e-9, 100e-9):
        assert decade in currents
    assert np.all(np.diff(currents) > 0)


@pytest.mark.parametrize("current, expected", [(10e-12, 20000.0), (100e-12, 20000.0),
                                               (215e-12, 5000.0), (464e-12, 5000.0),
                                               (1e-9, 2000.0), (4.64e-9, 2000.0),
                                               (10e-9, 800.0), (350e-9, 800.0)])
def test_settle_by_current(current, expected):
    assert model_records.settle_us(current) == expected
    assert model_records.settle_us(-current) == expected


def test_sweep_runs_cover_both_signs():
    runs = model_records.sweep_runs([10e-12, 1e-9, 100e-9])
    currents = [float(run.settings["iin"]) for run in runs]
    assert currents == [10e-12, -10e-12, 1e-9, -1e-9, 100e-9, -100e-9]
    assert [run.stop_us for run in runs] == [21001.0, 21001.0, 3001.0, 3001.0, 1801.0, 1801.0]
    assert len({run.name for run in runs}) == len(runs)


def test_low_current_end_known_answer():
    # An output offset of 1.72 pA gives an error of 172 pA / I in percent, which passes 5 %
    # at 34.4 pA.
    currents = model_records.sweep_currents()
    for sign in (1, -1):
        points = [point(sign * current, sign * 172e-12 / current) for current in currents]
        end = model_records.low_current_end(points[::-1])
        assert end == pytest.approx(34.4e-12, rel=1e-9)


def test_low_current_end_takes_the_last_point_outside():
    errors = {10e-12: 9.0, 21.5e-12: 3.0, 46.4e-12: -6.0, 100e-12: 2.0, 215e-12: 1.0}
    end = model_records.low_current_end([point(current, error)
                                         for current, error in errors.items()])
    assert 46.4e-12 < end < 100e-12
    assert model_records.low_current_end([point(1e-9, 1.0), point(1e-8, 0.1)]) is None
    with pytest.raises(MeasurementError, match="highest current"):
        model_records.low_current_end([point(1e-9, 1.0), point(1e-8, 6.0)])


# Sweep records

def test_point_known_answer():
    result = model_records.measure_point(CASES / "model_gain_settled.dat", 100e-9)
    progress(f"gain error {result.error_pct:.7f} %, before {result.earlier_error_pct:.7f} %")
    assert result.error_pct == pytest.approx(RIPPLE_ERROR_PCT, abs=TIGHT_PP)
    assert result.earlier_error_pct == pytest.approx(RIPPLE_ERROR_PCT, abs=TIGHT_PP)


@pytest.mark.parametrize("case, current, message", [
    ("model_gain_unsettled.dat", 100e-9, "not settled, the gain error moves -0.1"),
    ("model_gain_settled.dat", -100e-9, "mean input current"),
    ("model_gain_garbled.dat", 100e-9, "not a number"),
    ("gain_ripple_pos.dat", 100e-9, "expected cell_i"),
    ("model_gain_absent.dat", 100e-9, "not found"),
])
def test_bad_points_fail(case, current, message):
    with pytest.raises(MeasurementError, match=message):
        model_records.measure_point(CASES / case, current)


def values_text(errors, rows=("function_typical", "gain_error_1na")):
    lines = ["row,where,value,unit,netlist"]
    for row in rows:
        for current, error in errors.items():
            lines.append(f"{row},tt iin={current:g} vout=0.8,{error},%,schematic")
    return "\r\n".join(lines) + "\r\n"


def transistor_table():
    return {sign * current: sign * error for current, error in
            ((1e-9, 0.1), (1e-8, 0.2), (1e-7, 0.3), (3.5e-7, 0.4)) for sign in (1, -1)}


def test_transistor_errors_read(tmp_path):
    errors = transistor_table()
    path = tmp_path / "values.csv"
    path.write_text(values_text(errors), newline="")
    found = model_records.transistor_errors(path)
    assert found == pytest.approx(errors)
    assert found[-3.5e-7] == pytest.approx(-0.4)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tt iin=-1e-08 vout=0.8,-0.2,", "tt iin=-1e-08 vout=0.8,-O.2,"),
     "not a number"),
    (lambda text: text.replace("iin=3.5e-07", "iin=3e-07"), "no gain error at tt iin=3.5e-07"),
    (lambda text: text.replace("gain_error_1na,tt iin=1e-07 vout=0.8,0.3,",
                               "gain_error_1na,tt iin=1e-07 vout=0.8,0.31,"), "two gain errors"),
    (lambda text: text.replace("row,where,value", "row,place,value"), "header lacks where"),
    (lambda text: "row,where,value,unit,netlist\r\n", "holds no rows"),
])
def test_bad_transistor_tables_fail(tmp_path, edit, message):
    path = tmp_path / "values.csv"
    path.write_text(edit(values_text(transistor_table())), newline="")
    with pytest.raises(MeasurementError, match=message):
        model_records.transistor_errors(path)


def test_parameters_read_and_checked(tmp_path):
    path = tmp_path / "model_parameters.txt"
    model_bench.write_parameters(path, PARAMETERS)
    assert model_records.read_parameters(path) == PARAMETERS
    text = path.read_text()
    for broken, message in [(text.replace("+ios=1\n", ""), "lacks ios"),
                            (text.replace("+a0=1", "+a0=l"), "a0 is 'l'"),
                            (text + "+a0=2\n", "a0 is given twice"),
                            (text + "a1 2\n", "is not \\+NAME=VALUE"),
                            (text + "+gain=1\n", "unknown parameters gain")]:
        path.write_text(broken)
        with pytest.raises(ModelError, match=message):
            model_records.read_parameters(path)
    with pytest.raises(ModelError, match="not found"):
        model_records.read_parameters(tmp_path / "absent.txt")


def test_sweep_table(tmp_path):
    path = tmp_path / "gain_sweep.csv"
    points = [point(current, 100e-12 / current) for current in (-1e-9, 1e-9, -1e-11, 1e-11)]
    model_records.write_sweep_table(path, "make sweep on commit 0000000", points,
                                    {1e-9: 2.5, -1e-9: -2.0}, ("parameters.txt", "values.csv"))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Written by make sweep on commit 0000000 from parameters.txt and "
                               "values.csv")
    assert lines[1] == "source,iin_a,error_pct,iin_avg_a,iout_avg_a,settle_us"
    assert [line.split(",")[:3] for line in lines[2:]] == [
        ["model", "1e-11", "10"], ["model", "1e-09", "0.1"], ["model", "-1e-11", "-10"],
        ["model", "-1e-09", "-0.1"], ["transistors", "1e-09", "2.5"],
        ["transistors", "-1e-09", "-2"]]


def test_crossing_table(tmp_path):
    path = tmp_path / "cv_crossing.csv"
    model = crossing.Crossing(0.0, 1.0, np.zeros(2), np.array([1e-9, -2e-9]), 1e-3, 1.2e-3,
                              1e-3, 1.06e-3)
    model_records.write_crossing_table(path, "make cv on commit 0000000", model,
                                       ROOT / "build" / "ramp.dat",
                                       {"error_na": 1.5, "stall_us": 150.0}, "values.csv")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Written by make cv on commit 0000000"
    assert lines[2] == "model,-2,200,60,build/ramp.dat"
    assert lines[3].startswith("transistors,1.5,150,,")


# Cycle arithmetic

@pytest.mark.parametrize("phase, expected", [(0.0, -0.35), (1.75, -0.175), (3.5, 0.0),
                                             (7.0, 0.35), (8.75, 0.175), (10.5, 0.0),
                                             (12.25, -0.175), (14.0, -0.35), (17.5, 0.0)])
def test_triangle_known_times(phase, expected):
    assert float(model_records.triangle(phase)) == pytest.approx(expected, abs=1e-12)


def corners(cycle):
    return np.array(cycle.points())


def test_cycle_holds_then_sweeps():
    cycle = Cycle(0.0, 14.0, hold=1e-3)
    times = np.array([0.0, 0.5e-3, 1e-3, 1e-3 + 3.5, 1e-3 + 7.0, 1e-3 + 14.0, 20.0])
    assert cycle.offset(times) == pytest.approx([-0.35, -0.35, -0.35, 0.0, 0.35, -0.35, -0.35],
                                                abs=1e-12)
    expected = [(0.0, -0.35), (1e-3, -0.35), (7.001, 0.35), (14.001, -0.35)]
    assert corners(cycle) == pytest.approx(np.array(expected), abs=1e-12)


def test_stretch_points():
    vertex = Cycle(7.0 - 10e-3, 20e-3, hold=1e-3)
    expected = [(0.0, 0.349), (1e-3, 0.349), (11e-3, 0.35), (21e-3, 0.349)]
    assert corners(vertex) == pytest.approx(np.array(expected), abs=1e-12)
    centre = Cycle(3.5 - 10e-3, 20e-3, hold=1e-3)
    expected = [(0.0, -1e-3), (1e-3, -1e-3), (21e-3, 1e-3)]
    assert corners(centre) == pytest.approx(np.array(expected), abs=1e-12)


@pytest.mark.parametrize("text, expected", [("5Meg", 5e6), ("20n", 20e-9), ("-20n", -20e-9),
                                            ("1m", 1e-3), ("5101u", 5.101e-3), ("2.5k", 2.5e3),
                                            ("1e-3", 1e-3), ("100mV", 0.1), ("3", 3.0)])
def test_spice_numbers(text, expected):
    assert model_records.spice_number(text) == pytest.approx(expected, rel=1e-12)


def test_spice_number_garbled():
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        model_records.spice_number("five")


def test_crossing_deck_stimulus():
    values, stop = model_records.crossing_stimulus()
    assert values == pytest.approx({"rramp": 5e6, "istart": 20e-9, "istop": -20e-9,
                                    "tramp": 1e-3, "tspan": 4e-3})
    assert stop == pytest.approx(5101e-6)
    assert np.array(model_records.crossing_points(values)) == pytest.approx(
        np.array([(0.0, -0.1), (1e-3, -0.1), (5e-3, 0.1)]))


def test_crossing_deck_missing_parameter(tmp_path):
    deck = tmp_path / "crossing.sp"
    deck.write_text(model_records.CROSSING_DECK.read_text().replace("tspan=4m", ""))
    with pytest.raises(MeasurementError, match="lacks tspan"):
        model_records.crossing_stimulus(deck)


# Voltammogram records

@pytest.mark.parametrize("case, worst_pct, worst_na, near_pa", [
    ("model_cv_worst_second.dat", -4.0, -8.0, 30.0),
    ("model_cv_worst_first.dat", -4.0, 12.0, 30.0),
])
def test_cv_known_answer(case, worst_pct, worst_na, near_pa):
    periods = model_records.cycle_periods(CASES / case, VREF, SMALL_CYCLE)
    figures = model_records.cv_figures(periods)
    progress(f"{case}: {figures.periods} periods, worst {figures.worst_pct:.6f} % at "
             f"{figures.worst_current * 1e9:.4f} nA, near {figures.near_error * 1e12:.4f} pA")
    assert figures.periods == 39
    assert figures.worst_pct == pytest.approx(worst_pct, abs=TIGHT_PP)
    assert figures.worst_current * 1e9 == pytest.approx(worst_na, abs=1e-3)
    assert figures.near_error * 1e12 == pytest.approx(near_pa, abs=1e-3)


def test_window_means_match_window_mean():
    _, time_s, swap, _, _, cell, out = model_records.read_ramp(CASES / "model_cv_worst_second.dat",
                                                               VREF)
    starts, ends = model_records.period_windows(time_s, swap)
    means = model_records.window_means(time_s, out, starts, ends)
    expected = [window_mean(time_s, out, start, end) for start, end in zip(starts, ends)]
    assert means == pytest.approx(expected, rel=1e-9, abs=1e-24)
    with pytest.raises(MeasurementError, match="outside the record"):
        model_records.window_means(time_s, out, starts, ends + 1.0)


@pytest.mark.parametrize("case, cycle, message", [
    ("model_cv_truncated.dat", SMALL_CYCLE, "record truncated"),
    ("model_cv_garbled.dat", SMALL_CYCLE, "not a number"),
    ("model_cv_missing_column.dat", SMALL_CYCLE, "header names 5 columns"),
    ("model_cv_worst_second.dat", Cycle(0.0, 4e-3, hold=0.25e-3, peak_to_peak=0.04, rate=40.0),
     "off the cycle"),
    ("model_gain_settled.dat", SMALL_CYCLE, "header names 4 columns"),
])
def test_bad_cv_records_fail(case, cycle, message):
    with pytest.raises(MeasurementError, match=message):
        model_records.cycle_periods(CASES / case, VREF, cycle)


@pytest.mark.parametrize("cell, message", [(0.5e-9, "never reaches"),
                                           (2e-9, "never falls below")])
def test_cv_needs_both_sides_of_the_band(cell, message):
    window = np.arange(4) * 100e-6
    periods = model_records.Periods(window, window + 100e-6, np.zeros(4), np.full(4, cell),
                                    np.full(4, 1.01 * cell))
    with pytest.raises(MeasurementError, match=message):
        model_records.cv_figures(periods)


def test_step_comparison():
    periods = model_records.cycle_periods(CASES / "model_cv_worst_second.dat", VREF, SMALL_CYCLE)
    shifted = model_records.Periods(periods.start, periods.end, periods.counter,
                                    periods.cell + 2e-12, periods.out + 3e-12)
    check = model_records.compare_steps(periods, shifted)
    assert check.error == pytest.approx(1e-12, rel=1e-6)
    assert check.out == pytest.approx(3e-12, rel=1e-6)
    assert check.cell == pytest.approx(2e-12, rel=1e-6)
    moved = model_records.Periods(periods.start + 1e-6, periods.end, periods.counter,
                                  periods.cell, periods.out)
    with pytest.raises(MeasurementError, match="same windows"):
        model_records.compare_steps(periods, moved)


def test_crossing_read_from_model_columns(tmp_path):
    # The committed crossing case, rewritten in the model's column order, must measure as
    # crossing.py measures the original, so no column is exchanged.
    original = crossing.read_crossing(str(CASES / "crossing_falling.dat"))
    counter = VREF - original.iprog * 5e6
    columns = (original.time, original.swap, counter, original.iprog, original.iin, original.iout)
    path = tmp_path / "ramp.dat"
    path.write_text(make_cases.table(columns, model_records.RAMP_HEADER))
    result = model_records.model_crossing(path, VREF)
    expected = crossing.measure(original)
    assert result.error_na == pytest.approx(expected.error_na, rel=1e-9)
    assert result.stall_us == pytest.approx(expected.stall_us, rel=1e-9)
    assert result.error_na == pytest.approx(make_cases.WORST * 1e9, abs=1e-4)


# Testbench with a counter waveform

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed for the model tests")
    folder = tmp_path_factory.mktemp("records")
    progress("compiling the model")
    return model_bench.compile_model(folder), folder


def test_testbench_follows_the_waveform(model_image):
    image, folder = model_image
    waveform = model_records.write_waveform(folder / "ramp.pwl", [(0.0, -0.01), (0.2e-3, 0.01)])
    run = model_records.Run("ramp", 300.0, {"counter": str(waveform), "rct": "1e6",
                                            "cdl_on_counter": None, "decimation": "10"})
    progress("running the model on a 0.3 ms ramp")
    record = model_records.run_model(image, folder, {"vdd": 1.8}, run)
    _, time_s, _, counter, program, cell, _ = model_records.read_ramp(record, 0.9)
    expected = np.interp(time_s, [0.0, 0.2e-3], [-0.01, 0.01])
    assert time_s[1] - time_s[0] == pytest.approx(100e-9)
    assert counter - 0.9 == pytest.approx(expected, abs=1e-9)
    assert program == pytest.approx(-expected / 1e6, abs=1e-15)

    # Check the charging current of Cdl on the counter, 1 nF at 100 V/s, while S_HOLD holds we
    held = (time_s > 20e-6) & (time_s < 90e-6)
    assert np.mean(cell[held] - program[held]) == pytest.approx(-100e-9, rel=0.005)


def test_testbench_refuses_a_garbled_waveform(model_image):
    image, folder = model_image
    waveform = folder / "garbled.pwl"
    waveform.write_text("0 -0.1\n1e-4 O.1\n")
    run = model_records.Run("garbled", 10.0, {"counter": str(waveform), "rct": "1e6"})
    with pytest.raises(ModelError, match="garbled failed"):
        model_records.run_model(image, folder, {}, run)
    assert "line 2 is not a time and a voltage" in (folder / "garbled.log").read_text()


def test_testbench_needs_rct_with_a_waveform(model_image):
    image, folder = model_image
    waveform = model_records.write_waveform(folder / "flat.pwl", [(0.0, 0.0)])
    done = subprocess.run(["vvp", "-n", str(image), f"+counter={waveform}", "+stop_us=10",
                           f"+record={folder / 'flat.dat'}"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "+rct=OHMS" in done.stdout + done.stderr
