# Synthetic gain bench records

import numpy as np

HALF = 50e-6
EDGE = 2e-9
SETTLE = 200e-6
CURRENT = 100e-9
RATIO = 1.05
HEADER = "time v(swap) i(vsense_in) i(vsense_out)"


def alternating(halves, high_first=True):
    levels = [RATIO, 1.0 / RATIO] if high_first else [1.0 / RATIO, RATIO]
    return [levels[k % 2] for k in range(halves)]


def ripple(gains, durations=None, current=CURRENT, settle=SETTLE, settle_gain=0.5,
           vdd=1.8, swap_first_high=True, glitch=5.0, tail=0.4, spacing="uniform", seed=1,
           step=0.5e-6):
    """Return (time, swap, iin, iout) of a piecewise-linear conveyor record.

    The output current follows gains[k] * current in half period k, which starts at
    swap edge k. Each edge carries a glitch of two opposite triangles with zero net
    charge, and every corner is a sample point, so the trapezoidal rule is exact.
    """
    durations = [HALF] * len(gains) if durations is None else durations
    edges = settle + np.concatenate(([0.0], np.cumsum(durations)))
    end = edges[-1] + tail * HALF
    lobe = 20e-9

    # Place corners
    levels = [settle_gain] + list(gains) + [gains[-2]]
    high = [not swap_first_high] + [swap_first_high == (k % 2 == 0) for k in range(len(gains) + 1)]
    corners = [(0.0, high[0], levels[0], 0.0)]
    for k, edge in enumerate(edges):
        corners.append((edge - EDGE / 2, high[k], levels[k], 0.0))
        corners.append((edge + EDGE / 2, high[k + 1], levels[k + 1], 0.0))
        for number, bump in zip(range(1, 5), (1.0, 0.0, -1.0, 0.0)):
            corners.append((edge + EDGE / 2 + number * lobe, high[k + 1], levels[k + 1], bump))
    corners.append((end, high[-1], levels[-1], 0.0))
    corner_time = np.array([c[0] for c in corners])
    corner_swap = np.array([vdd if c[1] else 0.0 for c in corners])
    corner_gain = np.array([c[2] for c in corners])
    corner_glitch = np.array([c[3] for c in corners])

    # Sample between corners
    if spacing == "uniform":
        grid = np.arange(0.0, end - 1e-9, step)
    else:
        rng = np.random.default_rng(seed)
        steps = rng.uniform(0.05e-6, 4e-6, size=int(end / 1e-6))
        grid = np.cumsum(steps)
        grid = grid[grid < end - 1e-9]
        in_high = np.interp(grid, corner_time, corner_swap) > vdd / 2
        dense = np.linspace(0.0, end - 1e-9, int(end / 20e-9))
        dense = dense[np.interp(dense, corner_time, corner_swap) > vdd / 2]
        grid = np.concatenate((grid[~in_high], dense))
    time = np.union1d(corner_time, grid)

    swap = np.interp(time, corner_time, corner_swap)
    gain = np.interp(time, corner_time, corner_gain)
    glitch_shape = np.interp(time, corner_time, corner_glitch)
    iin = current * (1.0 + 0.1 * glitch * glitch_shape)
    iout = current * (gain + glitch * glitch_shape)
    return time, swap, iin, iout


def table_text(columns, header=HEADER, digits=15):
    """Return a wrdata table as text, header first."""
    rows = np.column_stack(columns)
    lines = [header] + [" ".join(f"{value: .{digits}e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_record(path, columns, header=HEADER, digits=15):
    path.write_text(table_text(columns, header, digits))
    return path
