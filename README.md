# Bidirectional current conveyor for SKY130

This is an amperometric front end for a three-electrode sensor on the SKY130 process. It
holds the working electrode (`we`) at half supply (`vref`) and copies the sensor's redox
current, sourced or sunk, to a high-impedance output (`out`) for an on-chip ADC, with no
DC offset current added. A folded-cascode OTA drives an NMOS and a PMOS source follower in
its feedback loop, and two regulated-cascode mirrors copy the follower currents to the
output. The critical pair of each mirror is swapped by a 10 kHz clock (dynamic element
matching), so the pair's mismatch cancels over whole swap periods.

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

Every figure comes from transistor-level schematics in ngspice (no layout is extracted yet).
The run names are listed below the table. Rows that are not met are listed with their
reasons in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Gain error at +-100 nA, 8 whole swap periods, 10 mismatch samples, out at 0.5 and 1.1 V | within +-1.5 % | -0.22 to +0.11 % | -0.18 to +0.13 % | -0.70 to +0.08 % | met on the schematic | R11 |
| Gain error at +-100 nA, nominal devices (function rows) | within +-1.5 % | -0.16 to -0.01 % | -0.06 to -0.01 % | -0.28 to -0.05 % | met on the schematic | R11 |
| Working-electrode supply rejection, 1 Hz to 100 kHz, at +-100 nA and 10 nA | at least 46 dB | 57.5 dB | 51.3 dB | 59.2 dB | met on the schematic | R11 |
| Input-referred current noise, 1 Hz to 1 kHz at 10 nA, estimated from .noise in both swap states | at most 20 pA | 9.5 pA | 9.0 pA | 10.6 pA | met on the schematic | R11 |
| Wake-up to 1 % of the final output at +-100 nA, both clock phases, OTA offset 0 and +-3 mV | at most 200 us | 144.5 us | 169.9 us | 175.1 us | met on the schematic | R11 |
| Working-electrode excursion at the wake-up and power-down edges, cell at rest | within +-20 mV | -0.15 to +0.41 mV | -0.26 to +0.14 mV | -0.30 to +0.80 mV | met on the schematic | R11 |
| Power-down supply current, reference source and three kit flops included | at most 20 nA | | | 3.7 nA (analog 1.6, logic 2.1) | met on the schematic | R11 |
| Quiescent power, swap running, reference source included | at most 12 uW | 5.00 uW | | | met on the schematic | R11 |
| Loop phase margin at +-10 pA to +-350 nA, Rs 100 Ohm to 10 kOhm, and before connection | at least 45 deg | 63.7 deg | 65.7 deg | 64.4 deg | met on the schematic | R11 |
| Mirrors' regulation-loop phase margin at +-10 pA to +-350 nA | at least 45 deg | 66.5 deg | 70.5 deg | 62.3 deg | met on the schematic | R11 |
| Gain error at +-1 nA, nominal devices (stretch) | within +-5 % | -58.5 to +4.0 % | -61.9 to -17.3 % | -15.7 to +8.9 % | missed | R11 |
| Input-referred current noise (stretch) | at most 8 pA | 9.5 pA | 9.0 pA | 10.6 pA | missed | R11 |
| Model against transistors, sequencer bench, reset test, flow slack and violations | | | | | not built yet | |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff,
1.98 V, 70 C, low R and C). At +100 nA and the main job's output voltage of 0.8 V, the gain
error at tt is -0.007 %, and -0.16 % at -100 nA (run R6). The OTA output stays at least
91 mV inside its swing limits (vdd - 0.2 V and 0.2 V) at +-350 nA, ss_cold (R5).
Run R11, on commit 1c5f1fe, differs from R5 by a bias cell without its unused vbpc leg
(100 nA less) and a noise bench whose second swap state is driven at vdd.

The runs that the figures in this repository name:

| Run | What was run | Where |
|---|---|---|
| R0 | `signoff sim signoff/conveyor.toml BENCH --corner C` on single benches while designing, on the commits from 8980c38 to 83bfcb2 and their working copies | design notes |
| R1 | `ngspice -b` on the OTA's block bench at tt, on its drafts before commit 1dd29b2 | design notes |
| R2 | the block benches `bias_follower.sp` and `mirrors.sp`, by hand at tt, ss (1.62 V, 0 C) and ff (1.98 V, 70 C), on commits 87126df and 1dd29b2 | design notes |
| R3 | `signoff run signoff/conveyor.toml` on commit 1dd29b2 | design notes, design review |
| R4 | `signoff sim signoff/conveyor.toml wakeup loop --corner ss_cold,tt,ff_hot` on commit 1e12f3a | design notes |
| R5 | `signoff run signoff/conveyor.toml` on commit 0de3288, 2 min 49 s on 8 cores | this table, `signoff/pending`, design review |
| R6 | `make gain` on commit 0de3288, which wrote `doc/gain_tt.png` | this table |
| R8 | `signoff sim` of every bench at ff_hot with vdd = 1.62 V, nominal devices, on the circuits of commit 0de3288: every binding row met | corner crossings |
| R9 | `signoff sim` of every bench at ss_cold with 70 C, nominal devices, on the circuits of commit 0de3288: every binding row met | corner crossings |
| R10 | `signoff sim` of every bench at two added corners, ss with low R and C (1.62 V, 0 C) and ff with high R and C (1.98 V, 70 C), in a scratch copy whose configuration adds them, on the circuits of commit 0de3288: every binding row met but the wake-up, 202.0 us at ff with high R and C | `signoff/pending` |
| R7 | `.ci/run` in a fresh clone of commit fbd260d beside a read-only copy of the shared folder, with an empty HOME: 63 tests passed, `SIGNOFF OPEN` with every binding transistor row met and the planted fault caught, 2 min 45 s | closing check of the first cut |
| R11 | `.ci/run` in a fresh clone of commit 1c5f1fe beside a read-only copy of the shared folder, with an empty HOME: 63 tests passed, `SIGNOFF OPEN` with every binding transistor row met and the planted fault caught, 2 min 36 s | this table |

## Running it

On a fresh machine with the tools below, from the project's root:

| Command | What it does |
|---|---|
| `make gain` | the main job: the `gain` bench at the typical corner, printing the gain error at +100 nA and -100 nA, and writing `doc/gain_tt.png` (output and input current over the eight averaged swap periods) |
| `make test` | the tests: the pytest suite, then `signoff run` on each configuration in `signoff/` |

One gain run (a 1 ms transient of the whole conveyor with the swap running) took 4.7 s of
CPU at ss_cold, +100 nA, 1.1 V (the deck of run R5, nominal and with one mismatch sample,
timed by hand with /usr/bin/time), against 40 s allowed. Run R5, with 120 mismatch runs of the gain bench among its 197 bench runs,
took 2 min 49 s on 8 cores.

`make test` needs `signoff`, the project's sign-off command, which is installed on the
project's machines and is not part of this repository. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`. The tests also need xschem, ngspice, the SKY130 kit
under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. `.ci/run` installs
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
| `cells/` | xschem schematics of the leaf cells: bias, ota, follower, mirror_n, mirror_p, swap_driver |
| `spice/` | the assembly `conveyor_core`, hand-written SPICE |
| `benches/` | the ngspice benches that signoff runs, their fixture, and `blocks/` with each block's own bench |
| `scripts/` | the swap-period averaging (`swap_average.py`), the wake-up settle measurement and the plot |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the noise-method known answer, and the planted fault in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | the design review table, the design notes and the plot |

Each block bench in `benches/blocks/` runs by hand after `make netlists`, from its folder:
`ngspice -b ota.sp` (or `bias_follower.sp`, `mirrors.sp`).
