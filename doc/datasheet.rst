Bidirectional current conveyor for SKY130
=========================================

The conveyor is an amperometric front end for a three-electrode sensor. It holds the working
electrode (``we``) at half supply (``vref``) and copies the sensor's redox current, sourced or
sunk, to a high-impedance output (``out``) for an on-chip ADC, with no offset current added and
no trim. It runs from the microcontroller's 1.8 V core supply and draws 5.10 uW at tt (R31). A
power-down pin turns it off with the electrode still held at ``vref``, and a three-flop
sequencer wakes it in a fixed order from the 10 kHz clock that also drives its dynamic element
matching.

Design
------

A folded-cascode OTA compares ``vref`` with the follower node ``sense`` and drives an NMOS and
a PMOS source follower. Their sources form ``sense``, which reaches ``we`` through a 5.5 kOhm
isolation resistor and the switch S_WE. Current that the IP sources into the cell flows from
``vdd`` through the PMOS mirror's input and the NMOS follower, and current that it sinks flows
through the PMOS follower into the NMOS mirror's input. Both mirrors are regulated cascodes of
unity ratio, and their outputs meet at ``out``.

The followers work in class AB. A replica stack between their gates holds a quiescent current
of 2 to 6 nA through both (2.8 nA at tt, R30), so the loop keeps its gain where the cell current
changes sign. A standing current of a few nA also runs from the PMOS mirror's input to the
NMOS mirror's input, so that the idle mirror never turns off at large currents, where the
idle follower carries almost nothing. Both currents flow through both mirrors and cancel at
the output.

The critical pair of each mirror is swapped by a crossbar in the pair's drains at the level
of the gated swap clock, so the pair's mismatch cancels to first order over whole clock
periods. Each pair is drawn as four equal fingers in common centroid with dummies at both
ends.

.. code-block:: text

               ┌─────┐ gate  ┌────┐ drain ──► mirror_p input ─┐  ┌──────────┐
    vref ─────►│ ota ├──────►│ Mn │                           ├─►│ mirror_p ├─┐
    sense ────►│     │       │ Mp │ drain ──► mirror_n input ─┘  │ mirror_n ├─┴──► out
               └─────┘       └─┬──┘                              └────▲─────┘
                               │ sense                                │ phases
               vref ── S_PRE ──┤                             swap_driver ◄── swap
                               └── R_iso ── S_WE ──┬── we
                                     vref ── S_HOLD┘
    ibias ──► bias ──► every block
    pd, swap_clk ──► sequencer ──► connect, swap      pd ──► enable_delay ──► bias_en

Pins
----

=========== ============ ===================================================================
Pin         Type         Function
=========== ============ ===================================================================
vdd, vss    supply       1.62 to 1.98 V, shared with the microcontroller's core
vref        analog in    working-electrode potential, vdd/2, from the system reference
we          analog       working electrode
out         analog out   output current, +I or -I, held between 0.5 and 1.1 V by the ADC
ibias       analog in    100 nA into the pin from a PMOS current source on vdd
swap_clk    digital in   10 kHz, 50 % duty, edges of 2 ns or faster
pd          digital in   power-down, asserted high, edges of 2 ns or faster
=========== ============ ===================================================================

Operating conditions
--------------------

======================================== ======================= ==========================
Condition                                Range                   Note
======================================== ======================= ==========================
Supply                                   1.62 to 1.98 V
Temperature                              0 to 70 C
Cell current                             -350 to +350 nA         positive out of ``we``
Output voltage                           0.5 to 1.1 V            held by the ADC's input
Reference current at ``ibias``           100 nA
Swap clock                               10 kHz, 50 % duty       running while awake
Electrode                                see Electrode range     Rs 1 kOhm for the supply
                                                                 rejection
======================================== ======================= ==========================

Results
-------

Every figure below comes from run R31 (``.ci/run`` in a fresh clone, the project's sign-off
on every row) unless the table names another run. The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C, low R and C) and ff_hot_high_rc (ff,
1.62 V, 70 C, high R and C). "Extracted" means that the top cell, with the routed sequencer as
the kit's cells, was simulated with both mirrors and the swap driver from their extracted
layouts (capacitance only) and every other block from its schematic with estimated wire
loads. The supply rejection, noise and loop benches run the core with static enables.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_high_rc
     - Source
   * - Gain error at +-100 nA, 8 whole swap periods, 10 mismatch samples, out at 0.5 and 1.1 V
     - +-1.5 %
     - -0.17 to +0.24 %
     - -0.17 to +0.29 %
     - -0.21 to +0.20 %
     - 
     - extracted
   * - Gain error at +-100 nA, nominal devices
     - +-1.5 %
     - -0.04 to +0.01 %
     - -0.02 to -0.00 %
     - -0.11 to +0.02 %
     - -0.08 to +0.01 %
     - extracted
   * - Gain error at +-100 nA with 80 nA (ss_cold, ff_hot_high_rc) or 120 nA (ff_hot) at ``ibias``, nominal devices
     - +-1.5 %
     - 
     - -0.02 to -0.00 %
     - -0.10 to +0.03 %
     - -0.09 to +0.01 %
     - extracted
   * - Working-electrode supply rejection, 1 Hz to 100 kHz, at +-100 nA and 10 nA, Rs 1 kOhm, Cdl 1 nF (lower, close to the limit, at +350 nA: 46.2 dB at ss_cold, at DC, R36 on transistors, mirrors' source not recorded)
     - at least 46 dB
     - 53.4 dB
     - 52.4 dB
     - 54.0 dB
     - 55.6 dB
     - extracted
   * - Input-referred noise, 1 Hz to 1 kHz at 10 nA, estimated from .noise in both swap states
     - at most 20 pA
     - 10.2 pA
     - 9.8 pA
     - 11.3 pA
     - 10.9 pA
     - extracted
   * - Wake-up to 1 % of the final output at +-100 nA from ``pd`` falling, released just after and just before each clock edge, OTA offset 0 and +-3 mV, nominal devices
     - at most 200 us
     - 146.9 us
     - 148.5 us
     - 141.5 us
     - 146.4 us (144.4 us at 1.98 V)
     - extracted
   * - The same wake-up with 80 nA (ss_cold, ff_hot_high_rc) or 120 nA (ff_hot) at ``ibias``
     - at most 200 us
     - 
     - 159.3 us
     - 139.5 us
     - 150.5 us
     - extracted
   * - Working-electrode excursion at the wake-up and power-down edges, cell at rest
     - +-20 mV
     - -0.24 to +1.21 mV
     - -0.19 to +1.31 mV
     - -0.26 to +1.19 mV
     - -0.23 to +1.05 mV
     - extracted
   * - Power-down current: what ``vdd`` supplies and what the IP draws from ``vref`` and ``out``, reference source and routed sequencer included
     - at most 20 nA
     - 
     - 
     - 2.80 nA (analog 1.11, logic 1.70, from ``vref`` 0)
     - 
     - extracted
   * - Quiescent power, swap running, reference source included
     - at most 12 uW
     - 5.10 uW
     - 
     - 
     - 
     - extracted
   * - Loop phase margin, +-10 pA to +-350 nA, Rs 100 Ohm to 10 kOhm at Cdl 1 nF, and before connection
     - at least 45 deg
     - 54.9 deg
     - 59.8 deg
     - 52.9 deg
     - 56.7 deg
     - extracted
   * - Mirrors' regulation-loop phase margin, +-10 pA to +-350 nA
     - at least 45 deg
     - 65.1 deg
     - 67.1 deg
     - 60.6 deg
     - 65.8 deg
     - extracted
   * - ``bias_en`` delay after ``pd`` rises, at 1.62 and 1.98 V
     - 50 to 250 ns
     - 94.8 to 131.8 ns
     - 100.4 to 145.9 ns
     - 94.7 to 126.1 ns
     - 94.7 to 126.1 ns
     - schematic
   * - Model's averaged gain at +-100 nA against the transistors'
     - +-0.5 %
     - +0.018 % (3 mismatch samples: -0.38 to +0.22 %)
     - +0.003 %
     - +0.032 %
     - +0.025 %
     - model and extracted
   * - Model's own gain error at +-100 nA
     - +-1.5 %
     - -0.032 %
     - -0.014 %
     - -0.080 %
     - -0.058 %
     - model
   * - Gain error at +-1 nA, nominal devices (stretch)
     - +-5 %
     - -2.00 to +1.82 %
     - -0.58 to +0.55 %
     - -7.29 to +6.93 %
     - -5.13 to +4.84 %
     - extracted
   * - Input-referred noise (stretch)
     - at most 8 pA
     - 10.2 pA
     - 9.8 pA
     - 11.3 pA
     - 10.9 pA
     - extracted
   * - Output current at zero cell current, 2 ms after connection
     - +-10 pA (stretch)
     - +19.2 pA
     - +5.7 pA
     - +71.1 pA
     - +49.9 pA
     - extracted
   * - Worst error over one swap period on a +20 to -20 nA ramp at 1 nA per period
     - at most 0.5 nA (stretch)
     - 0.37 nA
     - 0.35 nA
     - 0.43 nA
     - 0.41 nA
     - extracted
   * - Time within 0.3 nA of zero on that ramp (60 us for an ideal conveyor)
     - at most 100 us (stretch)
     - 58.4 us
     - 59.9 us
     - 60.3 us
     - 60.3 us
     - extracted
   * - Mismatched part, 10 samples: half-period step of the raw output, in percent of +100 nA
     - none
     - -5.88 to +4.50 %
     - -6.68 to +4.92 %
     - 
     - 
     - extracted
   * - Mismatched part, 10 samples: wake-up of the output averaged over one swap period, to 1 %
     - none
     - 211.0 to 234.1 us
     - 212.6 to 236.4 us
     - 
     - 
     - extracted

The sequencer's figures do not depend on the analog corner. Its self-checking bench around
the model (wake-up at both clock phases, power-down with the clock running and stopped, a
``pd`` pulse shorter than a clock period, ``pd`` raised during the wait) found no failure, and
its reset test in Icarus, on the RTL and on the routed netlist, found no unknown output. The
stock OpenROAD flow routed it on sky130hd with no routing or antenna violation, a worst setup
slack of 18.3 ns at the slow corner (ss, 100 C, 1.60 V) and a worst hold slack of 0.31 ns at the
fast corner (ff, -40 C, 1.95 V), both with 5 % derates. The routed block is 41 x 41 um and holds
three flops, two AND gates, an inverter and a tie cell, with 13 tap and 101 fill cells.

The drawn cells are clean in DRC (the kit's KLayout deck and Magic) and match their
schematics in LVS (R31).

=========== ================== ========= ================================================
Cell        Size               Area      Copy error at 100 nA, 10 samples, three corners
=========== ================== ========= ================================================
mirror_p    43.73 x 42.08 um   1840 um²  -0.10 to +0.16 %
mirror_n    24.16 x 48.67 um   1176 um²  -0.31 to +0.08 %
swap_driver 42.66 x 7.03 um    300 um²   drawn with both mirrors
=========== ================== ========= ================================================

Curves
------

Gain error against current
^^^^^^^^^^^^^^^^^^^^^^^^^^

.. image:: gain_sweep.png

The model's gain error from 10 pA to 350 nA at tt, a point per third of a decade at both
signs, with the transistors' figures at 1, 10, 100 and 350 nA (nominal devices, mirrors
extracted, out at 0.8 V), from ``make sweep`` (R32). The model reads +2.27 and -2.32 % at +-1 nA where the
transistors read +1.81 and -2.00 %, and +0.023 and -0.032 % at +-100 nA where they read +0.005
and -0.036 %. Below about 1 nA the error is set by the output offset, so it falls as 1/I. The
model passes 5 % at +455 and -463 pA. It takes its output offset from the mirrors' block
simulation with the swap running (22.7 pA at tt), which leaves out what the followers' quiescent
current changes at the output, so it reads a little more error at 1 nA than the transistors,
whose offset is 19.2 pA at tt (R31).

Cyclic voltammetry
^^^^^^^^^^^^^^^^^^

.. image:: cv.png

A 0.7 V peak-to-peak triangle at 100 mV/s on the Randles cell's counter node (Rct 1 MOhm,
Cdl 1 nF), one whole 14 s cycle from a vertex, in the model at tt, from ``make cv`` (R32). The
cell current sweeps from -350 to +350 nA and changes sign on each sweep, and the capacitive
current of 100 pA reverses at each vertex. Away from the crossing (at least 1 nA) the worst
error over a swap period is -2.29 % at -1.0 nA, and near the crossing the output leads the
cell current by the offset, +23.0 pA. On the crossing ramp (+20 to -20 nA at 1 nA per
period), the model gives a worst period error of 0.35 nA and stays within 0.3 nA of zero for
60.2 us, where the transistors give 0.37 nA and 58.4 us, and an ideal conveyor 60 us. On the
third release's class-B followers the same ramp gave 1.90 nA and 180.5 us (R24).

Wake-up
^^^^^^^

.. image:: wakeup_tt.png

The output current at +-100 nA at tt from ``pd`` falling at 50.5 us, just after a clock edge,
with no OTA offset, on transistors with the mirrors extracted, from ``make curves`` (R19, on the third release's class-B followers). The electrode is connected at the second edge
and the output settles within 1 % 112 us (+100 nA) and 134 us (-100 nA) after the request.
The spikes are the swap edges.

Supply rejection
^^^^^^^^^^^^^^^^

.. image:: psrr_tt.png

The working electrode's rejection of ripple on ``vdd`` from 1 Hz to 100 kHz at tt, on
transistors with the mirrors extracted, from ``make curves`` (R19, on the third release's class-B followers). The worst point is at 1 Hz.

Noise
^^^^^

.. image:: noise_tt.png

The input-referred current noise density at 10 nA at tt in both swap states, on transistors
with the mirrors extracted, from ``make curves`` (R19, on the third release's class-B followers), estimated from .noise. It integrates to 9.96 pA from 1 Hz to 1 kHz.

Layout
^^^^^^

.. image:: mirror_p.png

.. image:: mirror_n.png

.. image:: swap_driver.png

Each critical pair is drawn as four equal fingers in A B B A with a dummy at each end and a
guard ring, and the crossbar's four switches sit symmetrically under the pair. The pictures
are written by ``make pictures`` from the layouts of R25.

Integration
-----------

``vref`` must come from a low-impedance reference at vdd/2. In power-down and until the
electrode is connected, S_HOLD ties ``we`` to ``vref``, so the reference sinks or sources the
whole cell current (up to 350 nA) and keeps the electrode polarized. While the IP is awake,
``vref`` also carries the standing source's two replica currents of about 20 nA, one into the
pin and one out of it, so the reference must hold its level with either sign of load. In
power-down the IP draws nothing from ``vref`` beyond the cell current (0.0 nA at ff_hot, R30).

``ibias`` takes 100 nA +-20 % into the pin from a PMOS current source on ``vdd`` (the benches
use a pfet_01v8 of W = 2, L = 4 mirrored from a diode). The gain and wake-up rows hold at
80 nA at ss_cold and at the fourth corner and at 120 nA at ff_hot. In power-down the bias cell opens the pin's
path, so the pin rises to ``vdd`` and the source stops. The reference current counts in the
power figures above.

``swap_clk`` must run at 10 kHz with 50 % duty while the IP wakes and works. The swap follows
the clock's level, so one swap period is one clock period, and the averaged gain holds over
whole periods. Both ``swap_clk`` and ``pd`` need edges of 2 ns or faster, as the benches
drive them (through 500 Ohm). With slower edges the swap can start together with the
connection. In the top cell on transistors, with ``pd`` released just after a rising clock
edge and 100 nA in the cell, the first swap edge came 199.5 us after ``pd`` fell with edges of
2, 5 and 10 ns, but with edges of 20, 50, 100 and 200 ns ``swap`` rose together with
``connect``, 99.5 us after ``pd`` fell, at ss_cold and at ff_hot (R36, whose report does not
say whether the mirrors were extracted).

``out`` must be held between 0.5 and 1.1 V, for example by the ADC's input. The ADC must
integrate over whole clock periods. On a real part the critical pairs' mismatch makes the raw
output step every half period by several percent of the input (see the mismatched part's
figures in the results), which blanking after each edge does not remove. The wake-up row's 2 us
blanking after each edge holds for nominal devices only.

Power-up and power-down
^^^^^^^^^^^^^^^^^^^^^^^

Release ``pd`` with ``swap_clk`` running. The bias and the OTA start at once. The sequencer
connects the electrode at the second clock edge after ``pd`` falls (50 to 100 us later).
``swap_en`` arms at the first falling edge after ``connect`` rises, and the first swap edge is
the rising edge after that. When ``connect`` rises on a rising edge, the swap starts 100 us
after the connection. When it rises on a falling edge, ``swap_en`` misses that edge, and the
swap starts 150 us after the connection. The output settles to 1 % within the
wake-up figure of the results table from the release.

Raise ``pd`` at any time, with or without the clock. ``connect`` and the swap stop at once,
S_HOLD closes before S_WE opens, and the bias falls about 100 ns later (R25), so the followers are
isolated before their bias collapses. A ``pd`` pulse shorter than a clock period restarts the
sequence.

=================================== ======================= ===================================
Event                               Time                    Note
=================================== ======================= ===================================
bias on after ``pd`` falls          2.0 to 3.9 ns           enable delay bench, every corner, R25
electrode connected                 second clock edge       50 to 100 us after ``pd`` falls
swap started                        next falling edge       after the connection
output within 1 %                   see wake-up             from ``pd`` falling
connect and swap off                at once                 not timed alone in transistors
bias off after ``pd`` rises         94.7 to 145.9 ns        enable delay bench, every corner, R25
=================================== ======================= ===================================

Electrode range
---------------

The wake-up and loop figures of the results table hold with the bench's Randles cell (Rs 1 kOhm,
Cdl 1 nF, Rct = 100 mV over the cell current), and the loop's also with Rs of 100 Ohm and
10 kOhm at Cdl 1 nF. Cdl sets both the loop's zero with R_iso and the time that the cell
current takes to move from the hold path to the conveyor at connection, so the rows hold only
over a band of Cdl.

On this circuit the loop row holds at Cdl 1 nF at every corner (R31) and at 2 nF at ff_hot,
where its worst margin is 61.6 degrees and the mirrors' 60.6 degrees (R38, extracted). Above
1 nF the other corners were not run. Below 1 nF the row fails. At 0.5 nF with Rs 100 Ohm or
1 kOhm, and at 0.2 nF with Rs 10 kOhm, the phase margin falls under 45 degrees at the
smallest cell current (R36, the core as in the loop bench on transistors, cell currents from
-350 to +350 nA, with no record of whether the mirrors were extracted):

================================ ================ ================ ===================
Electrode                        tt               ff_hot           Worst at
================================ ================ ================ ===================
Cdl 0.5 nF, Rs 100 Ohm           40.5 deg         38.3 deg         +-10 pA
Cdl 0.5 nF, Rs 1 kOhm            43.1 deg         41.9 deg         +-10 pA
Cdl 0.2 nF, Rs 10 kOhm           44.3 deg         49.0 deg         +-10 pA
================================ ================ ================ ===================

Below 1 nF the zero that R_iso and Rs make with Cdl moves up towards the loop's crossover
and restores less phase. The mirrors' loop margin and the pre-connect margin do not depend on
Cdl. Above the band the wake-up at ss_cold passes 200 us, because the cell current takes
longer to move from the hold path to the conveyor at connection.

``make electrode-range`` runs the wake-up bench at tt and ss_cold and the loop bench at tt,
ss_cold and ff_hot over a grid of Cdl and Rs and writes ``doc/electrode_range.csv``. It was
last run on the third release's class-B followers (R26), so its loop column does not hold for
this circuit. Its wake-up edges at ss_cold were:

========== ======================== ============================================
Rs         Largest Cdl for wake-up  Wake-up at ss_cold, third release (R26)
========== ======================== ============================================
100 Ohm    2 nF                     197.7 us
1 kOhm     1.5 nF                   172.0 us (209.0 us at 2 nF)
10 kOhm    1 nF                     193.5 us (242.4 us at 1.5 nF)
========== ======================== ============================================

On this circuit the wake-up at ss_cold is still within 200 us with Rs 10 kOhm at 1 nF and
with Rs 100 Ohm at 2 nF (R36). The 1.5 nF edge with Rs 1 kOhm was not run again.

The supply-rejection row needs Rs 1 kOhm. With Rs 10 kOhm at Cdl 1 nF (+100 nA, ``swap``
low) the ripple at ``we`` is worst near 100 kHz, and the rejection reads 45.3 dB at tt and
45.8 dB at ss_cold (46.5 dB at ff_hot), below 46 dB (R36 on transistors, whose report does
not say whether the mirrors were extracted).

Known limits
------------

The conveyor's output carries a positive offset at zero cell current, which sets the
low-current end of the range. At ff, 70 C most of it is charge that mirror_p's crossbar moves
at each swap edge, and the rest a level of 26 to 30 pA between edges whose cause is not yet
found (R30).

=================================== ================ ===========================================
Limit                               Figure           Cause and attempts
=================================== ================ ===========================================
Gain error at +-1 nA (stretch,      -7.29 to +6.93 % the output offset below; met at tt
+-5 %)                              at ff_hot        (+-2.0 %) and ss_cold (+-0.6 %)
Output offset at zero cell current  +71.1 pA at      swap-edge charge into mirror_p and a quiet
(stretch, +-10 pA)                  ff_hot, +19.2    level at ff, 70 C; attempts: the standing
                                    pA at tt         current, the class-AB followers, equal
                                                     final stages in the swap driver (not kept),
                                                     dummy switches (extracted netlist only),
                                                     see the design notes (R30)
Noise (stretch, 8 pA)               11.3 pA at       the OTA's devices, not yet attempted
                                    ff_hot
Low-current end                     5 % at +455 and  the model's sweep at tt (R32); at ff_hot
                                    -463 pA          the offset is 3.7 times larger (R31)
=================================== ================ ===========================================

All figures in this table are from R31 unless it names another run.

The noise figure is an estimate from .noise in both swap states, because ngspice has no
periodic noise analysis. The OTA's input pair gives the largest share, and a larger pair
costs loop margin at 350 nA.

The working electrode sits at ``sense`` less the drop across R_iso and S_WE, so its potential
moves by about 2.1 mV at 350 nA (R_iso 5.5 kOhm and Ron 0.33 kOhm at tt, from the model's block
simulations, R25), which the system must allow for.
