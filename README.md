# raksrc

raksrc is a wide-tuning differential ring VCO hard block in SKY130 (1.8 V devices): the on-chip
stimulus source of a six-port reflectometer on a microwave permittivity sensor chip. It is to
tune from 0.45 GHz to 1.5 GHz at the worst corner after extraction, with a 0.2 to 1.4 V control,
a 1.62 to 1.98 V supply and -20 to 85 C, and drives the six-port input (100 ohm differential,
200 fF per side) through a CML buffer. The ring has three inverting sense-amplifier delay cells
(after Li, *Circuit Modules for Six-Port Reflectometer on Chip*, 2008, Chapter Two).

Every block is in transistors. The ring core (three delay cells, the start kick and its release)
is drawn by a short klayout.db script (`layout/ring.py`, Magic's device generators) and every bench
simulates its extracted netlist, with each device's fingers joined again (`layout/join.py`: total
w, nf, summed junction areas, never `m=`, which would share one mismatch draw); the V-I converter, the bias and the buffer are simulated from
their SPICE netlists. The drawn core passes the kit's DRC in KLayout and Magic and netgen's LVS
(`signoff/ring.toml`).

![Ring core layout](docs/ring_layout.png)

## Block diagram

```
            +------------------------------- raksrc ----------------------------------+
 vctl ----->| vi: vctl/3 - offset -> R_vi -> I_vi,    bias: I_T = 5 I_vi + 35 uA a stage|
            |  1:5 wide-swing cascoded    -------->  (full tail-copy master vbnm,     |
 iref ----->|  mirror: 5 I_vi into bias  <-- ioff,    vbnc buffered), latch 0.4 I_T    |
            |                              op-amp    + 30 uA (vblm), whole-load       |
            |                              bias      replica (vbpm, swing 0.5 V),     |
            |                                        buffer unit (vbb); always on     |
            |                                          | vbnm, vblm, vbpm             |
            |                                          v                              |
 en ------->|---+-----------------------------> lfilt: R_f 160 kohm, C_f 18 pF a line |
            |   |                               (corner ~60 kHz); at enable C_f off,  |
            |   |                               R_f bypassed: vbn, vbl ~20-33 ns, vbp |
            |   |                               ~30-52 ns (C_f back before the bypass)|
            |   |                                      | vbn, vbl, vbp (vbnc direct)  |
            |   |                                      v                              |
            |   +-> ring: dcell1 -> dcell2 -> dcell3 -> (back to dcell1, wired straight)|
            |       loads: PMOS W=36 (vbp) beside a 3.6 kohm poly resistor            |
            |       start kick on stage 1, released by stage 1's tail current (a      |
            |       quarter tail copy against 5/8 of a reference copy)                |
            |   |                                      v o3p, o3n                     |
            |   +-> cmlbuf: pre-driver -> gain stage -> degenerated CML pair, 8 mA ----+--> outp, outn
            +-------------------------------------------------------------------------+     100 ohm diff,
                                                                                            200 fF a side
```
Cells, one subcircuit a file in `cells/`: `dcell`, `ring` (the drawn leaf, holding the three
dcells), `opamp`, `vi`, `bias`, `lfilt` (the bias lines' filters), `cmlbuf`, and the top `raksrc` (ports vdd vss vctl iref en outp
outn). Benches in `benches/`, their post steps in `raksrc/benches.py` (`python3 -m raksrc.benches
BENCH`), the measurement library in `raksrc/measure.py`, its tests in `tests/`. Ports that differ
from the architecture's block table: `dcell` has a twelfth port `gc` (its switched cascode gate,
which also gates the copy of stage 1's tail that releases the start kick), `ring` has no `enb` and `bias` neither `en`
nor `enb` (the kick no longer needs them), `vi` has a sixth port `ibias` (the op-amp's bias), and
the line filters, which the architecture places in `bias`, are a leaf of their own, `lfilt`
(ports vdd vss en vbnm vblm vbpm vbn vbl vbp), because they need the enable for their start-up
sequence and bias has none.

## Results

All figures below are from one run: `.ci/run` (that is, `make test`: pytest, the ring's layout
and its joined netlist, `signoff run signoff/ring.toml`, then `signoff run signoff/raksrc.toml`)
with an empty HOME (a new mktemp folder) and CI=true on a fresh clone of commit 0917800 beside a
read-only copy of the shared documents, 2026-12-24, on 8 cores with nothing else running: exit 0
in **1669 s (27.8 minutes) of wall time and 12,294 s of CPU** (user 12,200 s, system 94 s, GNU
time over the whole `.ci/run`): pytest 142 passed; the ring alone SIGNOFF PASS (drc, lvs, pex, its
swing row); the whole block SIGNOFF OPEN, not signed off: lock PASS, spec OPEN after 1514 s with 22
of 25 items
passed and the three others on the pending list (the wake rows), faults PASS (the planted no-kick
fault fails kick_stuck, 88 s). Both times miss the 20 minutes and 8,000 s the issue asks (pending
row `ci-time`): on a 2-core machine the run would take about 103 minutes of CI's 120 (12,294 s /
2, not measured). The cells are those of 411c699; 0917800 reads full swing from the ring's first
transition after the enable edge (issue 23), which sets t_start and t_restart. Every figure of
this run equals that of the CI run of 00ebf5e (the same 225 values; the commits between them
put the full-swing rule into one function and mended documents). The commit after 0917800 changes
the README, the datasheet header and the pending list's ci-time row only.

**extracted**: the ring core from its layout (Magic, capacitance only, each device's fingers
joined; every simulation bins a multi-finger device by its finger width, ngspice's wnflag=1), the
other blocks as schematics; every frequency is counted only on settled bias lines (the settling
rule: below 0.5 mV across each line-filter resistor, from 60 ns after enable). Corners: tt
(1.80 V, 27 C), ss_hot (1.62 V, 85 C, poly and MIM high), ss_cold (1.62 V, -20 C, high), ff_cold
(1.98 V, -20 C, low), ss_cold_rclow (1.62 V, -20 C, poly and MIM low). The datasheet
(`docs/datasheet.md`) gives the figures with their sources.

| Row (specification) | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow | Status |
|---|---|---|---|---|---|---|---|
| f_lo, control 0.2 V (GHz) | <= 0.45 | 0.2284 | 0.1522 | 0.1787 | 0.3580 | 0.3671 | met |
| f_hi, control 1.4 V (GHz) | >= 1.5 at ss_hot | 2.3224 | 1.7411 | 2.0824 | 3.1937 | 2.9083 | met |
| least 100 mV step (%) | >= 2 | 5.90 | 6.07 | 6.07 | 5.76 | 5.09 | met |
| largest 100 mV step (%) | <= 90 | 75.45 | 77.96 | 78.24 | 70.33 | 81.10 | met |
| swing into the load, least over the band (mVpp) | >= 200 | 424.9 | 434.6 | 470.8 | 367.5 | 295.3 | met |
| power, control 1.4 V (mW) | <= 50 at tt | 34.81 |  |  |  |  | met |
| t_start, worst state, both control ends (ns) | <= 20 | 11.85 | 14.17 | 14.51 | 9.86 | 11.13 | met |
| stuck start-up runs (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply pushing, control 0.8 V (%/V) | <= 12 at tt | 4.59 |  |  |  |  | met |
| V-I loop phase margin, least (deg) | >= 45 | 62.8 | 66.4 | 69.0 | 58.3 | 57.5 | met (schematic: vi is not drawn) |
| model against transistors, 0.8 V (%) | <= 5 | 0.12 | 0.31 | 0.44 | 0.03 | 0.59 | met |
| phase noise, 1 MHz from 1 GHz (stretch, estimate, dBc/Hz) | <= -85 | -82.2 | -82.9 | -81.2 | -81.7 | -81.5 | missed (stretch): pending |
| third harmonic at the output (stretch, model, dBc) | <= -15 | -23.3 | -18.8 | -15.8 | -32.5 | -33.8 | met |

Diagnostics of the same run: least tail drain voltage at the crossings 250 / 275 / 195 / 264 /
180 mV, largest line offset in a tune window 0.07 / 0.11 / 0.08 / 0.16 / 0.09 mV (tt / ss_hot /
ss_cold / ff_cold / ss_cold_rclow). Ratio f_hi(ss_hot) / largest f_lo 1.7411 / 0.3671 = 4.74
(4.00 before issue 18).

The project's own rows, same run:

| Row (project) | Limit | Figure | Status |
|---|---|---|---|
| f_lo_mm: f at 0.2 V, every one of 20 mismatch samples (kick bench's 0.2 V run) (GHz) | <= 0.45 | ff_cold 0.324 to 0.379 (sigma/mean 3.95 %); ss_cold_rclow 0.327 to 0.395 (4.57 %) | met |
| f_hi_mm: f at 1.4 V, every one of 20 mismatch samples (GHz) | >= 1.5 | ss_hot 1.685 to 1.800 (1.70 %) | met |
| f_lo_iref: f at 0.2 V with iref 19 and 21 uA, higher (GHz) | <= 0.45 | 0.2441 / 0.1628 / 0.1918 / 0.3809 / 0.3935 | met |
| f_hi_iref: f at 1.4 V with iref 19 and 21 uA, lower (GHz) | >= 1.5 at ss_hot | 1.7007 | met |
| kick_stuck: kick bench, nominal, stuck runs (of 4) | 0 | 0 at the five corners | met |
| stuck_mm: kick bench, stuck runs in 20 samples each | 0 | 0 at ss_cold_rclow and ff_cold | met |
| replica_pm: replica loop phase margin (deg) | >= 45 | 48.9 / 55.6 / 50.6 / 48.1 / 51.1 | met |
| swing_iref: least swing at 0.2, 0.4, 1.4 V, iref 19 and 21 uA (mVpp) | >= 200 | 399.7 / 417.5 / 449.3 / 341.1 / 277.2 | met |
| wake_settle_fault / wake_stuck / wake_apart | 0 / 0 / >= 200 mV | tt 4 / 3 / 95.9; ss_hot 5 / 3 / 64.1; ss_cold 4 / 3 / 0.18; ff_cold 5 / 3 / 134.2; ss_cold_rclow 6 / 3 / 0.008 | **missed**: pending |
| t_restart / restart_stuck / restart_sequence | <= 20 ns / 0 / 0 | 8.68 / 10.70 / 10.84 / 6.89 / 7.44 ns; 0 / 0 at each | met |

Mismatch at tt, 0.8 V control, 20 samples (reported rows): sigma/mean 3.06 %, duty-cycle error
0.04 to 3.01 %. Standby with en low (limits bench, worse of 1.4 V and vdd control): 6.80 / 5.29 /
5.53 / 8.85 / 7.11 mA (target 1 mA; pending row `budgets`).

`make corners` on bebd20e (the same cells, 3339 s alone on 8 cores): all 40 points of the
operating range meet every binding row, no start-up run stuck, the latest start-up 15.11 ns (ss,
1.98 V, 85 C, poly high), and the kick bench's 20 samples there 13.84 to 17.43 ns (signoff sim on
bebd20e). Not run on these cells: `make sweep` (`docs/sweep.csv` and its plots are of the cells
of 7ad8798; pending row `sweep`) and `make mmbudget` (`docs/mm_budget.csv` is of the cells of
8e2abc3).

Tuning table at tt from the same run (`python -m raksrc.table` on the run's tune folder; `make
sim` prints the same table from its own run):

| vctl (V) | f (GHz) | step (%) | swing (mVpp) | power (mW) | duty (%) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0.2 | 0.2284 |  | 462 | 22.57 | 50.0 | -23.2 |
| 0.3 | 0.4007 | +75.5 | 455 | 23.60 | 50.0 | -24.5 |
| 0.4 | 0.5973 | +49.1 | 445 | 24.62 | 50.0 | -25.4 |
| 0.5 | 0.8108 | +35.7 | 437 | 25.65 | 50.0 | -25.8 |
| 0.6 | 1.0250 | +26.4 | 431 | 26.67 | 50.0 | -26.3 |
| 0.7 | 1.2292 | +19.9 | 427 | 27.69 | 50.0 | -26.9 |
| 0.8 | 1.4194 | +15.5 | 426 | 28.71 | 50.0 | -27.4 |
| 0.9 | 1.5957 | +12.4 | 425 | 29.73 | 50.0 | -27.9 |
| 1.0 | 1.7597 | +10.3 | 425 | 30.75 | 50.0 | -28.3 |
| 1.1 | 1.9129 | +8.7 | 425 | 31.77 | 50.0 | -28.5 |
| 1.2 | 2.0570 | +7.5 | 426 | 32.78 | 50.0 | -28.7 |
| 1.3 | 2.1931 | +6.6 | 426 | 33.80 | 50.0 | -28.9 |
| 1.4 | 2.3224 | +5.9 | 426 | 34.81 | 50.0 | -29.1 |

What is open stands in `signoff/pending` (printed by `make test`): `raksrc:spec:wake_settle_fault`,
`raksrc:spec:wake_stuck`, `raksrc:spec:wake_apart`, `sweep`, `phase-noise`, `budgets`,
`ci-time`.

## Commands

On a fresh clone:

    make sim     # the ring's layout, then the VCO at the typical corner: the tune bench through
                 # signoff (the ring extracted), then its tuning table
    make test    # pytest, the ring's layout, signoff run signoff/ring.toml (the drawn ring alone:
                 # drc, lvs, pex and its row), signoff run signoff/raksrc.toml, the pending list
    make sweep   # the fine tuning sweep: 121 control points at the five corners (1881 s alone
                 # on 8 cores in its run of c46a45a; 4501 s in its last run, of 921830c, beside
                 # make corners), then docs/sweep.csv; fails if a point fails the settling rule
    make corners # the operating range as a grid: tune and startup at 40 points (process tt ss ff
                 # sf fs, 1.62 and 1.98 V, -20 and 85 C, poly and MIM low and high), then
                 # docs/corners.csv; fails if a point misses a binding row (3339 s alone on 8
                 # cores in its last run, of bebd20e)
    make mmbudget # the mismatch budget of the band's ends: mm_lo (ff_cold, ss_cold_rclow) and
                 # mm_hi (ss_hot) with their 20 samples, one sensitivity run a device at each,
                 # then docs/mm_budget.csv and the sample check docs/mm_budget_samples.csv (2500 s
                 # at two ngspice runs at once in its last run, of a1509b6)
    make layout  # the ring core: build/gds/ring.gds, Magic's netlist of it and the joined
                 # netlist build/joined/ring.spice (none committed)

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
- The operating-range grid (`docs/corners.csv`, made by `make corners` through
  `raksrc/corners.py`, with `signoff/corners.toml`, generated by the same module).
- The mismatch budget of the band's ends (`docs/mm_budget.csv` and its sample check
  `docs/mm_budget_samples.csv`, made by `make mmbudget` through `raksrc/mm_budget.py`); the
  review table's section on it holds its table.
- The fine tuning sweep (`docs/sweep.csv`, made by `make sweep` through `raksrc/sweep.py`) and the
  plots drawn from it by `raksrc/plots.py` (`docs/tuning_corners.png`, `docs/tuning_gain.png`,
  `docs/swing.png`); the tuning curve at the typical corner (`docs/tuning_tt.png`, `make plots`; last drawn by the same `raksrc.plots tune` step from the tune bench's tt folder of the CI run of 7ad8798, the run `make sim` makes);
  the ring core's layout (`docs/ring_layout.png`, made by `layout/png.py`, `make layout-png`).
