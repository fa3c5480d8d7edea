Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second review
of the plan followed. This table keeps every case that held, with its fix and the bench or
test that covers it. A status names the run that measured it (see the list of runs in the
README).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - DR1
     - serious
     - The swap gives the gains r and 1/r, whose average cosh(x) leaves a positive residue
       x²/2. With 10 um² critical pairs and the NMOS matching constant used for the PMOS
       pair, the worst of 10 samples at ss_cold reads +3.0 to +3.7 %.
     - Critical pairs of 144 um² (pfet_01v8_lvt, 24/6) and 40 um² (nfet_01v8_lvt, 4/10), each
       device its own instance, for sigma(x) of at most 4 % with the kit's own constants.
     - gain_error, 10 samples, three corners, both signs, both output voltages.
       Met with both mirrors drawn and extracted in R13: -0.24 to +0.19 % over every sample, worst at ff_hot, -100 nA (R5 on the schematic: -0.71 to +0.14 %). Each pair is drawn as four equal fingers in A B B A with dummies.
   * - DR2
     - serious
     - An unloaded folded cascode gives 70 to 85 dB, which puts the output pole low and the
       loop's margin near 3 nA at 20 to 38 degrees.
     - The OTA's output load is an uncascoded LVT PMOS mirror whose output resistance holds
       A0 at 57 to 59 dB, with a 140 fF output capacitor. No gm-ratio load held its gain over
       the 1 V output range, and the resistors that a resistive load needs (18 to 70 MOhm)
       are too large in the kit's poly, so A0 is set by the load's length and spreads with
       process.
     - loop_margin at 12 currents, three Rs values and the pre-connect state.
       Met in R5: 63.7 degrees worst (tt, 350 nA). The OTA's gain is 57 to 59 dB at tt and spreads with process, which the plan's gm ratio was meant to avoid.
   * - DR3
     - serious
     - Wake-up at +-100 nA with the request just after a clock edge settles at 199 to 208 us,
       and raw swap glitches keep the output outside 1 %.
     - The electrode is connected at the second clock edge in one make-before-break step,
       R_iso is 5 kOhm, so tau = (R_iso + Ron + Rs) Cdl is about 7.6 us at ss_cold (computed
       from R_iso and Ron of the follower block bench at ss, R2, with R_iso halved), and the
       bench blanks 2 us after each swap edge.
     - wakeup_time, both signs, both clock phases of the request. Met in R5: 175.1 us worst (ff_hot), and 160.0 us worst at four corners in R13.
   * - DR4
     - serious
     - Five flops and a clock gate leak 12 to 23 nA at ff, 70 C, and steering ibias to vss
       keeps the platform's 100 nA flowing.
     - The bias cell opens the ibias path in power-down, so the pin rises to vdd and the
       platform's PMOS source stops. The mirrors' inputs and the OTA output are clamped so
       that nothing conducts. The bench counts the platform source and three x1 kit flops with
       their gates, held in reset.
     - pd_current at ff_hot, with the logic and analog shares. Met in R5: 3.7 nA at ff_hot, 1.6 nA analog and 2.1 nA logic.
   * - DR5
     - moderate
     - Power-down requested with the clock stopped never completes if it waits for an edge.
     - Power-down needs no clock. connect falls first, S_HOLD closes before S_WE opens, and
       bias_en falls 100 ns later.
     - we_excursion, whose bench stops the swap before power-down. Met in R5: within -0.30 and +0.80 mV at every corner. The sequencer's own clockless power-down is not built yet.
   * - DR6
     - moderate
     - Reading the output current as the voltage on its 1 kOhm load adds 129 pA of the
       load's own noise.
     - The noise bench senses the output current with a zero-volt source and a current-
       controlled source into a noiseless resistor, and the cell and load resistors are
       noiseless.
     - input_noise; the known-answer deck (R_iso alone, 1.48 pA) in the pytest suite.
       The noise bench is built this way, and the known-answer deck gives 1.48 pA, as computed, in the pytest suite.
   * - DR7
     - moderate
     - The OTA's flicker noise at the published design's pair area gives 17 to 24 pA through
       2 pi f Cdl.
     - A PMOS LVT input pair of 240 um² per device at a tail of exactly 1.6 uA, and folding
       sinks built from whole units with poly degeneration, because the OTA block bench
       showed the sinks and the load, not the pair, dominating.
     - input_noise at three corners. Met in R5: 9.0 to 10.6 pA. Run R3 read 41.8 pA before the OTA was reworked.
   * - DR8
     - moderate
     - Mn's gate at 350 nA, ss_cold, needs about 1.43 V, above the OTA's reach.
     - Mn is an LVT device with its body at its source, in an isolated p-well, and the OTA's
       load is uncascoded so its output reaches vdd - 0.15 V.
     - loop_margin at +-350 nA; the loop bench prints the OTA output's distance from its
       swing limit. Met in R5: the OTA output stays 91 mV inside its swing limit at +350 nA, ss_cold.
   * - DR9
     - moderate
     - With S_WE open and nothing loading sense, the OTA drifts to a rail before connection.
     - S_PRE loads sense to vref through 300 kOhm until the connection.
     - we_excursion at the wake-up edge; loop_margin in the pre-connect state. Met in R5: the pre-connect loop has its margin, and the wake-up edge stays within 1 mV.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - SR1
     - moderate
     - The wait from the power-up request to the connection is 50 to 100 us with the clock
       phase, and the benches tried only the longest.
     - The wakeup and excursion benches run the request both just after a clock edge
       (99.5 us wait) and just before one (50.5 us wait) and are judged on the worse.
     - wakeup_time, we_excursion. Met in R5 with both timings.
   * - SR2
     - moderate
     - The power-down current is measured on a netlist without the buffers that the
       OpenROAD flow may add to the sequencer.
     - The sequencer is not built yet. Its benches must use the routed netlist, and its flow
       must not buffer the clock or the ports of three flops.
     - Listed as open until the sequencer exists.
   * - SR3
     - moderate
     - S_PRE returns sense to vref, so the followers carry no current before connection and
       the gate must cross the class-B gap once the cell's current arrives, which the
       wake-up budget omits.
     - The wakeup bench measures the whole wake-up, crossing included, with the OTA's
       reference moved by 0 and +-3 mV (three sigma of its input pair).
     - wakeup_time. The case held: with +-3 mV of offset the wake-up at ss_cold took 209.7 us (R0). Halving R_iso and keeping the idle mirrors' loops settled brought it to 169.9 us (R5), met.

Review of the second and third release plans
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - DR10
     - serious
     - The planted fault half_width_pair edits the PMOS mirror's schematic alone. Once the
       mirror is drawn, every row simulates its extraction and a configuration of kind
       models runs no LVS, so the fault is never simulated.
     - The fault halves one finger of the critical pair in both the schematic and the layout
       script, and its build remakes the netlists and the layouts.
     - The [[fault]] entry of the conveyor's configuration on function_typical, with both
       mirrors extracted. Caught in R13 and again in R25 (+3.76 %): the conveyor's function_typical row fails with the slip in both views and both mirrors extracted, and in a scratch copy of the tree, run while drawing, the mirror_p configuration's copy_error row read +3.55 to +3.59 % under it with nominal devices.
   * - DR11
     - serious
     - The model's mirror equation swaps the mirrors and the sign, and its electrode
       potential differs from the transistors' by up to 2.3 mV, which reads as 0.9 to 2.9 %.
     - The model copies Mn's current through the PMOS mirror and Mp's through the NMOS
       mirror, each with its own gain in each swap phase, and takes R_iso, Ron and the OTA's
       resting level from block simulations. agreement_pct compares gains, each side's
       averaged output over its own averaged input over the same whole periods. The output
       offset is taken with the swap running, so that the charge of the swap edges is in it.
     - model_agreement at four corners, and the known-answer test in
       tests/test_model_bench.py (equal gains with inputs 1 % apart read 0). Met in R25,
       see the datasheet.
   * - DR12
     - serious
     - The wake-up misses 200 us at ff, 70 C with high R and C (202.0 us at 1.98 V, 202.6 us
       at 1.62 V), because the idle PMOS mirror's input returns slowly after the connection
       spike. The top cell, built on the core without the OTA's reference, would drop the
       bench's offset cases.
     - A floating standing current of 4 to 8 nA runs through both mirrors' inputs, so the
       idle mirror settles in about 15 us (computed with 2 pF and 5 nA). The case is a fourth corner of the configuration
       (ff, 1.62 V, 70 C, high R and C), with a row at 1.98 V there. The top cell is built on
       conveyor_core_open, and its variant conveyor_open brings out the OTA's reference, which
       the wake-up bench moves by 0 and +-3 mV while it drives pd and swap_clk.
     - wakeup_time at four corners, wakeup_time_high_rc_high_supply, on the top cell with the
       routed sequencer. Met in R25, see the datasheet.
   * - DR13
     - serious
     - If the routed sequencer netlist came from the flow bench, the other benches would find
       no file in a fresh clone.
     - The Makefile runs the flow into build/flow and writes the routed netlist as SPICE
       instances of the kit's cells, taps and fills included, ahead of pytest and signoff. The
       flow bench only reads that run's reports.
     - A clean-clone .ci/run (R25).

Cases from a reading of the first release
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - RC1
     - serious
     - Wake-up at ff with high R and C misses at both supplies (202.0 us at 1.98 V, 202.6 us
       at 1.62 V, -100 nA, +3 mV OTA offset). The output creeps by 1.5 nA from 200 to
       500 us while the input has settled.
     - As DR12: the standing current through both mirrors, and the fourth corner.
     - wakeup_time, wakeup_time_high_rc_high_supply. Met in R13, as DR12.
   * - RC2
     - moderate
     - At ff_hot with zero cell current the output reads +82 pA, so the +-1 nA row reads
       -12.9 and +7.8 % even with 2 ms of settling.
     - The offset bench and its stretch row (at most 50 pA) at every corner. The gain bench
       settles 2 ms longer below 5 nA. Attempts on the schematic (R12): the standing current
       (+58 pA), a doubled standing current (+54 pA, not kept). The rest is the PMOS pair below saturation at
       low current at ff, 70 C, and charge that the swap edges move.
     - offset_stretch, gain_error_1na. The ±1 nA row is met at tt and ss_cold and misses at ff_hot (-7.7 to +6.8 %), and the offset reads +70.2 pA at ff_hot (R13). Both stay on the list of open items with their attempts.
   * - RC3
     - moderate
     - A ramp of the cell current through zero stalls at the class-B crossing, and the
       error of the output averaged over one swap period reaches 1.4 to 1.6 nA.
     - The crossing bench ramps the cell current from +20 to -20 nA over 4 ms and prints the
       worst per-period error and the stall time for the datasheet, with no limit.
     - crossing_error, crossing_stall. Measured in R13: 1.90 nA and 180.5 us at tt, 2.93 nA and 295.5 us at ss_cold, 0.56 nA and 61.0 us at ff_hot.
   * - RC4
     - moderate
     - Crossings of the specification's ranges not yet run: ss at 1.98 V and 0 C with high R
       and C, ff at 1.62 V and 0 C with low R and C, tt with high and with low R and C, and
       the fourth corner.
     - Run once outside CI, every transistor bench and each block's shortest bench.
     - R14 and R13 (the fourth corner). Every binding row met at every crossing, nominal devices, drawn cells extracted: worst wake-up 159.2 us, worst loop margin 60.5 degrees (ff, 1.62 V, 0 C).

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - BR1
     - serious
     - A chopped OTA at the swap clock makes ``sense`` follow the chopped offset, so each
       chopper edge moves 2 pC per mV through the followers in step with one gain state of
       each mirror, 1 to 2 % per mV at 100 nA, and leaves the OTA's white noise.
     - The OTA stays unchopped. The noise is attacked in the OTA's devices where the noise
       bench's per-device summary points.
     - input_noise_stretch and the noise bench's summary. Not built in this step: the OTA is
       unchanged, and the stretch row stays open at 11.3 pA (R31).
   * - BR2
     - serious
     - In power-down at ff_hot the IP draws 26.1 nA from ``vref`` besides 3.5 nA from
       ``vdd``, 29.7 nA in all against 20 nA (R30).
     - The followers have a gate each. In power-down the OTA holds ``gate_p`` at ``vdd``
       and the follower clamps ``gate_n`` to ``vss``, so Mn and Mp are off with ``sense`` at
       ``vref``. The pdcurrent bench counts what ``vdd`` supplies and what the IP draws from
       ``vref`` and ``out``.
     - pd_current at ff_hot. Met in R31: 2.80 nA, none of it from ``vref``.
   * - BR3
     - serious
     - On a mismatched part the raw output alternates every half period, so the wake-up
       judged on the one-period average comes near 233 us, and the locked row has no
       samples.
     - The locked row stays. The half-period step and the averaged wake-up are figures of
       the project's own on 10 samples at tt and ss_cold, from a short deck, and the
       datasheet's advice is to integrate whole swap periods.
     - mismatch_step, mismatch_averaged_settle (stretch, no limit). In R31 the step is -6.68
       to +4.92 % and the averaged wake-up 211.0 to 236.4 us over 10 samples at tt and
       ss_cold.
   * - BR4
     - serious
     - Every new extracted leaf and new row adds CPU time against 14,400 CPU-seconds for 30
       minutes on 8 cores.
     - One gain run is timed before landing and the whole run's CPU is stated in the README.
     - The clean-clone ``.ci/run`` time. R31 took 18 min 49 s and 123 min of CPU on 8 cores;
       one gain run at ff_hot takes about 20 s of CPU (R30).
   * - BR5
     - serious
     - A macro that labels a fixed list of pins drops any pin that a new mode adds.
     - The macro labels every pin of the top cell at its edge, in the GDS and the LEF.
     - Not built in this step (the macro comes after every analog leaf is drawn).

Cases from a reading of the third release
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - RC5
     - serious
     - The IP draws 26 nA from ``vref`` in power-down at ff_hot, which the power-down row
       did not count.
     - As BR2.
     - pd_current. Met in R31: 2.80 nA.
   * - RC6
     - serious
     - A mismatched part's output steps by up to 10 % of the input every half period, and
       its raw wake-up never settles within 1 % in 12 of 20 runs at tt.
     - As BR3. The datasheet no longer advises blanking 2 us after each edge, which holds
       for nominal devices only.
     - mismatch_step, mismatch_averaged_settle. Printed in R31, as BR3.
   * - RC7
     - serious
     - With 80 nA at ``ibias`` the wake-up at ss_cold reads 206 us, and one record is
       outside 1 % 5.6 us after a swap edge (R30 on the third release's circuit).
     - The reference current is 80 to 120 nA in the operating conditions, with rows of the
       project's own at both ends. On the class-AB followers with the standing current the
       same case reads 149.6 us.
     - gain_reference_low, gain_reference_high, wakeup_reference_low,
       wakeup_reference_high. Met in R31: gain -0.10 to +0.03 %, wake-up 159.3 us worst
       (ss_cold, 80 nA).
   * - RC8
     - moderate
     - ``make gain`` stops on a fresh clone, because it builds the netlists alone.
     - The target builds the netlists, layouts and the sequencer flow that it simulates.
     - ``make gain`` on a fresh clone (R33).
   * - RC9
     - moderate
     - The wake-up and excursion benches release ``pd`` only in a high clock phase, so
       ``connect`` always rises on a rising edge.
     - Both benches also release ``pd`` just after and just before a falling edge, where
       ``connect`` rises on a falling edge and the swap starts 150 us after the connection.
     - wakeup_time, we_excursion. Met in R31: wake-up 148.5 us worst, excursion -0.26 to
       +1.31 mV.
   * - RC10
     - minor
     - Comments that the sources contradict: mirror_n's tail floor, R_iso at tt, and the
       enable delay bench's hand-run lines.
     - mirror_n's floor was measured at 16 to 18 nA (the W = 1 model bin of pfet_01v8 is
       stronger per um than W = 4, so MFT copies about 0.7 of the floor), R_iso reads
       5.5 kOhm, and the enable delay bench lost its own library and supply lines.
     - Read in the sources.
   * - RC11
     - moderate
     - The datasheet gave the third release's loop band, no Rs or cell current for the supply
       rejection, and no edge time for ``swap_clk`` and ``pd``.
     - Each stated as measured on this circuit (R36).
     - Read in the datasheet and README.
