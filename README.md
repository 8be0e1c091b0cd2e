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
 vctl ----->| vi: vctl/3 - offset -> R_vi -> I_vi    bias: I_T = 5 I_vi + 35 uA        |
            |  (op-amp, NMOS pass, wide-  -------->  a stage (vbnm, vbnc), latch      |
 iref ----->|   swing cascoded mirror) <-- ioff,     0.4 I_T (vblm), whole-load       |
            |                              op-amp    replica (vbpm, swing 0.5 V),     |
            |                              bias      buffer unit (vbb); always on     |
            |                                          | vbnm, vblm, vbpm             |
            |                                          v                              |
 en ------->|---+-----------------------------> lfilt: R_f 160 kohm, C_f 18 pF a line |
            |   |                               (corner ~60 kHz); at enable C_f off,  |
            |   |                               R_f bypassed: vbn, vbl ~20-33 ns, vbp |
            |   |                               ~30-52 ns (C_f back before the bypass)|
            |   |                                      | vbn, vbl, vbp (vbnc direct)  |
            |   |                                      v                              |
            |   +-> ring: dcell1 -> dcell2 -> dcell3 -> (back to dcell1, wired straight)|
            |       loads: PMOS (vbp) beside a 3.6 kohm poly resistor                 |
            |       start kick on stage 1, released by stage 1's cascode gate (gc1)   |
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
a monitor from which the ring releases its start kick), `ring` has no `enb` and `bias` neither `en`
nor `enb` (the kick no longer needs them), `vi` has a sixth port `ibias` (the op-amp's bias), and
the line filters, which the architecture places in `bias`, are a leaf of their own, `lfilt`
(ports vdd vss en vbnm vblm vbpm vbn vbl vbp), because they need the enable for their start-up
sequence and bias has none.

## Results

All figures below are from one run: `.ci/run` (that is, `make test`: pytest, the ring's layout
and its joined netlist, `signoff run signoff/ring.toml`, then `signoff run signoff/raksrc.toml`)
with an empty HOME and CI=true on a fresh clone of commit 8e2abc3 beside a read-only copy of the
shared documents, 2026-12-23, on 8 cores with nothing else running: exit 0 in **1541 s (25.7
minutes)**: pytest 110 passed; the ring alone SIGNOFF PASS (drc, lvs, pex, its swing row); the
whole block SIGNOFF OPEN, not signed off: lock PASS, spec OPEN after 1197 s with 16 of 21 items
passed and the five others on the pending list, faults PASS (the planted no-kick fault is caught,
283 s). The run's time misses the 20-minute target (pending row `ci-time`; 23.6 minutes in the later run of 5a92025); CI's limit is 120
minutes, and on a 2-core machine the same run would take up to four times as long (not
measured). An earlier CI run in this stop, of 0a8132f, failed: start-up took 23.46 ns at
ss_cold_rclow (failure note 42, fixed in 8e2abc3). The commits after 8e2abc3 change documents,
the pending list, failure notes and generated data (`docs/corners.csv`, `docs/sweep.csv` and its
plots, `docs/tuning_tt.png`), a comment in the Makefile (the sweep's time) and three
device comments in `cells/lfilt.spice` (figures and a load they quoted) and a comment in
`raksrc/wake.py`, no device, bench, code or layout;
`.ci/run` ran again, the same way, on a fresh clone of 5a92025 (documents, the grid, the sweep and
the pending list as now, cells as 8e2abc3): exit 0 in 1417 s (23.6 minutes), pytest 110 passed,
the ring SIGNOFF PASS, the whole block SIGNOFF OPEN (spec 16 of 21 after 1068 s, faults PASS in
294 s), every row's value equal to the run above; the commits after it change only comments in
`cells/lfilt.spice` and `raksrc/wake.py` (no device or code), a failure note's figure and
documents, and were not run.

**extracted**: the ring core from its layout (Magic, capacitance only, each device's fingers
joined), the other blocks as schematics; every frequency is counted only on settled bias lines
(the settling rule: below 0.5 mV across each line-filter resistor, from 60 ns after enable).
Corners: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, poly and MIM high), ss_cold (1.62 V, -20 C,
high), ff_cold (1.98 V, -20 C, low), ss_cold_rclow (1.62 V, -20 C, poly and MIM low). The
datasheet (`docs/datasheet.md`) gives every figure of the run with its source.

| Row (specification) | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow | Status |
|---|---|---|---|---|---|---|---|
| f_lo, control 0.2 V (GHz) | <= 0.45 | 0.2516 | 0.1772 | 0.2108 | 0.3726 | 0.4114 | met |
| f_hi, control 1.4 V (GHz) | >= 1.5 at ss_hot | 2.1932 | 1.6485 | 1.9550 | 3.0464 | 2.6302 | met |
| least 100 mV step (%) | >= 2 | 5.57 | 5.56 | 5.39 | 5.73 | 2.59 | met |
| largest 100 mV step (%) | <= 90 | 71.25 | 69.12 | 66.46 | 70.92 | 76.44 | met |
| swing into the load, least over the band (mVpp) | >= 200 | 426.7 | 437.7 | 467.9 | 375.5 | 298.8 | met |
| power, control 1.4 V (mW) | <= 50 at tt | 31.61 |  |  |  |  | met |
| t_start, worst state, both control ends (ns) | <= 20 | 8.34 | 8.24 | 8.39 | 7.61 | 11.30 | met |
| stuck start-up runs (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply pushing, control 0.8 V (%/V) | <= 12 at tt | 0.53 |  |  |  |  | met |
| V-I loop phase margin, least (deg) | >= 45 | 69.1 | 73.1 | 73.2 | 64.2 | 62.8 | met (schematic: vi is not drawn) |
| model against transistors, 0.8 V (%) | <= 5 | 0.52 | 0.66 | 0.95 | 0.43 | 0.18 | met |
| phase noise, 1 MHz from 1 GHz (stretch, estimate, dBc/Hz) | <= -85 | -83.3 | -84.7 | -82.9 | -81.6 | -82.8 | missed (stretch): pending |
| third harmonic at the output (stretch, model, dBc) | <= -15 | -26.1 | -21.5 | -18.0 | -35.0 | -32.2 | met |

The buffer limits (its gain stage), so t_start measures the output reaching 90 % of its settled
swing, which it does before the ring itself has settled (datasheet, start-up). Largest average
across a line-filter resistor in any tune window: 0.07 / 0.07 / 0.07 / 0.19 / 0.10 mV (the
settling rule's limit is 0.5; 0.44 mV at ss_hot before this stop's line sequence, failure note 40).

The project's own rows, same run:

| Row (project) | Limit | Figure | Status |
|---|---|---|---|
| f_lo_mm: f at 0.2 V, every one of 20 mismatch samples (GHz) | <= 0.45 | ff_cold 0.299 to 0.460 (sigma/mean 8.9 %, 1 above); ss_cold_rclow 0.335 to 0.515 (8.6 %, 1 above) | **missed**: pending |
| f_hi_mm: f at 1.4 V, every one of 20 mismatch samples (GHz) | >= 1.5 | ss_hot 1.538 to 1.766 (sigma/mean 2.8 %) | met |
| replica_pm: replica loop phase margin, disabled and running, 0.2 and 1.4 V (deg) | >= 45 | tt 53.4, ss_hot 68.1, ss_cold 60.8, ff_cold 50.6, ss_cold_rclow no figure | **missed** at ss_cold_rclow (1.4 V: the loop is open): pending |
| swing_iref: least swing at control 0.2, 0.4, 1.4 V with iref 19 and 21 uA (mVpp) | >= 200 | tt 406.0, ss_hot 424.4, ss_cold 446.6, ff_cold 353.9, ss_cold_rclow 278.4 | met (no figure at ss_hot before this stop's line sequence) |
| wake_settle_fault / wake_stuck / wake_apart (wake bench: en 100 and 300 ns after power-up, 200 ns after a control step) | 0 / 0 / >= 200 mV | 6 / 5 to 6 / 0.04 to 0.16 mV at the five corners | **missed**: pending |
| t_restart / restart_stuck / restart_sequence (limits bench) | <= 20 ns / 0 / 0 | tt 4.88, ss_hot 4.66, ss_cold 3.97, ff_cold 4.16, ss_cold_rclow 7.01 (0 / 0 at each) | met (the sequence's check reads vbn's and vbl's bypass only: pending row `restart-vbp`) |

Least en-low time (wake bench, until every master is within 0.25 mV of its final value): after
power-up 2.52 us at tt, 1.74 at ff_cold, 2.15 at ss_cold_rclow, and longer than the bench's 4 us
en-low runs at ss_hot and ss_cold (those runs do not settle, so the bench gives no figure there);
after a full-range control step 1.36, 2.42, 1.47, 1.22 and 1.16 us (tt, ss_hot, ss_cold, ff_cold,
ss_cold_rclow). Standby current with en low (limits bench, worse of 1.4 V and vdd control): 4.72 /
3.61 / 3.78 / 6.27 / 4.93 mA (target 1 mA; pending row `budgets`). Mismatch, 20 fixed-seed samples
at tt, 0.8 V control, no trim (reported rows): frequency 1.257 to 1.566 GHz, sigma/mean 4.54 %
(signoff's statistic); duty-cycle error 0.30 to 4.18 %.

The operating range as a grid (`make corners`, `docs/corners.csv`): the whole 40-point grid on the cells of 8e2abc3, 2560 s
on 8 cores (2549 s for the runs, as the CSV's header says), met every binding row at every point
(make corners: "40 points, 0 missing a binding row"). Worst of each row over the grid: f_lo
0.4114 GHz (ss, 1.62 V, -20 C, poly low), f_hi 1.6485 GHz (ss, 1.62 V, 85 C, high, where the
specification places it), steps 2.59 to 79.18 %, swing 246.0 mVpp (ss, 1.62 V, 85 C, low), power
at the tt points 38.2 mW at most (tt, 1.98 V, -20 C, low), start-up 19.12 ns (ss, 1.62 V, 85 C,
low, 0.2 V control with the 5 ns edge: 4.4 % margin, the load replica's node following the latch
master's step at enable, as in failure note 41), no stuck start-up, largest line offset in a tune
window 0.34 mV (sf, 1.98 V, 85 C, high). The three points that missed in the first stop's
partial grid now meet: ff, 1.98 V, 85 C, low starts in 13.6 ns (21.05 before), and the tune bench
has its figures at ss, 1.98 V, 85 C, low (line offset 0.13 mV) and sf, 1.62 V, 85 C, high (0.26 mV).

Tuning table at tt from the same run (`python -m raksrc.table` on the run's tune folder; `make
sim` prints the same table from its own run):

| vctl (V) | f (GHz) | step (%) | swing (mVpp) | power (mW) | duty (%) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0.2 | 0.2516 |  | 457 | 21.32 | 50.0 | -25.7 |
| 0.3 | 0.4309 | +71.3 | 448 | 22.22 | 50.0 | -26.2 |
| 0.4 | 0.6433 | +49.3 | 436 | 23.10 | 50.0 | -26.6 |
| 0.5 | 0.8600 | +33.7 | 428 | 23.98 | 50.0 | -26.7 |
| 0.6 | 1.0601 | +23.3 | 427 | 24.85 | 50.0 | -27.0 |
| 0.7 | 1.2409 | +17.1 | 429 | 25.71 | 50.0 | -27.1 |
| 0.8 | 1.4054 | +13.3 | 432 | 26.57 | 50.0 | -27.1 |
| 0.9 | 1.5570 | +10.8 | 436 | 27.42 | 50.0 | -27.0 |
| 1.0 | 1.6983 | +9.1 | 439 | 28.27 | 50.0 | -26.9 |
| 1.1 | 1.8312 | +7.8 | 443 | 29.11 | 50.0 | -26.8 |
| 1.2 | 1.9572 | +6.9 | 445 | 29.95 | 50.0 | -26.6 |
| 1.3 | 2.0776 | +6.2 | 447 | 30.78 | 50.0 | -26.5 |
| 1.4 | 2.1932 | +5.6 | 449 | 31.61 | 50.0 | -26.4 |

What is open stands in `signoff/pending` (printed by `make test`): `raksrc:spec:f_lo_mm`,
`raksrc:spec:replica_pm`, `raksrc:spec:wake_settle_fault`, `raksrc:spec:wake_stuck`,
`raksrc:spec:wake_apart`, `phase-noise`, `budgets`, `restart-vbp`, `ci-time`.

## Commands

On a fresh clone:

    make sim     # the ring's layout, then the VCO at the typical corner: the tune bench through
                 # signoff (the ring extracted), then its tuning table
    make test    # pytest, the ring's layout, signoff run signoff/ring.toml (the drawn ring alone:
                 # drc, lvs, pex and its row), signoff run signoff/raksrc.toml, the pending list
    make sweep   # the fine tuning sweep: 121 control points at the five corners (1881 s on 8
                 # cores in its last run, of c46a45a), then docs/sweep.csv; fails if a point fails the settling rule
    make corners # the operating range as a grid: tune and startup at 40 points (process tt ss ff
                 # sf fs, 1.62 and 1.98 V, -20 and 85 C, poly and MIM low and high), then
                 # docs/corners.csv; fails if a point misses a binding row (2560 s on 8 cores
                 # in its last run, of 8e2abc3)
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
  `docs/swing.png`); the tuning curve at the typical corner (`docs/tuning_tt.png`, `make plots`, last made from a `make sim` run on the cells of 8e2abc3);
  the ring core's layout (`docs/ring_layout.png`, made by `layout/png.py`, `make layout-png`).
