#!/usr/bin/env python3
# Test input files

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import ripple  # noqa: E402
import wakeup  # noqa: E402

# Print 9 digits as ngspice wrdata does
DIGITS = 8
GAIN_STEP = 2e-6
GAIN_CUT = ripple.SETTLE + 10.5 * ripple.HALF
WAKEUP_CUT = 430e-6
GARBLED_ROW = 300

# Offset and crossing records
SWAP_START = 200e-6
LOBE = 0.1e-6
LOBE_DELAY = 0.1e-6
RASTER = 1e-12

OFFSET_HEADER = "time v(swap) i(vsense_in) i(vsense_out)"
OFFSET = 37.5e-12
OFFSET_INPUT = 4e-12
OFFSET_RIPPLE = 40e-12
OFFSET_TAIL = 500e-12
OFFSET_TAIL_END = 1.8e-3
OFFSET_STOP = 3001e-6
OFFSET_CUT = 2925e-6

CROSSING_HEADER = "time v(swap) i(vsense_in) i(vsense_out) i(vprogram)"
CROSSING_START = 20e-9
CROSSING_RAMP = 1e-3
CROSSING_SPAN = 4e-3
CROSSING_STOP = 5101e-6
CROSSING_CUT = 4.5e-3
BAND = 0.3e-9
STALL = 200e-6
CATCH_UP = 100e-6
WORST = 1.5e-9
RUNNER_UP = -1.2e-9
BUMPS = ((3.1e-3, WORST), (4.0e-3, RUNNER_UP))
ERROR_RIPPLE = 0.2e-9
EARLY_ERROR = 5e-9
EARLY_END = 500e-6
DECOY = 0.4e-9

PSRR_HEADER = "frequency rejection"
PSRR_LEVEL_DB = 60.0
PSRR_CORNER_HZ = 20e3
PSRR_FLOOR_DB = 50.0
PSRR_RISE_HZ = 1e3
NOISE_HEADER = "frequency inoise_spectrum"
NOISE_WHITE = 0.1e-12
NOISE_SLOPE = 1e-15
NOISE_HIGH_RATIO = 1.2

# Values tables of the electrode range runs
VALUE_HEADER = ("row", "where", "value", "unit", "netlist")
WAKEUP_ROWS = ("wakeup_time", "wakeup_time_high_rc_high_supply")
WAKEUP_SETTLED = (("tt cdl=1e-09 iin=1e-07 rs=100.0 vdd=1.8", (120.5, 71.5)),
                  ("tt cdl=1e-09 iin=1e-07 rs=1000.0 vdd=1.8", (150.25, 201.25)),
                  ("tt cdl=1e-09 iin=1e-07 rs=10000.0 vdd=1.8", (150.25, 201.25)))
LOOP_WHERE = "tt cdl=1e-09 iin=1e-07"
LOOP_MARGINS = (("loop_margin", (61.5, 63.25, 44.5, 104.5)),
                ("mirror_loop_margin", (65.0, 80.0)))


def progress(message):
    print(f"make_cases: {message}", file=sys.stderr, flush=True)


def table(columns, header):
    return ripple.table_text(columns, header, DIGITS)


def cut(columns, header, end):
    kept = columns[0] < end
    return table([column[kept] for column in columns], header)


def drop_column(columns, header, index):
    names = header.split()
    return table(columns[:index] + columns[index + 1:], " ".join(names[:index] + names[index + 1:]))


def garble(text, row):
    """Turn the last value of a data row into a non-number."""
    lines = text.splitlines()
    head, last = lines[row].rsplit(" ", 1)
    lines[row] = f"{head} {last.replace('e', 'x')}"
    return "\n".join(lines) + "\n"


def swap_corners(edges, stop, vdd):
    """Return the corners of a swap phase that starts low and toggles at each edge."""
    times = [0.0]
    levels = [0.0]
    for k, edge in enumerate(edges):
        before, after = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        times += [edge - ripple.EDGE / 2, edge + ripple.EDGE / 2]
        levels += [before, after]
    return np.array(times + [stop]), np.array(levels + [levels[-1]])


def glitch_corners(edges, stop):
    """Return the corners of a glitch of two opposite triangles after each edge, zero net."""
    times = [0.0]
    shape = [0.0]
    for edge in edges:
        for number, bump in enumerate((0.0, 1.0, 0.0, -1.0, 0.0)):
            times.append(edge + LOBE_DELAY + number * LOBE)
            shape.append(bump)
    return np.array(times + [stop]), np.array(shape + [0.0])


def sample_times(stop, step, *corners):
    # Merge on a 1 ps raster, because corners 2 ns apart would repeat in a table of 9 digits
    times = np.concatenate([np.arange(0.0, stop, step), [stop], *corners])
    times = times[(times >= 0.0) & (times <= stop)]
    return np.unique(np.round(times / RASTER) * RASTER)


def offset_record(offset=OFFSET, input_level=OFFSET_INPUT, vdd=1.8, stop=OFFSET_STOP,
                  step=5e-6):
    """Return (time, swap, iin, iout) of a zero-current record with a known output mean.

    Over the last eight whole swap periods the output averages offset and the electrode
    current input_level. The output carries a swap ripple of +-OFFSET_RIPPLE and a glitch
    of zero net charge at each edge, and both currents a tail that ends at 1.8 ms.
    """
    edges = np.arange(SWAP_START, stop, ripple.HALF)
    swap_time, swap_level = swap_corners(edges, stop, vdd)
    glitch_time, glitch_shape = glitch_corners(edges, stop)
    tail_time = np.array([0.0, OFFSET_TAIL_END, stop])
    time = sample_times(stop, step, swap_time, glitch_time, tail_time)

    swap = np.interp(time, swap_time, swap_level)
    phase = 2.0 * swap / vdd - 1.0
    tail = np.interp(time, tail_time, [1.0, 0.0, 0.0])
    glitch = np.interp(time, glitch_time, glitch_shape)
    iin = input_level + 0.6 * OFFSET_TAIL * tail + 0.1e-9 * glitch
    iout = offset + OFFSET_RIPPLE * phase + OFFSET_TAIL * tail + 20e-9 * glitch
    return time, swap, iin, iout


def half_period_levels(edges, bumps, early=EARLY_ERROR):
    """Return an error level for each half period, from the edge that starts it.

    Each bump holds its value for the two half periods from its time, so exactly one whole
    period averages the full value. Half periods before EARLY_END carry early.
    """
    levels = np.where(edges < EARLY_END, early, 0.0)
    for start, value in bumps:
        held = (edges > start - ripple.HALF / 4) & (edges < start + 1.75 * ripple.HALF)
        levels[held] += value
    return levels


def crossing_record(start=CROSSING_START, bumps=BUMPS, stall=STALL, vdd=1.8,
                    stop=CROSSING_STOP, step=20e-6, decoy=DECOY):
    """Return (time, swap, iin, iout, iprog) of a cell current ramped through zero.

    The programmed current ramps from start to -start over CROSSING_SPAN. The electrode
    current follows it, but crosses the band of +-BAND in stall instead of its ideal 60 us,
    and then catches up in CATCH_UP. The output is the programmed current plus the bumps
    and a swap ripple of +-ERROR_RIPPLE. Both currents carry a glitch of zero net charge
    after each edge, which on the electrode current dips into the band at the edge before
    the stall.
    """
    edges = np.arange(SWAP_START, stop, ripple.HALF)
    swap_time, swap_level = swap_corners(edges, stop, vdd)
    glitch_time, glitch_shape = glitch_corners(edges, stop)

    # Place the ramp and the stall
    ramp_end = CROSSING_RAMP + CROSSING_SPAN
    sign = np.sign(start)
    enter = CROSSING_RAMP + CROSSING_SPAN * (start - sign * BAND) / (2.0 * start)
    leave = enter + stall
    caught = leave + CATCH_UP
    program_time = np.array([0.0, CROSSING_RAMP, ramp_end, stop])
    program_level = np.array([start, start, -start, -start])
    electrode_time = np.array([0.0, CROSSING_RAMP, enter, leave, caught, ramp_end, stop])
    electrode_level = np.array([start, start, sign * BAND, -sign * BAND,
                                np.interp(caught, program_time, program_level), -start, -start])

    # Step the error at the edges
    levels = half_period_levels(edges, bumps)
    error_time = [0.0]
    error_level = [0.0]
    previous = 0.0
    for edge, level in zip(edges, levels):
        error_time += [edge - ripple.EDGE / 2, edge + ripple.EDGE / 2]
        error_level += [previous, level]
        previous = level
    error_time = np.array(error_time + [stop])
    error_level = np.array(error_level + [previous])

    time = sample_times(stop, step, swap_time, glitch_time, program_time, electrode_time)
    swap = np.interp(time, swap_time, swap_level)
    phase = 2.0 * swap / vdd - 1.0
    glitch = np.interp(time, glitch_time, glitch_shape)
    iprog = np.interp(time, program_time, program_level)
    iin = np.interp(time, electrode_time, electrode_level) + decoy * glitch
    iout = (iprog + np.interp(time, error_time, error_level) + ERROR_RIPPLE * phase
            + 15e-9 * glitch)
    return time, swap, iin, iout, iprog


def decades(start, stop, points):
    """Return a logarithmic sweep of points per decade, as ngspice's dec sweep steps it."""
    count = int(round(points * np.log10(stop / start)))
    return start * 10.0 ** (np.arange(count + 1) / points)


def psrr_record(falling=True):
    """Return (frequency, rejection) from 1 Hz to 100 kHz, worst at the top or at 1 Hz."""
    frequency = decades(1.0, 100e3, 10)
    if falling:
        rejection = PSRR_LEVEL_DB - 10.0 * np.log10(1.0 + (frequency / PSRR_CORNER_HZ) ** 2)
    else:
        rejection = PSRR_FLOOR_DB + 10.0 * np.log10(1.0 + (frequency / PSRR_RISE_HZ) ** 2)
    return frequency, rejection


def noise_record(scale=1.0):
    """Return (frequency, density) from 1 Hz to 1 kHz, a white floor and a rise with f."""
    frequency = decades(1.0, 1e3, 20)
    density = scale * np.hypot(NOISE_WHITE, NOISE_SLOPE * frequency)
    return frequency, density


def curve_cases():
    falling = psrr_record()
    low = noise_record()
    return {
        "psrr_falling.dat": table(falling, PSRR_HEADER),
        "psrr_rising.dat": table(psrr_record(falling=False), PSRR_HEADER),
        "psrr_garbled.dat": garble(table(falling, PSRR_HEADER), 20),
        "psrr_missing_column.dat": drop_column(falling, PSRR_HEADER, 1),
        "noise_swap_low.dat": table(low, NOISE_HEADER),
        "noise_swap_high.dat": table(noise_record(NOISE_HIGH_RATIO), NOISE_HEADER),
        "noise_garbled.dat": garble(table(low, NOISE_HEADER), 30),
        "noise_missing_column.dat": drop_column(low, NOISE_HEADER, 1),
    }


def gain_cases():
    header = ripple.HEADER
    positive = ripple.ripple(ripple.alternating(16), step=GAIN_STEP)
    negative = ripple.ripple(ripple.alternating(16), current=-ripple.CURRENT, step=GAIN_STEP)
    low_first = ripple.ripple(ripple.alternating(16, high_first=False), step=GAIN_STEP)
    return {
        "gain_ripple_pos.dat": table(positive, header),
        "gain_ripple_neg.dat": table(negative, header),
        "gain_ripple_low_first.dat": table(low_first, header),
        "gain_truncated.dat": cut(positive, header, GAIN_CUT),
        "gain_garbled.dat": garble(table(positive, header), GARBLED_ROW),
        "gain_missing_column.dat": drop_column(positive, header, 2),
        "gain_empty.dat": "",
    }


def wakeup_cases():
    header = wakeup.HEADER
    positive = wakeup.wakeup()
    negative = wakeup.wakeup(current=-wakeup.CURRENT, request=99.5e-6)
    return {
        "wakeup_settle_pos.dat": table(positive, header),
        "wakeup_settle_neg.dat": table(negative, header),
        "wakeup_late_glitch.dat": table(wakeup.wakeup(late_edge=300e-6), header),
        "wakeup_never_settled.dat": table(wakeup.wakeup(tau=80e-6), header),
        "wakeup_truncated.dat": cut(positive, header, WAKEUP_CUT),
        "wakeup_garbled.dat": garble(table(positive, header), GARBLED_ROW),
        "wakeup_missing_column.dat": drop_column(positive, header, 2),
        "wakeup_empty.dat": "",
    }


def offset_cases():
    header = OFFSET_HEADER
    positive = offset_record()
    return {
        "offset_pos.dat": table(positive, header),
        "offset_neg.dat": table(offset_record(offset=-OFFSET, input_level=-OFFSET_INPUT), header),
        "offset_truncated.dat": cut(positive, header, OFFSET_CUT),
        "offset_garbled.dat": garble(table(positive, header), GARBLED_ROW),
        "offset_missing_column.dat": drop_column(positive, header, 2),
        "offset_empty.dat": "",
    }


def crossing_cases():
    header = CROSSING_HEADER
    falling = crossing_record()
    rising = crossing_record(start=-CROSSING_START,
                             bumps=[(time, -value) for time, value in BUMPS])
    return {
        "crossing_falling.dat": table(falling, header),
        "crossing_rising.dat": table(rising, header),
        "crossing_truncated.dat": cut(falling, header, CROSSING_CUT),
        "crossing_garbled.dat": garble(table(falling, header), GARBLED_ROW),
        "crossing_missing_column.dat": drop_column(falling, header, 4),
        "crossing_empty.dat": "",
    }


def values_table(rows, columns=VALUE_HEADER):
    """Return a values table as signoff writes it, with CRLF line ends."""
    keep = [VALUE_HEADER.index(name) for name in columns]
    lines = [",".join(columns)]
    lines += [",".join(str(row[index]) for index in keep) for row in rows]
    return "".join(line + "\r\n" for line in lines)


def electrode_cases():
    wakeup = [(row, where, value, "us", "schematic") for row in WAKEUP_ROWS
              for where, values in WAKEUP_SETTLED for value in values]
    loop = [(row, LOOP_WHERE, value, "deg", "schematic") for row, values in LOOP_MARGINS
            for value in values]
    garbled = [fields if fields[2] != 201.25 else (*fields[:2], "2O1.25", *fields[3:])
               for fields in wakeup]
    return {
        "electrode_wakeup_values.csv": values_table(wakeup),
        "electrode_unmeasured_values.csv": values_table([]),
        "electrode_loop_values.csv": values_table(loop),
        "electrode_values_garbled.csv": values_table(garbled),
        "electrode_values_missing_column.csv": values_table(
            wakeup, ("row", "value", "unit", "netlist")),
    }


# Model records of scripts/model_records.py
MODEL_GAIN_HEADER = "time swap cell_i out_i"
MODEL_GAIN_STEP = 5e-6
MODEL_DRIFT = 1.001
MODEL_RAMP_HEADER = "time swap counter_v program_i cell_i out_i"
MODEL_VREF = 0.9
MODEL_RCT = 1e6
MODEL_HOLD = 0.25e-3
MODEL_SWING = 20e-3
MODEL_SWEEP = 2e-3
MODEL_STOP = 4.35e-3
MODEL_CUT = 3e-3
MODEL_STEP = 20e-6
MODEL_BUMPS = ((0.6e-3, 0.03), (2.8e-3, -0.04))
MODEL_NEAR = ((1.2e-3, 30e-12), (3.2e-3, -20e-12))


def period_levels(starts, stop, levels):
    """Return the corners of a level held over each whole period from its start, else zero."""
    times = [0.0]
    values = [0.0]
    for start, level in levels:
        for edge, value in ((start, level), (start + 2 * ripple.HALF, 0.0)):
            times += [edge - ripple.EDGE / 2, edge + ripple.EDGE / 2]
            values += [values[-1], value]
    return np.array(times + [stop]), np.array(values + [0.0])


def model_ramp_record(bumps=MODEL_BUMPS, near=MODEL_NEAR, vdd=1.8, stop=MODEL_STOP):
    """Return the columns of a small voltammogram after a hold at the lower vertex.

    The cell current follows the counter's offset over Rct, and the output is off by a gain
    error over each period of bumps and by a current over each period of near, whose periods
    hold the two zero crossings.
    """
    edges = np.arange(SWAP_START, stop, ripple.HALF)
    swap_time, swap_level = swap_corners(edges, stop, vdd)
    counter_time = np.array([0.0, MODEL_HOLD, MODEL_HOLD + MODEL_SWEEP,
                             MODEL_HOLD + 2 * MODEL_SWEEP, stop])
    counter_level = np.array([-1, -1, 1, -1, -1]) * MODEL_SWING
    gain_time, gain_level = period_levels(edges, stop, bumps)
    near_time, near_level = period_levels(edges, stop, near)

    time = sample_times(stop, MODEL_STEP, swap_time, counter_time, gain_time, near_time)
    offset = np.interp(time, counter_time, counter_level)
    cell = -offset / MODEL_RCT
    out = cell * (1.0 + np.interp(time, gain_time, gain_level)) + np.interp(time, near_time,
                                                                             near_level)
    return (time, np.interp(time, swap_time, swap_level), MODEL_VREF + offset, cell, cell, out)


def model_record_cases():
    gains = ripple.alternating(32)
    settled = ripple.ripple(gains, step=MODEL_GAIN_STEP)
    drifting = ripple.ripple([gain * MODEL_DRIFT for gain in gains[:16]] + gains[16:],
                             step=MODEL_GAIN_STEP)
    second = model_ramp_record()
    first = model_ramp_record(bumps=[(start, value) for (start, _), (_, value) in
                                     zip(MODEL_BUMPS, MODEL_BUMPS[::-1])],
                              near=[(start, value) for (start, _), (_, value) in
                                    zip(MODEL_NEAR, MODEL_NEAR[::-1])])
    return {
        "model_gain_settled.dat": table(settled, MODEL_GAIN_HEADER),
        "model_gain_unsettled.dat": table(drifting, MODEL_GAIN_HEADER),
        "model_gain_garbled.dat": garble(table(settled, MODEL_GAIN_HEADER), GARBLED_ROW),
        "model_cv_worst_second.dat": table(second, MODEL_RAMP_HEADER),
        "model_cv_worst_first.dat": table(first, MODEL_RAMP_HEADER),
        "model_cv_truncated.dat": cut(second, MODEL_RAMP_HEADER, MODEL_CUT),
        "model_cv_garbled.dat": garble(table(second, MODEL_RAMP_HEADER), GARBLED_ROW),
        "model_cv_missing_column.dat": drop_column(second, MODEL_RAMP_HEADER, 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the measurement scripts' test inputs.")
    parser.add_argument("--out", default=str(HERE), metavar="DIR",
                        help="folder to write into (default the folder of this script)")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # Write every case
    cases = {**gain_cases(), **wakeup_cases(), **offset_cases(), **crossing_cases(),
             **curve_cases(), **electrode_cases()}
    cases.update(model_record_cases())
    for name, text in cases.items():
        path = folder / name
        path.write_text(text, encoding="ascii", newline="\n")
        progress(f"wrote {path}, {len(text) / 1000:.1f} kB")
    progress(f"{len(cases)} files in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
