# Bidirectional current conveyor for SKY130

This is an amperometric front end for a three-electrode sensor on the SKY130 process. It
holds the working electrode (`we`) at half supply (`vref`) and copies the sensor's redox
current, sourced or sunk, to a high-impedance output (`out`) for an on-chip ADC, with no
DC offset current added. A folded-cascode OTA drives an NMOS and a PMOS source follower in
its feedback loop, and two regulated-cascode mirrors copy the follower currents to the
output. The followers work in class AB: a replica stack between their gates holds 2 to 6 nA (R30)
through both, so the loop keeps its gain where the cell current changes sign. A standing
current of a few nA also leaves the PMOS mirror's input and enters the NMOS mirror's input
through one floating stack, so the idle mirror never turns off at large currents. Both
mirrors copy both currents, so they cancel at the output. The critical pair of each mirror
is swapped by a 10 kHz clock (dynamic element matching), so the pair's mismatch cancels over
whole swap periods.

The top cell `conveyor` adds a power-down pin `pd` and the clock pin `swap_clk`. A
three-flop sequencer, synthesized and routed with the kit's stock OpenROAD flow and simulated
as the kit's cells, connects the electrode at the second clock edge after `pd` falls and then
starts the swap. An analog enable delay drops the bias 94.7 to 145.9 ns after `pd` rises
(R31). A real-number SystemVerilog model, whose parameters come from block simulations at
each corner, runs the long records.

```
            ┌─────┐ gate  ┌────┐ drain ──► mirror_p input ─┐  ┌──────────┐
 vref ─────►│ ota ├──────►│ Mn │                           ├─►│ mirror_p ├─┐
 sense ────►│     │       │ Mp │ drain ──► mirror_n input ─┘  │ mirror_n ├─┴──► out
            └─────┘       └─┬──┘                              └────▲─────┘
                            │ sense                                │ phases
            vref ── S_PRE ──┤                             swap_driver ◄── swap
                            └── R_iso ── S_WE ──┬── we
                                  vref ── S_HOLD┘
 ibias ──► bias ──► every block
 pd, swap_clk ──► sequencer ──► connect, swap        pd ──► enable_delay ──► bias_en
```

The datasheet, `doc/datasheet.rst`, is the user guide: pins, operating conditions,
integration, the full results table with each figure's limit, corners, source and run, and
the curves.

## Results

Every transistor row marked "extracted" simulates the top cell (or, for supply rejection,
noise and the loop, the core) with both mirrors and the swap driver from their extracted
layouts (capacitance only), the sequencer as the routed kit cells, and every other block from
its schematic, in ngspice. "Schematic" means the block alone from its schematic. The table
gives the worst figure over the four corners of run R31 (`.ci/run` in a fresh clone). The datasheet gives each corner and each source. Rows that are not met are
listed with their reasons in `signoff/pending`.

| Row | Limit | Worst figure | Where | Status | Source |
|---|---|---|---|---|---|
| Gain error at +-100 nA, 8 whole swap periods, 10 mismatch samples, out at 0.5 and 1.1 V | within +-1.5 % | -0.21 to +0.29 % | ff_hot, ss_cold | met | extracted |
| Gain error at +-100 nA, nominal devices (function rows) | within +-1.5 % | -0.11 to +0.02 % | ff_hot | met | extracted |
| Gain error at +-100 nA with 80 nA at ibias (ss_cold, ff_hot_high_rc) and 120 nA (ff_hot), nominal devices (rows of the project's own) | within +-1.5 % | -0.10 to +0.03 % | ff_hot, 120 nA | met | extracted |
| Working-electrode supply rejection, 1 Hz to 100 kHz, at +-100 nA and 10 nA with Rs 1 kOhm (lower, close to the limit, at +350 nA, and below it with Rs 10 kOhm, see the datasheet) | at least 46 dB | 52.4 dB | ss_cold | met | extracted |
| Input-referred noise, 1 Hz to 1 kHz at 10 nA, estimated from .noise in both swap states | at most 20 pA | 11.3 pA | ff_hot | met | extracted |
| Wake-up to 1 % of the final output from pd falling, pd released in both clock phases just after and just before an edge, OTA offset 0 and +-3 mV | at most 200 us | 148.5 us | ss_cold | met | extracted |
| Wake-up at ff, 1.98 V, 70 C, high R and C (row of the project's own) | at most 200 us | 144.4 us | ff_hot_high_rc | met | extracted |
| Wake-up with 80 nA at ibias (ss_cold, ff_hot_high_rc) and 120 nA (ff_hot) (rows of the project's own) | at most 200 us | 159.3 us | ss_cold, 80 nA | met | extracted |
| Working-electrode excursion at the wake-up and power-down edges | within +-20 mV | -0.26 to +1.31 mV | ff_hot, ss_cold | met | extracted |
| Power-down current: what vdd supplies and what the IP draws from vref and out, reference source and routed sequencer included | at most 20 nA | 2.80 nA (analog 1.11, logic 1.70, vref 0.00) | ff_hot | met | extracted |
| Quiescent power, swap running, reference source included | at most 12 uW | 5.10 uW | tt | met | extracted |
| Loop phase margin, +-10 pA to +-350 nA, Rs 100 Ohm to 10 kOhm at Cdl 1 nF (below 45 deg at lower Cdl, see the datasheet), and before connection | at least 45 deg | 52.9 deg | ff_hot, 3 nA | met | extracted |
| Mirrors' regulation-loop phase margin | at least 45 deg | 60.6 deg | ff_hot, 350 nA | met | extracted |
| Model against transistors, averaged gain at +-100 nA | within +-0.5 % | +0.032 % | ff_hot | met | model and extracted |
| Model against transistors on 3 mismatch samples at tt (row of the project's own) | within +-0.5 % | -0.38 to +0.22 % | tt | met | model and extracted |
| Model's own gain error at +-100 nA (row of the project's own) | within +-1.5 % | -0.080 % | ff_hot | met | model |
| Sequencer bench failures, and unknown outputs after reset | 0 and 0 | 0 and 0 | Icarus | met | RTL in the model, and the routed netlist |
| Routed sequencer: setup slack (slow), hold slack (fast), violations | at least 0, 0, at most 0 | 18.3 ns, 0.31 ns, 0 | flow | met | routed layout |
| bias_en delay after pd rises (row of the project's own), 1.62 and 1.98 V | 50 to 250 ns | 94.7 to 145.9 ns | ff_hot, ss_cold | met | schematic |
| Gain error at +-1 nA, nominal devices (stretch) | within +-5 % | -7.29 to +6.93 % | ff_hot | missed at ff_hot and ff_hot_high_rc | extracted |
| Input-referred noise (stretch) | at most 8 pA | 11.3 pA | ff_hot | missed | extracted |
| Output current at zero cell current (stretch of the project's own) | within +-10 pA | +71.1 pA | ff_hot | missed at ff_hot, ff_hot_high_rc and tt | extracted |
| Worst error over one swap period on a +20 to -20 nA ramp (stretch of the project's own) | at most 0.5 nA | 0.43 nA | ff_hot | met | extracted |
| Time within 0.3 nA of zero on that ramp, 60 us for an ideal conveyor (stretch of the project's own) | at most 100 us | 60.3 us | ff_hot | met | extracted |
| Mismatched part: half-period step, in percent of +100 nA, 10 samples (no limit) | none | -6.68 to +4.92 % | ss_cold | printed | extracted |
| Mismatched part: wake-up of the output averaged over one swap period, 10 samples (no limit) | none | 211.0 to 236.4 us | ss_cold | printed | extracted |

The planted faults were all caught in R31: the half-width pair finger (function_typical
+3.76 %), the grounded standing-source stack (the model's gain error -4.6 to -7.9 % at every
corner), connect at the first clock edge (19 failed checks of the sequencer bench), and the
exchanged crossbar gates in mirror_n's layout (its LVS).

The quiescent power row counts what `vdd` supplies alone. What the IP draws from `vref` while
awake (the standing source's two replica currents, about 20 nA into the pin and about 20 nA
out of it) is not yet counted in that figure and was not measured in this step.

The mismatched part's raw output steps every half swap period by up to 6.7 % of the input,
so an ADC behind the conveyor must integrate whole swap periods. Its one-period average
settles within 1 % 211 to 236 us after the request, about one period after the raw output,
while the locked wake-up row (nominal devices, raw output with 2 us blanked after each swap
edge) reads 148.5 us at worst.

Each drawn cell has its own configuration of kind analog, which runs DRC (KLayout and
Magic), LVS and extraction, and one row on the mirror with the swap driver alone.

| Cell | Size | Area | Copy error at 100 nA, 10 samples, three corners (limit +-1.5 %) | Run |
|---|---|---|---|---|
| mirror_p | 43.73 x 42.08 um | 1840 um² | -0.10 to +0.16 %, worst at ss_cold | R31 |
| mirror_n | 24.16 x 48.67 um | 1176 um² | -0.31 to +0.08 %, worst at ss_cold | R31 |
| swap_driver | 42.66 x 7.03 um | 300 um² | checked in both configurations | R31 |

![PMOS mirror](doc/mirror_p.png)

The pictures `doc/mirror_p.png`, `doc/mirror_n.png` and `doc/swap_driver.png` are written by
`make pictures` (scripts/layout_png.py in KLayout).

### Corner crossings

Every transistor bench and each block's own bench ran once outside CI at the crossings that
the specification's ranges allow (R14, nominal devices, drawn cells extracted, on the second
release's core with the benches driving its enables), and the fourth corner runs in CI. Every binding row is met at each of them. The quiescent and
power-down rows, whose limits hold at tt and at ff_hot, are printed here for reference.
These crossings were not run again on the class-AB followers of this step (R31 runs the four
corners of the configuration only), so the table below describes the second release's
circuit.

| Crossing | Gain error at +-100 nA | Supply rejection | Noise | Wake-up | Excursion | Loop margin | Mirror loop margin | Power-down current | Quiescent power | Offset |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, 0 C, high R and C | -0.024 to +0.012 % | 57.6 dB | 9.3 pA | 159.2 us | -0.22 to +0.30 mV | 65.9 deg | 65.8 deg | 0.96 nA | 5.60 uW | +25.0 pA |
| ff, 1.62 V, 0 C, low R and C | -0.038 to -0.000 % | 56.3 dB | 9.6 pA | 146.2 us | -0.26 to +0.30 mV | 60.5 deg | 61.0 deg | 0.74 nA | 4.45 uW | +29.9 pA |
| tt, high R and C | -0.039 to +0.008 % | 57.5 dB | 9.8 pA | 152.6 us | -0.15 to +0.41 mV | 65.7 deg | 65.0 deg | 0.85 nA | 5.06 uW | +30.3 pA |
| tt, low R and C | -0.040 to +0.006 % | 57.5 dB | 10.1 pA | 147.3 us | -0.15 to +0.41 mV | 64.7 deg | 62.1 deg | 0.85 nA | 5.06 uW | +29.8 pA |

The +-1 nA gain error at these crossings is within -2.5 and +2.2 %, the crossing error 2.89
nA or less and the stall 288 us or less. The OTA, bias and follower block benches and both
mirrors' block benches (-0.025 to -0.003 % at 100 nA) ran at every crossing. The bias and
follower bench sets its own temperature for hand runs, so at the two 0 C crossings it ran
from a copy without that line.

With the top cell, the excursion bench, which wakes the conveyor and powers it down through
the routed sequencer, and the enable delay's bench ran again at the same four crossings
(R27). The excursion stayed within -0.27 and +0.96 mV, and bias_en fell 75.8 to 145.9 ns
after pd, the shortest at ff, 0 C, 1.98 V.

## Runs

The runs that the figures in this repository name:

| Run | What was run | Where |
|---|---|---|
| R0 | `signoff sim signoff/conveyor.toml BENCH --corner C` on single benches while designing, on the commits from 8980c38 to 83bfcb2 and their working copies | design notes |
| R1 | `ngspice -b` on the OTA's block bench at tt, on its drafts before commit 1dd29b2 | design notes |
| R2 | the block benches `bias_follower.sp` and `mirrors.sp`, by hand at tt, ss (1.62 V, 0 C) and ff (1.98 V, 70 C), on commits 87126df and 1dd29b2 | design notes |
| R3 | `signoff run signoff/conveyor.toml` on commit 1dd29b2 | design notes, design review |
| R4 | `signoff sim signoff/conveyor.toml wakeup loop --corner ss_cold,tt,ff_hot` on commit 1e12f3a | design notes |
| R5 | `signoff run signoff/conveyor.toml` on commit 0de3288, 2 min 49 s on 8 cores | design notes, design review |
| R6 | `make gain` on commit 0de3288, which wrote the first release's `doc/gain_tt.png` | first release's results |
| R7 | `.ci/run` in a fresh clone of commit fbd260d beside a read-only copy of the shared folder, with an empty HOME: 63 tests passed, `SIGNOFF OPEN`, 2 min 45 s | closing check of the first cut |
| R8 | `signoff sim` of every bench at ff_hot with vdd = 1.62 V, nominal devices, on the circuits of commit 0de3288: every binding row met | first release's corner crossings |
| R9 | `signoff sim` of every bench at ss_cold with 70 C, nominal devices, on the circuits of commit 0de3288: every binding row met | first release's corner crossings |
| R10 | `signoff sim` of every bench at ss with low R and C (1.62 V, 0 C) and ff with high R and C (1.98 V, 70 C), on the circuits of commit 0de3288: every binding row met but the wake-up, 202.0 us at ff with high R and C | design notes, design review |
| R11 | `.ci/run` in a fresh clone of commit 1c5f1fe, the same way: 63 tests passed, `SIGNOFF OPEN`, 2 min 36 s | first release's results |
| R12 | `signoff sim` on single benches at one to four corners, and scratch probe decks (standing current, mirror currents, swap held or at 5 kHz, the PMOS mirror's block bench with the swap held), on the schematic mirrors of commits a9ed679 to 49cb226 and their working copies | design notes, design review |
| R13 | `signoff run signoff/conveyor.toml` on commit 475343d (both mirrors and the swap driver extracted), 4 min 55 s on 8 cores: every binding transistor row met at four corners, the planted circuit fault caught | these tables, `signoff/pending`, design review |
| R14 | `signoff sim` of every transistor bench and each block's bench, nominal devices, at four crossings in a scratch configuration that adds them, on the circuits of commit 475343d | corner crossings |
| R15 | `.ci/run` in a fresh clone of commit 57c7705 beside a read-only copy of the shared folder, with an empty HOME: 100 tests passed; `SIGNOFF OPEN` on the conveyor with every binding transistor row met at four corners and the planted circuit fault caught; `SIGNOFF PASS` on mirror_n, with the planted layout fault caught by its LVS, and on mirror_p; 5 min 28 s on 8 cores | drawn cells, closing check |
| R16 | `make gain` on commit 475343d, mirrors extracted, which wrote `doc/gain_tt.png`: +0.006 % at +100 nA and -0.038 % at -100 nA, out at 0.8 V | this page |
| R17 | `.ci/run` in a fresh clone of commit 9f4be43 (the measurements' shared column check and documents only changed since R15), the same way: 101 tests passed, every conveyor and mirror figure equal to R15's, the same verdicts and both planted faults caught, 6 min 19 s on 8 cores | closing check |
| R18 | `make flow`, and `signoff sim` of the flow and logic benches in a scratch configuration, while the flow was set up, on the working copies after commit d691aac | design notes |
| R19 | `make curves` (the PNGs of the supply rejection, noise and wake-up at tt), and `signoff sim signoff/conveyor.toml BENCH --corner C --samples 0` on the top cell's gain (tt), wake-up (tt, ss_cold), excursion (tt), power-down (ff_hot) and power (tt) benches, the enable delay's bench at four corners and two supplies, and the model bench at each corner in a scratch configuration, on the working copies of commits 7c747c9 and 64ee946 | datasheet |
| R20 | `signoff run signoff/conveyor.toml -j 5` on commit 64ee946, beside other runs: 8 of the 120 gain runs gave no figure, because the swap started late | design notes |
| R21 | probe decks of the sequencer alone and inside the gain bench at ff_hot, then `signoff sim` of the gain bench at reltol 1e-4 with 10 mismatch samples at tt and ss_cold and 3 at ff_hot, and of the offset bench at ff_hot, on the working copy of commit cbd7ce6 | design notes |
| R22 | `signoff run signoff/conveyor.toml -j 5` on commit cbd7ce6, beside other runs, with the model's block decks edited while it ran: every transistor row met, the model rows gave no figure | not cited for figures |
| R23 | `make sweep` on the working copy of commit cbd7ce6 with the model's offset taken with the swap running, as committed in b19ce77: `doc/gain_sweep.png`, `doc/gain_sweep.csv` | datasheet |
| R24 | `make cv` on the same working copy: `doc/cv.png`, `doc/cv_crossing.csv` | datasheet |
| R25 | `.ci/run` in a fresh clone of commit dc451a6 beside a read-only copy of the shared folder, with an empty HOME, while the electrode range (R26) and the crossings (R27) ran beside it: 336 tests passed; `SIGNOFF PASS` on the conveyor (every row met, the stretch rows printed, all three circuit and logic faults caught), on mirror_n (its layout fault caught by LVS) and on mirror_p; 22 min 47 s | results, datasheet, design review |
| R26 | `make electrode-range` on the working copies of commits cbd7ce6 to dc451a6, with its ss_cold wake-up sweep run again at reltol 1e-4 and the table written from the runs by `scripts/electrode_range.py --skip-runs`: `doc/electrode_range.csv` | datasheet |
| R27 | `signoff sim` of the excursion bench (wake-up and power-down of the top cell with the routed sequencer) and the enable delay's bench at the four crossings of R14, nominal devices, on commit dc451a6: excursion within -0.27 and +0.96 mV, enable delay 75.8 to 145.9 ns | corner crossings |
| R28 | `.ci/run` in a fresh clone of commit b964a88 (documents, the list of open items, a Makefile comment and the enable delay bench's hand-run lines changed since R25) beside a read-only copy of the shared folder, with an empty HOME, on an otherwise idle machine: 336 tests passed, every conveyor and mirror figure equal to R25's, `SIGNOFF PASS` on all three configurations with all four planted faults caught, 18 min 46 s on 8 cores | closing check |
| R29 | `.ci/run` in a fresh clone of commit 6d74b98 (documents, a Makefile comment and two reason texts in the enable delay's schematic changed since R28) the same way, on an otherwise idle machine: 336 tests passed, every figure equal to R25's, `SIGNOFF PASS` on all three configurations with all four planted faults caught, 18 min 26 s on 8 cores | closing check |
| R30 | `signoff sim signoff/conveyor.toml BENCH --corner C --samples 0` on single benches at one to four corners, in scratch folders, on the working copies after commit 5cd6290 (the class-AB follower and its drafts, the swap driver with identical final stages, the new benches), on HEAD's circuit for the baselines, and scratch decks of the follower and bias alone and of the extracted mirrors with held phases or dummy switches | design notes, design review, `signoff/pending` |
| R31 | `.ci/run` in a fresh clone of commit b03e3a6 beside a read-only copy of the shared folder, with an empty HOME, on an otherwise idle machine: 357 tests passed; `SIGNOFF PASS` on the conveyor (25 of 25 rows, all three circuit and logic faults caught), on mirror_n (its layout fault caught by LVS) and on mirror_p; 18 min 49 s on 8 cores | results, datasheet, design review |
| R32 | `make sweep` and `make cv` side by side on the working copy of commit b03e3a6, whose circuits and benches are those of R31: `doc/gain_sweep.png`, `doc/gain_sweep.csv`, `doc/cv.png`, `doc/cv_crossing.csv` | datasheet |
| R33 | `make gain` in a fresh clone of commit b03e3a6 with an empty HOME, which builds the netlists, layouts and sequencer flow first: exit 0, 1 min 47 s | design review |
| R34 | `.ci/run` in a fresh clone of commit f25d42c (documents, the list of open items and the model's records changed since R31) beside a read-only copy of the shared folder, with an empty HOME, on an otherwise idle machine: 357 tests passed, every figure equal to R31's, `SIGNOFF PASS` on all three configurations with all four planted faults caught, 19 min 7 s on 8 cores | closing check |
| R35 | `.ci/run` in a fresh clone of commit 6048cea (documents only changed since R34) beside a read-only copy of the shared folder, with an empty HOME: 357 tests passed, every figure equal to R31's, `SIGNOFF PASS` on all three configurations with all four planted faults caught, 20 min 23 s on 8 cores | closing check |
| R36 | simulations of the circuit of commit 6048cea, reported with the request to correct the electrode range, the supply rejection's conditions and the edge times, and not run again for that correction: the loop of the core at Cdl 0.5 nF (Rs 100 Ohm and 1 kOhm) and 0.2 nF (Rs 10 kOhm), -350 to +350 nA, at tt and ff_hot; the supply rejection with Rs 10 kOhm at +100 nA (tt, ss_cold, ff_hot) and with Rs 1 kOhm at +350 nA (ss_cold); the wake-up at ss_cold with Rs 10 kOhm at 1 nF and Rs 100 Ohm at 2 nF; the top cell's first swap edge with `swap_clk` and `pd` edges of 2 to 200 ns (ss_cold, ff_hot); on transistors, and the report does not say whether the mirrors were extracted | datasheet, README |
| R37 | `.ci/run` in a fresh clone of commit ea1c014 (documents only changed since R35) beside the shared folder, with an empty HOME: 357 tests passed, every stretch figure equal to R31's, `SIGNOFF PASS` on all three configurations with all four planted faults caught, 21 min 47 s on 8 cores | closing check |
| R38 | `signoff sim signoff/conveyor.toml loop --corner ff_hot --samples 0 --at cdl=2e-9` on commit ea1c014, mirrors and swap driver extracted: main loop 61.6 deg worst over the three Rs, the twelve currents and the pre-connect state, mirrors' loops 60.6 deg, 18 s | datasheet |

## Running it

On a fresh machine with the tools below, from the project's root:

| Command | What it does |
|---|---|
| `make gain` | the main job: the `gain` bench at the typical corner, printing the gain error at +100 nA and -100 nA, and writing `doc/gain_tt.png` (output and input current over the eight averaged swap periods) |
| `make flow` | runs the stock OpenROAD flow on `rtl/sequencer.sv` into `build/flow/` and writes the routed sequencer as SPICE instances of the kit's cells (`build/flow/sequencer.spice`) |
| `make layouts` | runs the Magic scripts in `layout/` and writes the drawn cells' GDS to `build/layout/` |
| `make pictures` | writes the layout pictures in `doc/` from that GDS |
| `make curves` | runs the supply rejection, noise and wake-up benches at tt and writes `doc/psrr_tt.png`, `doc/noise_tt.png` and `doc/wakeup_tt.png` |
| `make sweep` | the model's gain error from 10 pA to 350 nA with the transistors' figures at 1, 10, 100 and 350 nA, `doc/gain_sweep.png` and `doc/gain_sweep.csv` |
| `make cv` | the model's cyclic-voltammetry record and its crossing against the transistors' crossing bench, `doc/cv.png` and `doc/cv_crossing.csv` |
| `make electrode-range` | the wake-up and loop benches over a grid of Cdl and Rs, `doc/electrode_range.csv` (over an hour on two cores, R26, last run on the third release's circuit) |
| `make test` | the tests: the pytest suite, then `signoff run` on each configuration in `signoff/` (the conveyor, mirror_n and mirror_p) |

Run R31, the whole `.ci/run` in a fresh clone on an otherwise idle machine, took 18 min 49 s
on 8 cores (123 min of CPU, against 240 min for 30 minutes on 8 cores), of which signoff's
transistor rows took 14.5 min. One gain run of the class-AB circuit at ff_hot takes about
20 s of CPU at reltol 1e-4 (R30), against 40 s allowed. The wake-up bench is the largest
single cost: each of its 16 runs holds 12 transients (four release times, three OTA offsets)
and takes about 110 s of CPU (R30).

`make test` needs `signoff`, the project's sign-off command, which is installed on the
project's machines and is not part of this repository. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`. The build and tests also need xschem, Magic, ngspice,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, by default
`/opt/orfs/flow`), the SKY130 kit under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt`. `.ci/run` installs the packages and runs `make test`.

## Pins

| Pin | Type | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | analog in | working-electrode potential, vdd/2 |
| we | analog | working electrode |
| out | analog out | output current, held between 0.5 and 1.1 V by the ADC |
| ibias | analog in | 100 nA into the pin from the platform's PMOS source; the path opens in power-down |
| swap_clk | digital in | 10 kHz, 50 % duty, edges of 2 ns or faster, running while the IP wakes and works |
| pd | digital in | power-down, asserted high, edges of 2 ns or faster; power-down needs no clock |

`conveyor_open` is the same cell with the OTA's reference brought out as a ninth pin
(`ota_ref`), which the wake-up bench moves to stand for the OTA's offset. The core
`conveyor_core` has `bias_en`, `connect` and `swap` in place of `pd` and `swap_clk`, and the
supply rejection, noise and loop benches drive it with static enables.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells: bias, ota, follower, standing_source, mirror_n, mirror_p, swap_driver, enable_delay |
| `layout/` | the Magic scripts that draw mirror_n, mirror_p and swap_driver from the kit's device generators |
| `rtl/` | the sequencer, synthesizable SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and hooks |
| `spice/` | the assemblies `conveyor_core` and `conveyor`, hand-written SPICE |
| `model/` | the real-number model of the conveyor and its testbench |
| `benches/` | the ngspice benches that signoff runs, their fixture, `blocks/` with each block's own bench, `model/` with the model's block simulations and `logic/` with the sequencer's SystemVerilog benches |
| `scripts/` | the product measurements and tools: swap-period averaging, wake-up settle, offset, crossing, the model bench and its records, the logic and flow benches, the routed-netlist writer, the electrode range and the plots |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the noise-method known answer, and the planted faults in `tests/faults/` |
| `signoff/` | the conveyor's configuration with its locked limits, one configuration of kind analog for each drawn mirror, and the list of open items |
| `doc/` | the datasheet, the design review table, the design notes, the plots and the layout pictures |

Each block bench in `benches/blocks/` but the enable delay's runs by hand after
`make netlists`, from its folder: `ngspice -b ota.sp` (or `bias_follower.sp`, `mirrors.sp`).
The enable delay's bench is a sign-off deck, which takes its models, supply and temperature
from signoff: `signoff sim signoff/conveyor.toml enable_delay --corner tt`.
