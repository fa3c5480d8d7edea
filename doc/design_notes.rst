Design notes
============

Each note is a design failure met on the way, with its cause and its fix. The runs are
listed in the README: block figures come from the block benches (R1, R2), and
whole-circuit figures from single-bench runs while designing (R0) and from the full runs
(R3 to R5).

OTA flicker noise from the folding sinks
----------------------------------------

Figures in this note are from the OTA block bench (R1) and the whole conveyor (R3, R5).
The first OTA (PMOS LVT pair of 15/10, folding sinks of nfet_01v8 at W = 7.5, L = 4, load
mirror W = 1, L = 1) gave 200 pA rms through the 1 nF electrode from 1 Hz to 1 kHz in the
OTA block bench. The noise summary showed the folding sinks' flicker noise ahead of
everything, then the load mirror, while the input pair was 40 times lower. The sinks ran in
weak inversion with a gm above the pair's. The fix makes the sinks nfet_01v8_lvt at
W = 4, L = 20 from a local reference of the same length, widens the pair to 40/4 so that it
runs in weak inversion, and lengthens the load to W = 4, L = 4. The whole conveyor then
read 37 to 42 pA at 10 nA (R3).

The rest came from the bias currents. A single wide pfet_01v8 does not carry its width's
share of a P unit (W = 20 gives 4.9 units, not 10), so the OTA's tail carried 0.48 uA and
the pair's gm was 4.4 uS, and every other device's noise was referred back through it. The
tail is now 16 separate P units (1.6 uA), the pair is 60/4, the folding sinks are five
separate units a side with 50 mV of poly degeneration, and the load is a pfet_01v8_lvt of
10/4, whose flicker noise is low. The conveyor now reads 9.0 to 10.6 pA (R5).

OTA swing at the slow corner
----------------------------

In R1, with a load mirror of W = 2, L = 2 the OTA's gain fell to 26 dB with its output at 1.44 V
at ss, 1.62 V, 0 C, where Mn's gate must go at 350 nA. The load devices left saturation.
Wider load devices keep them in weak inversion, with a saturation voltage near 0.1 V.

Bias lines and kit model limits
-------------------------------

These were met in R2. The kit has no MOS model above L = 20 um ('could not find a valid modelname'), and its ss
models stop on 'Pclm is not positive' at W = 0.42, L = 20. The bias cell stacks two devices
where it needs a longer one and keeps W at 0.5 um or more at L = 20.

One diode for each cascode line gave only 0.14 to 0.2 V above vbn at ss, too little to keep
the sinks saturated. Both cascode lines use two-device stacks and sit 0.23 to 0.26 V from
their current-source lines at every corner.

Switches at mid-supply
----------------------

In R2, standard-threshold switches at 0.81 V (ss, 1.62 V) were too weak: a W = 4 nfet gave
21 kOhm and a W = 8 pfet 270 kOhm, against the Ron that tau allows. Every electrode switch
is an LVT transmission gate.

Leakage of short PMOS devices
-----------------------------

In R2, pfet_01v8 at L = 0.15 leaked 21 nA at ff, 70 C with vdd across it, which is the whole
power-down budget. Logic PMOS devices use L = 0.35. Mp at L = 0.35 leaked about 110 nA at
Vsg = 0 at ff, 70 C and now has L = 0.5.

Loop gain by Tian's method
--------------------------

The loop bench first divided by the injected source's current, which is exactly zero at some
frequencies, and ngspice stopped ('argument out of range for divide'). The loop gain is now
written as one fraction of the two runs' voltages and currents,
T = (vy iv - vx (1 + iv)) / (vx iv + vy (1 - iv)), which has no such division.

ngspice control language
------------------------

ngspice's control language has no min or max of two values (vecmin and vecmax take a
vector), compares no strings in if, and reads `$request.dat` as a variable named
`request.dat`. The benches use vecmin and vecmax, a numeric code for the pre-connect state,
and `{$request}`.

Mirror input at the pair's gate
-------------------------------

This and the next four notes were met in R2. A plain diode input puts the critical drains at Vgs, 0.45 to 0.6 V from the rail, which left
no room for the output stack with out at 0.5 V (NMOS mirror) or 1.1 V at 1.62 V (PMOS
mirror). An input cascode with a local bias now holds the critical drains about 0.2 V from
the rail.

Regulation amplifier at low current
-----------------------------------

With a fixed tail, the regulation amplifier missed its margin at 10 pA, where the pole at the
output cascode's source falls to about 1.3 kHz. A tail slow enough for that also slewed too
slowly at power-up. The tail is now a replica of the input current (I/10 for the NMOS mirror,
I/20 for the PMOS mirror) plus a small floor.

LVT cascodes at low current
---------------------------

LVT output cascodes passed tens of pA at Vgs near zero at ff, 70 C, so the regulation
amplifier saturated and the copy at 10 pA was 23 to 38 % off. The cascodes are standard-Vt
devices. The PMOS mirror's cascode gate then has to reach about 0.4 V, which a
five-transistor NMOS-input amplifier cannot, so that mirror uses a symmetrical OTA.

Convergence and narrow devices
------------------------------

The ss operating point failed with a singular matrix, traced to nfet_01v8 at W = 0.42 with L
from 8 to 20 um inside the mirror. Those devices are 0.6 um wide. pfet_01v8 at W = 0.42,
L = 4 gives 84 nA on vbp instead of a quarter of a P unit (narrow-width effect), so the
mirrors' bias legs use whole units.

Swap driver leakage
-------------------

At L = 0.15 the swap driver leaked 63 nA at ff, 70 C. Its devices are at L = 0.5 (0.04 nA).

Charge of the electrode switches
--------------------------------

In R0 the excursion bench read +14.5 and -25.9 mV at the power-down edge at tt (-34.9 mV at ff,
70 C). The switches' gates swung in under a nanosecond, and their gate charge flowed
through Rs, 1 mV for each uA. Each switch gate now has its own slow driver (a starved stage
and a MOS capacitor), so the S_WE gates take about 20 ns, both gates of a switch start
together, and the make-before-break delays were lengthened to match. The excursion is now
within 1.1 mV at every corner (R0), 0.8 mV in R5.

Power-down current from floating nodes
--------------------------------------

The first whole-circuit power-down run (R0) drew 2.9 uA. With the bias off, the PMOS mirror's
input node (the critical pair's gate) floated near mid-supply, so its replica and pair
conducted. Clamps on both mirrors' inputs, driven by bias_en, brought it to 57 nA, which
then flowed from the clamped PMOS mirror input through Mn into S_PRE, because the OTA
output also floated high. A clamp from the OTA output to vref in power-down turns both
followers off, and the whole IP now draws 3.7 nA at ff, 70 C (R5).

Ringing on the output current
-----------------------------

In the wake-up bench (R0), trapezoidal integration made the output current alternate between
+427 and -231 nA from one time step to the next while its average stayed right, so the
settle measurement saw no settling. The output node is driven by two current sources with
little capacitance. Every transient now uses gear integration.

Wake-up with the OTA's offset
-----------------------------

With the OTA's reference moved by +-3 mV (three sigma of its input pair), the wake-up at
ss_cold, -100 nA, took 209.7 us against 200 us (R0, before R_iso was halved). Before the connection S_PRE holds sense at
vref, so neither follower conducts, and after it the cell's current moves the electrode at
only I/Cdl = 0.1 mV/us. The OTA, whose gain is near 50 dB, needs an input error of a few mV
to carry its output across the class-B gap, plus the offset, so the output starts to move 40
to 65 us after the connection. Halving R_iso to 5 kOhm cut tau at ss_cold from 13.0 to about
7.6 us (computed from the follower's R_iso and Ron at ss, R2) and the wake-up to 202.6 us
(R4), and it left every loop margin above 70 degrees. The idle mirror's input node, which
decayed slowly after the connection, was the other part: with the idle mirrors' loops fixed
(next note) the wake-up at ss_cold is 169.9 us (R5).

Idle mirror's regulation loop
-----------------------------

The mirror that carries no current had 26.8 degrees of margin (PMOS, ss_cold) and 40.3
degrees (NMOS) in its regulation loop (R3). Its output cascode carries only junction
leakage, 0.64 pA with a gm of 21.5 pS, so the pole at its source falls to about 110 Hz,
below the crossover that the amplifier's floor current sets. A Miller capacitor from the
cascode's gate to its source keeps the loop's phase, a matching capacitor on the input side
keeps the swap's charge even, and a longer floor lets the idle loop track its input. The
worst mirror margin is now 62.3 degrees (R5).

Wake-up at ff with high R and C
-------------------------------

At the crossing of ff transistors with high-value passives (1.98 V, 70 C), -100 nA and a
+3 mV OTA offset, the wake-up took 202.0 us (R10), and 202.6 us at 1.62 V (R12). The
offset leaves sense 3 mV from we before the connection, so closing S_WE drives a +310 nA
spike through R_iso and Mn into the PMOS mirror. Once that mirror idles, its input has no
current but its own pair's, which charges the pair's gate capacitance towards vdd (about
2 pF, estimated from the creep). The pair's current then falls only as C n U_T / t, so the output crept by 1.5 nA from
200 to 500 us while the input had settled. A larger S_PRE resistor did not help (204.0 us).

Both mirrors now carry a standing current of 4 to 8 nA that leaves the PMOS mirror's input
and enters the NMOS mirror's input through one floating stack (cell standing_source, an LVT
NMOS and PMOS joined at their sources, biased from a replica that sits at vref). Both
mirrors copy the same current, so it cancels at the output, and its noise cancels too. The
idle mirror's input now settles with a time constant of C n U_T / I, about 15 us with 2 pF
and 5 nA. The
wake-up at that corner reads 146.3 us, and 157.5 us worst at every corner (R12). The
standing current also moved the worst nominal gain error from -0.28 % (R11) to -0.09 %
(R12).

Power-down leakage of the standing source
-----------------------------------------

The first standing source raised the power-down current at ff_hot from 3.7 to 6.0 nA
(R12). Its LVT replicas, clamped off with vref across them, leaked 1 to 2 nA each. The
replicas now reach vref through LVT switches that open in power-down, and the PMOS switch is
4 um long, because at 0.5 um it still leaked 1.3 nA. The power-down current is 3.9 nA
(R12).

Output offset at zero input
---------------------------

At ff_hot with no cell current the output reads +58 pA with the standing current (R12),
against +82 pA without it at the operating point (read outside this project's runs, from the
first release). Probing each mirror's input and output
current in the transient showed two parts. With the swap held in one phase, the PMOS mirror
copies its 5.5 nA 0.37 % high (+21 pA). At ff, 70 C the LVT pair needs only 89 mV of
Vsg at 5.5 nA, and its drain can sit no further from vdd than that, because the input
cascode runs from the pair's drain to its gate. The pair is then below saturation, and the
2.1 mV that the regulation amplifier leaves between drain_in and drain_out becomes a 0.4 %
error (the mirror's block bench with the swap held, R12). At 100 nA the same mirror is
0.01 % off. A higher Vsg at low current (a narrower or standard-Vt pair) costs the headroom
that Mn needs at 350 nA, ss_cold. With the swap held the whole output reads +25 pA, with
the swap at 10 kHz +58 pA and at 5 kHz +41 pA, so about 33 pA scales with the swap rate.
It is charge that each swap edge moves into the PMOS mirror's input side, where the
mirror's input current grows by that much while the NMOS mirror's does not. A doubled standing current
gave +54 pA (R12) and was not kept. The offset row and the +-1 nA row stay open at ff_hot.

Drawing the mirror's core alone
-------------------------------

The first drawn cut covered only each mirror's core (critical pair, crossbar, cascodes and
matching capacitors), with the regulation amplifier as a schematic leaf. signoff fails a
block row whose bench uses a cell with no layout, so the mirror row could not pass. Each
mirror and the swap driver are now drawn whole.

From schematic to extraction
----------------------------

With both mirrors and the swap driver simulated from their extracted layouts (R13) against
their schematics (R12, nominal devices, same circuits), the worst nominal gain error moved
from -0.09 to -0.11 % (ff_hot, -100 nA), the worst loop margin from 63.7 to 63.8 degrees,
the worst mirror loop margin from 62.5 to 60.5 degrees (ff_hot, 350 nA), and the worst
wake-up from 157.5 to 160.0 us (ss_cold). The output offset at ff_hot rose from +57 to
+70 pA. Its parts were not measured again on the extraction.

Found on reading the change again
---------------------------------

The noise bench drove its second swap state at 1 V instead of vdd, an undefined level at the
swap driver's input, so the figure for that state was not sure to be the swapped phase. The
bench now drives it at vdd, and the noise is unchanged at 9.0 to 10.6 pA (R11). The bias
cell also made a PMOS cascode line, vbpc, that no block uses, at a cost of 100 nA. The line
is gone, and the quiescent power fell from 5.18 uW (R5) to 5.00 uW (R11).

Cells that the stock flow adds to the sequencer
-----------------------------------------------

These were met while the flow was set up (R18). With its defaults, the stock flow built a
clock tree of five buffers for the three flops, buffered both inputs and both outputs, and
split the one tie cell into two. Each added cell leaks in power-down. `DONT_BUFFER_PORTS`
and `SKIP_REPAIR_TIE_FANOUT` remove the port buffers and the second tie. The flow has no
switch for the clock tree, so a hook (`flow/no_clock_tree.tcl`) replaces the tree builder
with a procedure that only sets the clock as propagated. The routed sequencer now holds three
flops, two AND gates, an inverter and a tie cell, with 13 tap and 101 fill cells, and meets
setup by 18.3 ns at the slow corner and hold by 0.31 ns at the fast one.

The input transition was first set to the benches' 2 ns ramp, which broke the Liberty's
1.5 ns slew limit. The Liberty's slews are taken between 20 and 80 %, so the SDC now gives
the same ramp as 1.2 ns.

The routed Verilog netlist leaves out the physical-only cells, so `scripts/routed_spice.py`
takes the tap and fill cells from the final DEF, and checks that both files agree on every
other instance. The kit's SPICE gives the tap and fill cells no devices, so only the seven
logic cells leak.

Sequencer flops at the simulator's default tolerance
----------------------------------------------------

The first whole run with the routed sequencer (R20) gave 8 of 120 mismatch runs of the gain
bench no figure, because the swap started late (at 300 or 600 us) and fewer than eight whole
periods were left. In other runs, every one at ff_hot among them, it started one period
early, at 100 us. A probe of the sequencer's nets showed swap_en, a negative-edge flop,
taking connect at the rising clock edge at which connect itself rises. connect is launched by
the positive-edge flop on that edge and reaches swap_en's data pin within the 2 ns clock
ramp, while swap_en's internal clocks switch. With a 2 ns step limit the flop held its data
until the falling edge, as it must, and so it did at the default step with reltol at 1e-4
instead of 1e-3 (R21), so the fault was in the simulation and not in the cell. Every
transient of the conveyor's configuration now runs with reltol 1e-4. One gain run at ff_hot
then takes about 24 s of CPU, against the 40 s allowed, and 22 mismatch runs at tt and
ss_cold all started the swap at 200 us (R21).

Power-down current drawn from vref
----------------------------------

The power-down bench first counted only what ``vdd`` supplies. At ff_hot the IP also drew
26.1 nA from ``vref`` (R30): S_PRE holds ``sense`` at ``vref`` in power-down, the OTA held the
shared follower gate at ``vref`` too, and Mp, an LVT device at zero gate drive, leaked from
``sense`` into mirror_n's input, which its power-down switch holds at ``vss``. With a single
gate no level turns both followers off while ``sense`` sits at ``vref``. The followers now have
a gate each, the OTA's power-down switch holds ``gate_p`` at ``vdd`` and the follower clamps
``gate_n`` to ``vss``, so the bench reads 2.80 nA in all at ff_hot, none of it from ``vref``
(R30). The bench now adds what the IP draws from ``vref`` and from ``out`` to the ``vdd``
share.

Class-AB bias between the follower gates
----------------------------------------

The class-AB bias is a replica stack of an nfet_01v8_lvt and a pfet_01v8_lvt diode between
``gate_n`` and ``gate_p``, fed by a long source from vbp and drained by a long sink from vbn,
with a MOS capacitor between the gates. Three drafts failed before the kept one (R30, the
follower alone and the whole conveyor at ff_hot).

Replicas 16 times as wide as the followers, with their bodies at their sources, drew 13.8 uA
in power-down, because the replica wells were forward-biased once the gates were clamped to
the rails. Moving Mp's replica well to ``vdd`` cured that, but the wide LVT replicas still
leaked 4.4 uA at zero gate drive. A switch in the stack, opened by ``bias_en``, now breaks the
path, and the power-down current is 2.6 to 2.8 nA.

With the replicas at Mn's and Mp's length of 0.5 um, the quiescent current rose 4.4-fold from
ss_cold to ff_hot. At L = 0.35 um it is 2.0 nA at ss_cold, 2.8 nA at tt and 6.0 nA at ff_hot
with 100 nA at ``ibias``, and it follows ``ibias`` (2.4 to 3.2 nA at tt from 80 to 120 nA).
At ff_hot it is above the 5 nA that the plan allows.

The class-AB followers first replaced the standing source. The wake-up at ff_hot_high_rc
then read 206.3 us at -100 nA and 215.8 us with 80 nA at ``ibias`` (R30). In weak inversion
the stack holds In Ip = Iq², so at -100 nA the idle Mn carries Iq²/100 nA, under 0.4 nA, and
the idle PMOS mirror returns as slowly from the connection as in the first release's
wake-up case. The standing source is kept beside the class-AB bias, and the same case reads
146.4 us (R30). The crossing error at tt fell from 1.90 to 0.37 nA and the stall from 180.5
to 58.4 us, against 60 us for an ideal conveyor, so the class-B gap is closed. The idle
current through both mirrors is now the standing current plus Iq, above the plan's 5 nA.

The model needs no new equation for the class-AB bias. Its block simulation sweeps the OTA
output against ``sense``, so the fixed bias between the gates moves Mn's fitted threshold from
0.41 to 0.04 V at tt (R30), and the two follower laws, both always evaluated, cross at 2.7 nA,
the quiescent current that the follower alone shows (2.8 nA).

Offset at zero cell current
---------------------------

The offset target is +-10 pA at every corner. The class-AB followers brought it from +30.0
to +19.2 pA at tt, and left it at +71.1 pA at ff_hot (R30). Holding each mirror's phases
still in the extracted netlist at ff_hot showed that about +56 pA comes from mirror_p's swap
edges (1.3 to 1.7 fC at the rising edge of the swap phase and 3.1 to 3.4 fC at its falling
edge, the latter with a tail of tens of us) and about -6 pA from mirror_n's, and that the
output between edges sits at 26 to 30 pA without any swap. Three further attempts were made
at ff_hot (R30):

- The four phase lines through identical final inverters, each loading only its own line,
  moved the offset from +70.3 to +71.8 pA. The change was not kept.
- Full-size dummy switches (the crossbar switches are already at the minimum width, so no
  half-size dummy exists), shorted, on mirror_p's ``drain_in`` and ``drain_out`` and driven by
  the opposite phase, gave +50.8 pA in the extracted netlist, and +56.0 pA with dummies in
  mirror_n as well. They need both phases of the other polarity as new mirror pins and were
  not drawn.
- A shorter make-before-break overlap of about 7 ns gave +73.5 pA. About 1 ns gave +46.8 pA
  but leaves no margin against both switches opening together.

The remaining quiet offset at ff_hot is the next cause to find, before the regulation
amplifiers' offsets, which the plan puts at about 21 pA.
