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
            |                              bias      buffer unit (vbb); buffered      |
            |                                        masters (R9); always on          |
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
with an empty HOME and CI=true on a fresh clone of commit 7ad8798 beside a read-only copy of the
shared documents, 2026-12-24, on 8 cores with nothing else running: exit 0 in **1537 s (25.6
minutes)**: pytest 130 passed; the ring alone SIGNOFF PASS (drc, lvs, pex, its swing row); the
whole block SIGNOFF OPEN, not signed off: lock PASS, spec OPEN after 1156 s with 16 of 21 items
passed and the five others on the pending list, faults PASS (the planted no-kick fault is caught,
313 s). The run's time misses the 20-minute target (pending row `ci-time`: the benches' own time
fell by about a tenth with KLU, and the second attempt at design review R9 added about 40 devices,
which took it back); CI's limit is 120 minutes, and on a 2-core machine the same run would take up
to four times as long (not measured). Commit 7ad8798 holds the second R9 attempt (failure notes
43 to 48); the commits after it change failure notes, documents, the pending list, generated
data (`docs/sweep.csv` and its plots, `docs/corners.csv`, `docs/tuning_tt.png`) and a comment in
the Makefile only, no device, bench, code or layout. `.ci/run` ran again, the same way, on a fresh
clone of a8c371b (all of those but the last commit, which changes only the pending list's text):
exit 0 in 1769 s (29.5 minutes; spec OPEN 16 of 21 after 1313 s, faults PASS in 373 s), pytest 130
passed, the ring SIGNOFF PASS, every row's value equal to the run above; the same work took 15 %
longer with nothing else on the machine, so the time of one run is not exact to better than that.

**extracted**: the ring core from its layout (Magic, capacitance only, each device's fingers
joined), the other blocks as schematics; every frequency is counted only on settled bias lines
(the settling rule: below 0.5 mV across each line-filter resistor, from 60 ns after enable).
Corners: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, poly and MIM high), ss_cold (1.62 V, -20 C,
high), ff_cold (1.98 V, -20 C, low), ss_cold_rclow (1.62 V, -20 C, poly and MIM low). The
datasheet (`docs/datasheet.md`) gives every figure of the run with its source.

| Row (specification) | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow | Status |
|---|---|---|---|---|---|---|---|
| f_lo, control 0.2 V (GHz) | <= 0.45 | 0.2494 | 0.1751 | 0.2107 | 0.3696 | 0.4113 | met |
| f_hi, control 1.4 V (GHz) | >= 1.5 at ss_hot | 2.1885 | 1.6450 | 1.9619 | 3.0430 | 2.6977 | met |
| least 100 mV step (%) | >= 2 | 5.59 | 5.59 | 5.44 | 5.77 | 2.67 | met |
| largest 100 mV step (%) | <= 90 | 72.01 | 70.35 | 66.44 | 71.61 | 76.50 | met |
| swing into the load, least over the band (mVpp) | >= 200 | 427.0 | 437.2 | 468.7 | 376.9 | 298.6 | met |
| power, control 1.4 V (mW) | <= 50 at tt | 32.49 |  |  |  |  | met |
| t_start, worst state, both control ends (ns) | <= 20 | 8.31 | 8.80 | 8.35 | 7.89 | 11.55 | met |
| stuck start-up runs (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply pushing, control 0.8 V (%/V) | <= 12 at tt | 0.22 |  |  |  |  | met |
| V-I loop phase margin, least (deg) | >= 45 | 62.8 | 66.4 | 69.1 | 58.3 | 57.5 | met (schematic: vi is not drawn) |
| model against transistors, 0.8 V (%) | <= 5 | 0.54 | 0.73 | 0.97 | 0.40 | 0.25 | met |
| phase noise, 1 MHz from 1 GHz (stretch, estimate, dBc/Hz) | <= -85 | -83.3 | -84.7 | -82.9 | -81.6 | -82.9 | missed (stretch): pending |
| third harmonic at the output (stretch, model, dBc) | <= -15 | -25.6 | -21.0 | -18.0 | -34.8 | -32.2 | met |

The buffer limits (its gain stage), so t_start measures the output reaching 90 % of its settled
swing, which it does before the ring itself has settled (datasheet, start-up). Largest average
across a line-filter resistor in any tune window: 0.12 / 0.22 / 0.11 / 0.17 / 0.18 mV (the
settling rule's limit is 0.5; 0.07 to 0.19 mV before the second R9 attempt).

The project's own rows, same run:

| Row (project) | Limit | Figure | Status |
|---|---|---|---|
| f_lo_mm: f at 0.2 V, every one of 20 mismatch samples (GHz) | <= 0.45 | ff_cold 0.321 to 0.410 (sigma/mean 7.0 %, none above); ss_cold_rclow 0.355 to 0.466 (7.2 %, 2 above) | **missed** at ss_cold_rclow: pending |
| f_hi_mm: f at 1.4 V, every one of 20 mismatch samples (GHz) | >= 1.5 | ss_hot 1.570 to 1.707 (sigma/mean 2.2 %) | met |
| replica_pm: replica loop phase margin, disabled and running, 0.2 and 1.4 V (deg) | >= 45 | tt 49.0, ss_hot 57.7, ss_cold 48.1, ff_cold 48.0, ss_cold_rclow no figure | **missed** at ss_cold_rclow (1.4 V: the loop is open): pending |
| swing_iref: least swing at control 0.2, 0.4, 1.4 V with iref 19 and 21 uA (mVpp) | >= 200 | tt 405.7, ss_hot 423.3, ss_cold 447.3, ff_cold 355.0, ss_cold_rclow 278.2 | met |
| wake_settle_fault / wake_stuck / wake_apart (wake bench: en 100 and 300 ns after power-up, 200 ns after a control step) | 0 / 0 / >= 200 mV | tt 4 / 2 / 33.7; ss_hot 4 / 2 / 1.3; ss_cold 6 / 3 / 0.16; ff_cold 5 / 1 / 33.7; ss_cold_rclow 3 / 2 / 5.7 | **missed**: pending |
| t_restart / restart_stuck / restart_sequence (limits bench) | <= 20 ns / 0 / 0 | tt 4.84, ss_hot 4.60, ss_cold 4.44, ff_cold 4.44, ss_cold_rclow 7.25 (0 / 0 at each) | met (the sequence read from vbn's and vbl's bypass and from vbp's own later step) |

The mismatch samples draw other offsets than in the CI run of 8e2abc3 (0.299 to 0.460 and 0.335
to 0.515 GHz, 8.9 and 8.6 %), because the second R9 attempt added devices: the change of sigma is
mostly the draw. The mismatch budget (`make mmbudget`, `docs/mm_budget.csv`, on the cells of
8e2abc3; review table, "Mismatch budget") sums to 6.2, 6.0 and 1.9 % at the three points against
the earlier samples' 9.1, 8.8 and 2.9 % (n - 1): its sample check predicts every sample from its
own draws and puts the gap on those 20 seeds' chance alignment.

Least en-low time (wake bench, until every master is within 0.25 mV of its final value): after
power-up 602 / 815 / 705 / 470 / 453 ns, after a full-range control step 349 / 530 / 346 / 251 /
199 ns (tt / ss_hot / ss_cold / ff_cold / ss_cold_rclow; 1.74 to more than 4 us and 1.16 to 2.42
us before the second R9 attempt; a third attempt, not merged, gave 299 and 260 ns at tt in its own
runs: failure notes 51 to 54). Standby current with en low (limits bench, worse of 1.4 V and
vdd control): 5.21 / 4.09 / 4.22 / 6.79 / 5.36 mA (target 1 mA; pending row `budgets`).
Mismatch, 20 fixed-seed samples at tt, 0.8 V control, no trim (reported rows): frequency 1.300 to
1.485 GHz, sigma/mean 3.62 % (signoff's statistic); duty-cycle error 0.03 to 4.45 %.

The operating range as a grid (`make corners`, `docs/corners.csv`): the whole 40-point grid on
commit 921830c (the cells of the CI run above), 5865 s on 8 cores shared with make sweep and other
runs (5853 s for the runs, as the CSV's header says; 2560 s alone for the grid of 8e2abc3). One
point misses a binding row (make corners: "40 points, 1 missing a binding row", exit 2): sf, 1.62 V,
-20 C, poly low, one start-up run stuck (1.4 V control, 50 ps edge: stage 1 0.016 V apart at half
tail current; it met in the grid of 8e2abc3; failure note 55, pending row `corners`). Worst of each
row over the grid: f_lo 0.4113 GHz (ss, 1.62 V, -20 C, poly low), f_hi 1.645 GHz (ss, 1.62 V,
85 C, high, where the specification places it), steps 2.64 to 79.53 %, swing 246.9 mVpp (ss,
1.62 V, 85 C, low), power at the tt points 39.2 mW at most (tt, 1.98 V, -20 C, low), start-up
13.64 ns (ss, 1.62 V, 85 C, low; 19.12 ns in the grid of 8e2abc3), largest line offset in a tune
window 0.36 mV (ss, 1.62 V, 85 C, low).

Tuning table at tt from the same run (`python -m raksrc.table` on the run's tune folder; `make
sim` prints the same table from its own run):

| vctl (V) | f (GHz) | step (%) | swing (mVpp) | power (mW) | duty (%) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0.2 | 0.2494 |  | 456 | 22.10 | 50.0 | -25.3 |
| 0.3 | 0.4289 | +72.0 | 448 | 23.02 | 50.0 | -26.0 |
| 0.4 | 0.6416 | +49.6 | 435 | 23.91 | 50.0 | -26.5 |
| 0.5 | 0.8578 | +33.7 | 428 | 24.80 | 50.0 | -26.7 |
| 0.6 | 1.0570 | +23.2 | 427 | 25.67 | 50.0 | -26.9 |
| 0.7 | 1.2370 | +17.0 | 429 | 26.54 | 50.0 | -27.0 |
| 0.8 | 1.4009 | +13.3 | 433 | 27.40 | 50.0 | -26.9 |
| 0.9 | 1.5521 | +10.8 | 436 | 28.26 | 50.0 | -26.8 |
| 1.0 | 1.6931 | +9.1 | 440 | 29.12 | 50.0 | -26.7 |
| 1.1 | 1.8260 | +7.8 | 443 | 29.96 | 50.0 | -26.5 |
| 1.2 | 1.9521 | +6.9 | 445 | 30.81 | 50.0 | -26.4 |
| 1.3 | 2.0726 | +6.2 | 447 | 31.65 | 50.0 | -26.3 |
| 1.4 | 2.1885 | +5.6 | 449 | 32.49 | 50.0 | -26.2 |

What is open stands in `signoff/pending` (printed by `make test`): `raksrc:spec:f_lo_mm`,
`raksrc:spec:replica_pm`, `raksrc:spec:wake_settle_fault`, `raksrc:spec:wake_stuck`,
`raksrc:spec:wake_apart`, `corners`, `phase-noise`, `budgets`, `ci-time`.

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
                 # docs/corners.csv; fails if a point misses a binding row (2560 s alone on 8
                 # cores for 8e2abc3; 5865 s for 921830c beside make sweep)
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
