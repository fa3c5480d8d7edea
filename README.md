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

RESULTS_TABLE

RUNS_LIST

## Running it

On a fresh machine with the tools below, from the project's root:

| Command | What it does |
|---|---|
| `make gain` | the main job: the `gain` bench at the typical corner, printing the gain error at +100 nA and -100 nA, and writing `doc/gain_tt.png` (output and input current over the eight averaged swap periods) |
| `make test` | the tests: the pytest suite, then `signoff run` on each configuration in `signoff/` |

One gain run (a 1 ms transient of the whole conveyor with the swap running) takes
4.1 s of CPU at ss_cold (run R3's deck, timed by hand), against 40 s allowed.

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
