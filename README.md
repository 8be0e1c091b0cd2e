# raksrc

raksrc is a wide-tuning differential ring VCO hard block in SKY130 (1.8 V devices): the on-chip
stimulus source of a six-port reflectometer on a microwave permittivity sensor chip. It is to
tune from 0.45 GHz to 1.5 GHz at the worst corner after extraction, with a 0.2 to 1.4 V control,
a 1.62 to 1.98 V supply and -20 to 85 C, and drives the six-port input (100 ohm differential,
200 fF per side) through a CML buffer. The ring has three inverting sense-amplifier delay cells
(after Li, *Circuit Modules for Six-Port Reflectometer on Chip*, 2008, Chapter Two).

Every block is in transistors. The ring core (three delay cells, the start kick and its release)
is drawn by a short klayout.db script (`layout/ring.py`, Magic's device generators) and every bench
simulates its extracted netlist; the V-I converter, the bias and the buffer are simulated from
their SPICE netlists. The drawn core passes the kit's DRC in KLayout and Magic and netgen's LVS
(`signoff/ring.toml`).

![Ring core layout](docs/ring_layout.png)

## Block diagram

```
            +------------------------------- raksrc ----------------------------------+
 vctl ----->| vi: vctl/3 - offset -> R_vi -> I_vi    bias: I_T = 5 I_vi + 35 uA        |
            |  (op-amp, NMOS pass, wide-  -------->  a stage (vbnm, vbnc), latch      |
 iref ----->|   swing cascoded mirror) <-- ioff,     0.4 I_T (vblm), whole-load       |
            |                              op-amp    replica (vbpm, swing 0.5 V),     |
            |                              bias      buffer unit (vbb); always on     |
            |                                          | vbnm, vblm, vbpm             |
            |                                          v                              |
 en ------->|---+-----------------------------> lfilt: R_f 160 kohm, C_f 18 pF a line |
            |   |                               (corner ~60 kHz); at enable C_f off   |
            |   |                               and R_f bypassed for ~20 ns           |
            |   |                                      | vbn, vbl, vbp (vbnc direct)  |
            |   |                                      v                              |
            |   +-> ring: dcell1 -> dcell2 -> dcell3 -> (back to dcell1, wired straight)|
            |       loads: PMOS (vbp) beside a 3.6 kohm poly resistor                 |
            |       start kick on stage 1, released by stage 1's cascode gate (gc1)   |
            |   |                                      v o3p, o3n                     |
            |   +-> cmlbuf: pre-driver -> degenerated CML pair, 8 mA -----------------+--> outp, outn
            +-------------------------------------------------------------------------+     100 ohm diff,
                                                                                            200 fF a side
```

Cells, one subcircuit a file in `cells/`: `dcell`, `ring` (the drawn leaf, holding the three
dcells), `opamp`, `vi`, `bias`, `lfilt` (the bias lines' filters), `cmlbuf`, and the top `raksrc` (ports vdd vss vctl iref en outp
outn). Benches in `benches/`, their post steps in `raksrc/benches.py` (`python3 -m raksrc.benches
BENCH`), the measurement library in `raksrc/measure.py`, its tests in `tests/`. Ports that differ
from the architecture's block table: `dcell` has a twelfth port `gc` (its switched cascode gate,
a monitor from which the ring releases its start kick), `ring` has no `enb` and `bias` neither `en`
nor `enb` (the kick no longer needs them), `vi` has a sixth port `ibias` (the op-amp's bias), and
the line filters, which the architecture places in `bias`, are a leaf of their own, `lfilt`
(ports vdd vss en vbnm vblm vbpm vbn vbl vbp), because they need the enable for their start-up
sequence and bias has none.

## Results

All figures below are from one run: `.ci/run` (that is, `make test`: pytest, the ring's layout,
`signoff run signoff/ring.toml`, then `signoff run signoff/raksrc.toml`) with an empty HOME on a
fresh clone of commit 4b3a456, 2026-12-23, on 8 cores, exit 0 (about 59 minutes: spec check
2486 s, faults check 688 s). Verdicts: the ring alone SIGNOFF PASS (drc, lvs, pex, its swing row);
the whole block SIGNOFF OPEN, not signed off: lock PASS, faults PASS (the planted no-kick fault is
caught), spec OPEN with 15 of 17 items passed and the two others, f_lo_mm and replica_pm, on the
pending list. Its figures equal, value for value, those of the CI run of 7e18e4b, which has the
same cells, benches and layout, and those of the CI run of 6154f02 (exit 0, spec check 2712 s,
faults 842 s), which changed only documents and the pending list's text. **extracted**: the ring core from its layout
(Magic, capacitance only), the other blocks as schematics; every frequency is counted only on
settled bias lines (the settling rule: below 0.5 mV across each line-filter resistor, from 60 ns
after enable). Corners: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, poly and MIM high), ss_cold
(1.62 V, -20 C, high), ff_cold (1.98 V, -20 C, low), ss_cold_rclow (1.62 V, -20 C, poly and MIM
low). The datasheet (`docs/datasheet.md`) gives every figure of the run with its source.

| Row (specification) | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow | Status |
|---|---|---|---|---|---|---|---|
| f_lo, control 0.2 V (GHz) | <= 0.45 | 0.2513 | 0.1763 | 0.2095 | 0.3758 | 0.4087 | met |
| f_hi, control 1.4 V (GHz) | >= 1.5 at ss_hot | 2.1966 | 1.6502 | 1.9591 | 3.0507 | 2.6471 | met |
| least 100 mV step (%) | >= 2 | 5.58 | 5.57 | 5.40 | 5.75 | 2.68 | met |
| largest 100 mV step (%) | <= 90 | 71.30 | 68.99 | 66.36 | 70.18 | 77.33 | met |
| swing into the load, least over the band (mVpp) | >= 200 | 279.6 | 288.5 | 316.7 | 241.3 | 206.6 | met |
| power, control 1.4 V (mW) | <= 50 at tt | 28.07 |  |  |  |  | met |
| t_start, worst state, both control ends (ns) | <= 20 | 10.14 | 10.66 | 10.43 | 17.64 | 11.32 | met |
| stuck start-up runs (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply pushing, control 0.8 V (%/V) | <= 12 at tt | 0.45 |  |  |  |  | met |
| V-I loop phase margin, least (deg) | >= 45 | 69.1 | 73.1 | 73.2 | 64.2 | 62.8 | met (schematic: vi is not drawn) |
| model against transistors, 0.8 V (%) | <= 5 | 0.53 | 0.67 | 0.97 | 0.32 | 0.18 | met |
| phase noise, 1 MHz from 1 GHz (stretch, estimate, dBc/Hz) | <= -85 | -83.3 | -84.8 | -83.0 | -81.6 | -82.9 | missed (stretch): pending |
| third harmonic at the output (stretch, model, dBc) | <= -15 | -33.5 | -30.7 | -29.8 | -33.4 | -31.7 | met |

The project's own rows, same run:

| Row (project) | Limit | Figure | Status |
|---|---|---|---|
| f_lo_mm: f at 0.2 V, every one of 20 mismatch samples (GHz) | <= 0.45 | ff_cold 0.304 to 0.471 (sigma/mean 8.8 %, 1 above); ss_cold_rclow 0.335 to 0.517 (8.7 %, 1 above) | **missed**: pending |
| f_hi_mm: f at 1.4 V, every one of 20 mismatch samples (GHz) | >= 1.5 | ss_hot 1.543 to 1.772 (20 samples) | met |
| replica_pm: replica loop phase margin, disabled and running, 0.2 and 1.4 V (deg) | >= 45 | tt 65.1, ss_hot 75.7, ss_cold 70.8, ff_cold 62.2, ss_cold_rclow n/a | pending at ss_cold_rclow (1.4 V: the loop is open) |
| t_restart / restart_stuck / restart_sequence (limits bench) | <= 20 ns / 0 / 0 | tt 6.69 / 0 / 0, ss_hot 6.48 / 0 / 0, ss_cold 6.03 / 0 / 0, ff_cold 15.19 / 0 / 0, ss_cold_rclow 7.42 / 0 / 0 | met |

Mismatch, 20 fixed-seed samples at tt, 0.8 V control, no trim (reported rows): frequency
1.262 to 1.572 GHz, sigma/mean 4.52 % (signoff's statistic); duty-cycle error
0.06 to 3.38 %.

Tuning table at tt from the same run (`python -m raksrc.table` on the run's tune folder; `make
sim` prints the same table from its own run):

| vctl (V) | f (GHz) | step (%) | swing (mVpp) | power (mW) | duty (%) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0.2 | 0.2513 |  | 388 | 17.78 | 50.0 | -34.1 |
| 0.3 | 0.4304 | +71.3 | 366 | 18.69 | 50.0 | -35.8 |
| 0.4 | 0.6429 | +49.4 | 334 | 19.57 | 50.0 | -34.0 |
| 0.5 | 0.8601 | +33.8 | 311 | 20.45 | 50.0 | -33.9 |
| 0.6 | 1.0607 | +23.3 | 297 | 21.31 | 50.0 | -34.7 |
| 0.7 | 1.2419 | +17.1 | 291 | 22.17 | 50.0 | -35.9 |
| 0.8 | 1.4067 | +13.3 | 287 | 23.03 | 50.0 | -37.1 |
| 0.9 | 1.5586 | +10.8 | 285 | 23.88 | 50.0 | -38.3 |
| 1.0 | 1.7002 | +9.1 | 284 | 24.73 | 50.0 | -39.5 |
| 1.1 | 1.8335 | +7.8 | 283 | 25.57 | 50.0 | -40.7 |
| 1.2 | 1.9599 | +6.9 | 282 | 26.41 | 50.0 | -42.0 |
| 1.3 | 2.0806 | +6.2 | 281 | 27.24 | 50.0 | -43.4 |
| 1.4 | 2.1966 | +5.6 | 280 | 28.07 | 50.0 | -44.8 |

What is open stands in `signoff/pending` (printed by `make test`): `raksrc:spec:f_lo_mm`, `raksrc:spec:replica_pm`, `phase-noise`, `budgets`.


## Commands

On a fresh clone:

    make sim     # the ring's layout, then the VCO at the typical corner: the tune bench through
                 # signoff (the ring extracted), then its tuning table
    make test    # pytest, the ring's layout, signoff run signoff/ring.toml (the drawn ring alone:
                 # drc, lvs, pex and its row), signoff run signoff/raksrc.toml, the pending list
    make sweep   # the fine tuning sweep: 121 control points at the five corners (6188 s on 8
                 # cores in its last run), then docs/sweep.csv; fails if a point fails the settling rule
    make layout  # the ring core only: build/gds/ring.gds (never committed)

`make sim`, `make test` and `make sweep` install the Python packages they need
(`requirements.txt`) into the project's own virtual environment, `.venv` (made on first use,
outside git), and leave the user's Python alone; signoff's post steps and the model bench run
`.venv/bin/python3`. `.ci/run` runs `make test`; it installs python3-venv where it is missing, and
the klayout module into `.venv` where the tools' Python (`$PYTHON_EXE`) lacks it.

## Tools the project needs

ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic and netgen (the ring's devices, extraction and
LVS), Python 3 with the packages of `requirements.txt`, a Python with the klayout module for the
layout script, GNU make, and `signoff`, the project's sign-off command (`signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list, `signoff/pending`, which `make test` prints after every run.

## Documents

- *raksrc datasheet* (in `docs/`): pins, operating conditions, every row at each corner marked
  model, schematic or extracted with its run, mismatch, the control input, enable and standby,
  the limits of use, the phase-noise estimate, area, and what is pending.
- *raksrc error budget* (in `docs/`): how frequency error, amplitude and supply pushing reach the
  reflectometer's power ratios, and why each row's limit sits where it does.
- *raksrc review table* (in `docs/`): the plan's design review DR1 to DR9, the second review's
  cases and the review of the first cut (R1 to R8) with its mismatch budget: the test or run that
  answers each, and its status.
- *Design failures met on the way* (in `notes/`): each design failure, its cause and its fix.
- The fine tuning sweep (`docs/sweep.csv`, made by `make sweep` through `raksrc/sweep.py`) and the
  plots drawn from it by `raksrc/plots.py` (`docs/tuning_corners.png`, `docs/tuning_gain.png`,
  `docs/swing.png`); the tuning curve at the typical corner (`docs/tuning_tt.png`, `make plots`);
  the ring core's layout (`docs/ring_layout.png`, made by `layout/png.py`, `make layout-png`).
