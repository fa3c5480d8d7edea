# Bidirectional current conveyor for SKY130

This is an amperometric front end for a three-electrode sensor on the SKY130 process. It
holds the working electrode (`we`) at half supply (`vref`) and copies the sensor's redox
current, sourced or sunk, to a high-impedance output (`out`) for an on-chip ADC, with no
DC offset current added. A folded-cascode OTA drives an NMOS and a PMOS source follower in
its feedback loop, and two regulated-cascode mirrors copy the follower currents to the
output. A standing current of a few nA leaves the PMOS mirror's input and enters the NMOS
mirror's input through one floating stack, so the idle mirror never turns off. Both mirrors
copy it, so it cancels at the output. The critical pair of each mirror is swapped by a
10 kHz clock (dynamic element matching), so the pair's mismatch cancels over whole swap
periods.

```
            ┌─────┐ gate  ┌────┐ drain ──► mirror_p input ─┐  ┌──────────┐
 vref ─────►│ ota ├──────►│ Mn │                           ├─►│ mirror_p ├─┐
 sense ────►│     │       │ Mp │ drain ──► mirror_n input ─┘  │ mirror_n ├─┴──► out
            └─────┘       └─┬──┘                              └────▲─────┘
                            │ sense                                │ phases
            vref ── S_PRE ──┤                             swap_driver ◄── swap
                            └── R_iso ── S_WE ──┬── we
                                  vref ── S_HOLD┘
 ibias ──► bias ──► every block                     bias_en, connect, swap: core pins
```

## Results

Every transistor row simulates both mirrors and the swap driver from their extracted layouts
(capacitance only), and every other block from its schematic, in ngspice. The run names are
listed below the tables. Rows that are not met are listed with their reasons in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_high_rc | Status | Run |
|---|---|---|---|---|---|---|---|
| Gain error at +-100 nA, 8 whole swap periods, 10 mismatch samples, out at 0.5 and 1.1 V | within +-1.5 % | -0.09 to +0.14 % | -0.09 to +0.16 % | -0.24 to +0.19 % | | met, extracted | R13 |
| Gain error at +-100 nA, nominal devices (function rows) | within +-1.5 % | -0.04 to +0.01 % | -0.02 to -0.00 % | -0.11 to +0.03 % | -0.09 to +0.01 % | met, extracted | R13 |
| Working-electrode supply rejection, 1 Hz to 100 kHz, at +-100 nA and 10 nA | at least 46 dB | 57.5 dB | 51.3 dB | 59.2 dB | 57.3 dB | met, extracted | R13 |
| Input-referred current noise, 1 Hz to 1 kHz at 10 nA, estimated from .noise in both swap states | at most 20 pA | 10.0 pA | 9.6 pA | 10.9 pA | 10.6 pA | met, extracted | R13 |
| Wake-up to 1 % of the final output at +-100 nA, both clock phases, OTA offset 0 and +-3 mV | at most 200 us | 150.1 us | 160.0 us | 138.5 us | 146.3 us (145.5 us at 1.98 V) | met, extracted | R13 |
| Working-electrode excursion at the wake-up and power-down edges, cell at rest | within +-20 mV | -0.15 to +0.41 mV | -0.26 to +0.14 mV | -0.30 to +0.80 mV | -0.24 to +0.55 mV | met, extracted | R13 |
| Power-down supply current, reference source and three kit flops included | at most 20 nA | | | 3.9 nA (analog 1.8, logic 2.1) | | met, extracted | R13 |
| Quiescent power, swap running, reference source included | at most 12 uW | 5.06 uW | | | | met, extracted | R13 |
| Loop phase margin at +-10 pA to +-350 nA, Rs 100 Ohm to 10 kOhm, and before connection | at least 45 deg | 63.8 deg | 65.8 deg | 64.5 deg | 65.0 deg | met, extracted | R13 |
| Mirrors' regulation-loop phase margin at +-10 pA to +-350 nA | at least 45 deg | 65.0 deg | 67.0 deg | 60.5 deg | 65.8 deg | met, extracted | R13 |
| Gain error at +-1 nA, nominal devices (stretch) | within +-5 % | -2.4 to +2.2 % | -0.6 to +0.6 % | -7.7 to +6.8 % | -5.4 to +4.8 % | missed at ff | R13 |
| Input-referred current noise (stretch) | at most 8 pA | 10.0 pA | 9.6 pA | 10.9 pA | 10.6 pA | missed | R13 |
| Output current at zero cell current (stretch of the project's own) | within +-50 pA | +30.1 pA | +17.8 pA | +70.2 pA | +48.5 pA | missed at ff_hot | R13 |
| Worst per-period error on a +20 to -20 nA ramp over 4 ms (no limit) | | 1.90 nA | 2.93 nA | 0.56 nA | 0.57 nA | measured | R13 |
| Time the electrode current stays within 0.3 nA of zero on that ramp, 60 us ideal (no limit) | | 180.5 us | 295.5 us | 61.0 us | 61.4 us | measured | R13 |
| Model against transistors, sequencer bench, reset test, flow slack and violations | | | | | | not built yet | |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff,
1.98 V, 70 C, low R and C) and the project's own fourth corner ff_hot_high_rc (ff, 1.62 V,
70 C, high R and C), where the first release's wake-up was slowest. The wake-up at
1.98 V is a row of its own at that corner. The offset at ss_cold includes 12 pA of electrode
current that is still settling (the bench prints it as input_pa). At the main job's output
voltage of 0.8 V the gain error at tt is +0.006 % at +100 nA and -0.038 % at -100 nA (R16).

Each drawn cell has its own configuration of kind analog, which runs DRC (KLayout and
Magic), LVS and extraction, and one row on the mirror with the swap driver alone.

| Cell | Size | Area | Copy error at 100 nA, 10 samples, three corners (limit +-1.5 %) | Run |
|---|---|---|---|---|
| mirror_p | 43.73 x 42.08 um | 1840 um² | -0.10 to +0.16 %, worst at ss_cold | R15 |
| R17 | `.ci/run` in a fresh clone of commit 9f4be43 (the measurements' shared column check and documents only changed since R15), the same way: 101 tests passed, every conveyor and mirror figure equal to R15's, the same verdicts and both planted faults caught, 6 min 19 s on 8 cores | closing check |
| mirror_n | 24.16 x 48.67 um | 1176 um² | -0.31 to +0.08 %, worst at ss_cold | R15 |
| swap_driver | 42.66 x 7.03 um | 300 um² | checked in both configurations | R15 |

![PMOS mirror](doc/mirror_p.png)

The pictures `doc/mirror_p.png`, `doc/mirror_n.png` and `doc/swap_driver.png` are written by
`make pictures` (scripts/layout_png.py in KLayout). Extraction moved the figures little
(R12 on the schematic against R13 extracted): the worst nominal gain error from -0.09 to
-0.11 %, the worst mirror loop margin from 62.5 to 60.5 degrees, the worst loop margin from
63.7 to 63.8 degrees, and the worst wake-up from 157.5 to 160.0 us. The offset at ff_hot
rose from +57 to +70 pA.

### Corner crossings

Every transistor bench and each block's own bench ran once outside CI at the crossings that
the specification's ranges allow (R14, nominal devices, drawn cells extracted), and the
fourth corner runs in CI (R13). Every binding row is met at each of them. The quiescent and
power-down rows, whose limits hold at tt and at ff_hot, are printed here for reference.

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
| R16 | `make gain` on commit 475343d, mirrors extracted, which wrote `doc/gain_tt.png`: +0.006 % at +100 nA and -0.038 % at -100 nA, out at 0.8 V | this page |
| R8 | `signoff sim` of every bench at ff_hot with vdd = 1.62 V, nominal devices, on the circuits of commit 0de3288: every binding row met | first release's corner crossings |
| R9 | `signoff sim` of every bench at ss_cold with 70 C, nominal devices, on the circuits of commit 0de3288: every binding row met | first release's corner crossings |
| R10 | `signoff sim` of every bench at ss with low R and C (1.62 V, 0 C) and ff with high R and C (1.98 V, 70 C), on the circuits of commit 0de3288: every binding row met but the wake-up, 202.0 us at ff with high R and C | design notes, design review |
| R7 | `.ci/run` in a fresh clone of commit fbd260d beside a read-only copy of the shared folder, with an empty HOME: 63 tests passed, `SIGNOFF OPEN`, 2 min 45 s | closing check of the first cut |
| R11 | `.ci/run` in a fresh clone of commit 1c5f1fe, the same way: 63 tests passed, `SIGNOFF OPEN`, 2 min 36 s | first release's results |
| R12 | `signoff sim` on single benches at one to four corners, and scratch probe decks (standing current, mirror currents, swap held or at 5 kHz, the PMOS mirror's block bench with the swap held), on the schematic mirrors of commits a9ed679 to 49cb226 and their working copies | design notes, design review |
| R13 | `signoff run signoff/conveyor.toml` on commit 475343d (both mirrors and the swap driver extracted), 4 min 55 s on 8 cores: every binding transistor row met at four corners, the planted circuit fault caught | these tables, `signoff/pending`, design review |
| R14 | `signoff sim` of every transistor bench and each block's bench, nominal devices, at four crossings in a scratch configuration that adds them, on the circuits of commit 475343d | corner crossings |
| R15 | `.ci/run` in a fresh clone of commit 57c7705 beside a read-only copy of the shared folder, with an empty HOME: 100 tests passed; `SIGNOFF OPEN` on the conveyor with every binding transistor row met at four corners and the planted circuit fault caught; `SIGNOFF PASS` on mirror_n, with the planted layout fault caught by its LVS, and on mirror_p; 5 min 28 s on 8 cores | drawn cells, closing check |

## Running it

On a fresh machine with the tools below, from the project's root:

| Command | What it does |
|---|---|
| `make gain` | the main job: the `gain` bench at the typical corner, printing the gain error at +100 nA and -100 nA, and writing `doc/gain_tt.png` (output and input current over the eight averaged swap periods) |
| `make layouts` | runs the Magic scripts in `layout/` and writes the drawn cells' GDS to `build/layout/` |
| `make pictures` | writes the layout pictures in `doc/` from that GDS |
| `make test` | the tests: the pytest suite, then `signoff run` on each configuration in `signoff/` (the conveyor, mirror_n and mirror_p) |

One gain run (a 1 ms transient of the whole conveyor with the swap running) took 4.7 s of
CPU at ss_cold, +100 nA, 1.1 V (the deck of run R5, nominal and with one mismatch sample,
timed by hand with /usr/bin/time), against 40 s allowed. One offset or crossing run takes 28
to 35 s of CPU (R12). Run R13, with 120 mismatch runs of the gain bench and the rows at four
corners, took 4 min 55 s on 8 cores.

`make test` needs `signoff`, the project's sign-off command, which is installed on the
project's machines and is not part of this repository. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`. The tests also need xschem, Magic, ngspice, the SKY130
kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. `.ci/run` installs
the packages and runs `make test`.

## Pins of the core

| Pin | Type | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | analog in | working-electrode potential, vdd/2 |
| we | analog | working electrode |
| out | analog out | output current, held between 0.5 and 1.1 V by the ADC |
| ibias | analog in | 100 nA into the pin from the platform's PMOS source; the path opens in power-down |
| bias_en | digital in | high to bias the IP; low is power-down |
| connect | digital in | high connects the electrode to the conveyor; low holds it at vref |
| swap | digital in | the gated 10 kHz swap phase |

The sequencer that makes `bias_en`, `connect` and `swap` from `pd` and `swap_clk` is not
built yet. The benches drive these pins with its worst-case timing: the electrode is
connected at the second clock edge after the power-up request, and the swap starts at the
edge after the next falling one.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells: bias, ota, follower, standing_source, mirror_n, mirror_p, swap_driver |
| `layout/` | the Magic scripts that draw mirror_n, mirror_p and swap_driver from the kit's device generators |
| `spice/` | the assembly `conveyor_core`, hand-written SPICE |
| `benches/` | the ngspice benches that signoff runs, their fixture, and `blocks/` with each block's own bench |
| `scripts/` | the swap-period averaging (`swap_average.py`), the wake-up settle, offset and crossing measurements, the gain plot and the layout pictures |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the noise-method known answer, and the planted faults in `tests/faults/` |
| `signoff/` | the conveyor's configuration with its locked limits, one configuration of kind analog for each drawn mirror, and the list of open items |
| `doc/` | the design review table, the design notes, the gain plot and the layout pictures |

Each block bench in `benches/blocks/` runs by hand after `make netlists`, from its folder:
`ngspice -b ota.sp` (or `bias_follower.sp`, `mirrors.sp`).
