# Synthetic wake-up bench records

import numpy as np

from ripple import EDGE, HALF

HEADER = "time v(pd) v(swap) i(vsense_out)"
CURRENT = 100e-9
REQUEST = 50.5e-6
CONNECT = 150e-6
SWAP_START = 250e-6
STOP = 551e-6
TAU = 11e-6
MISMATCH = 0.004
GLITCH = 0.5
GLITCH_DELAY = 0.1e-6
GLITCH_LOBE = 0.4e-6


def glitch_corners(start, lobe):
    return [(start + number * lobe, bump)
            for number, bump in enumerate((0.0, 1.0, 0.0, -1.0, 0.0))]


def wakeup(current=CURRENT, request=REQUEST, connect=CONNECT, tau=TAU, vdd=1.8,
           late_edge=None, late_delay=2.05e-6, late_lobe=0.05e-6, step=1e-6, fine_step=0.25e-6):
    """Return (time, pd, swap, iout) of a piecewise-linear wake-up record.

    From the connection, the output approaches current * (1 + MISMATCH) in phase a
    (swap low) and current * (1 - MISMATCH) in phase b with time constant tau, so the
    final value over whole swap periods is the current itself. Each swap edge carries
    a glitch of two opposite triangles with zero net charge, ending 1.7 us after the
    edge. The glitch of the edge nearest late_edge starts late_delay after that edge
    and has lobes of late_lobe instead.
    """
    edges = np.arange(SWAP_START, STOP, HALF)

    # Place swap and glitch corners
    swap_time = [0.0]
    swap_level = [0.0]
    glitch = [(0.0, 0.0)]
    late = None if late_edge is None else int(np.argmin(np.abs(edges - late_edge)))
    for k, edge in enumerate(edges):
        before, after = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        swap_time += [edge - EDGE / 2, edge + EDGE / 2]
        swap_level += [before, after]
        if k == late:
            glitch += glitch_corners(edge + late_delay, late_lobe)
        else:
            glitch += glitch_corners(edge + GLITCH_DELAY, GLITCH_LOBE)
    swap_time.append(STOP)
    swap_level.append(swap_level[-1])
    glitch = [(time, bump) for time, bump in glitch if time < STOP] + [(STOP, 0.0)]
    glitch_time = np.array([corner[0] for corner in glitch])
    glitch_bump = np.array([corner[1] for corner in glitch])
    request_time = [0.0, request - EDGE / 2, request + EDGE / 2, STOP]

    # Sample coarsely, finely along the approach
    grid = np.concatenate((np.arange(0.0, STOP, step),
                           np.arange(connect, connect + 60e-6, fine_step)))
    grid = grid[(grid >= 0.0) & (grid <= STOP)]
    corners = np.concatenate((swap_time, glitch_time, request_time, [connect]))
    corners = corners[(corners >= 0.0) & (corners <= STOP)]

    # Merge on a 1 ps raster, because the two grids meet within rounding and a table
    # printed to 9 digits would then repeat a time
    time = np.unique(np.round(np.concatenate((grid, corners)), 12))

    pd = np.interp(time, request_time, [vdd, vdd, 0.0, 0.0])
    swap = np.interp(time, swap_time, swap_level)
    level = 1.0 + MISMATCH * (1.0 - 2.0 * swap / vdd)
    approach = np.where(time > connect, -np.expm1(-(time - connect) / tau), 0.0)
    bump = np.interp(time, glitch_time, glitch_bump)
    iout = current * (level * approach + GLITCH * bump)
    return time, pd, swap, iout
