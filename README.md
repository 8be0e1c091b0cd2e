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
fresh clone of commit 1bd46c3, 2026-12-22, 1900 s (31 min 40 s) wall time on 8 cores; verdict of the ring
alone SIGNOFF PASS (drc in KLayout and Magic, lvs, pex, the ring-alone row), of the whole block
SIGNOFF OPEN (everything that failed is on the pending list; lock, spec as listed, faults passed). **extracted**: the ring core from its layout (Magic, capacitance only), the other
blocks as schematics: every row of the tuning and start-up benches below is on the extracted
ring. Corners: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, poly and MIM high), ss_cold (1.62 V, -20 C,
high), ff_cold (1.98 V, -20 C, low), ss_cold_rclow (1.62 V, -20 C, poly and MIM low).

| Row (specification) | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow | Status |
|---|---|---|---|---|---|---|---|
| f_lo, control 0.2 V (GHz) | <= 0.45 | 0.2511 | 0.1762 | 0.2094 | 0.3754 | 0.4082 | met (extracted) |
| f_hi, control 1.4 V (GHz) | >= 1.5 at ss_hot | 2.1991 | 1.6515 | 1.9593 | 3.0565 | 2.6498 | met (extracted) |
| least 100 mV step (%) | >= 2 | 5.61 | 5.59 | 5.40 | 5.77 | 2.66 | met (extracted) |
| largest 100 mV step (%) | <= 90 | 71.29 | 68.99 | 66.35 | 70.14 | 77.41 | met (extracted) |
| swing into the load, least over the band (mVpp) | >= 200 | 277.8 | 287.0 | 315.8 | 239.5 | 205.8 | met (extracted) |
| power, control 1.4 V (mW) | <= 50 at tt | 28.06 |  |  |  |  | met (extracted) |
| t_start, worst state, both control ends (ns) | <= 20 | 10.59 | 11.83 | 11.35 | 8.57 | 13.12 | met (extracted) |
| stuck start-up runs (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | met (extracted) |
| supply pushing, control 0.8 V (%/V) | <= 12 at tt | 0.54 |  |  |  |  | met (extracted) |
| V-I loop phase margin, least (deg) | >= 45 | 69.1 | 73.1 | 73.2 | 64.2 | 62.8 | met (schematic: vi is not drawn) |
| model against transistors, 0.8 V (%) | <= 5 | | | | | | not built: pending |
| phase noise, 1 MHz from 1 GHz (stretch) | <= -85 dBc/Hz | | | | | | not built: pending |
| third harmonic at the output (stretch, model) | <= -15 dBc | | | | | | not built: pending |

The project's own rows (design review of the first cut), same run:

| Row (project) | Limit | Figure | Status |
|---|---|---|---|
| f_lo_mm: f at 0.2 V, every one of 20 mismatch samples (GHz) | <= 0.45 | ff_cold 0.303 to 0.459 (sigma/mean 8.6 %, 1 above); ss_cold_rclow 0.337 to 0.506 (8.4 %, 1 above) | **missed**: pending |
| f_hi_mm: f at 1.4 V, every one of 20 mismatch samples (GHz) | >= 1.5 | ss_hot 1.550 to 1.762 (sigma/mean 2.7 %) | met (extracted) |
| replica_pm: replica loop phase margin, least of 0.2 and 1.4 V (deg) | >= 45 | tt 67.2, ss_hot 75.8, ss_cold 71.8, ff_cold 64.9; ss_cold_rclow: no unity-gain crossing at 1.4 V (the loop is open there) | **missed at ss_cold_rclow**: pending |
| ring_swing (signoff/ring.toml): least stage swing, ring alone from ideal bias lines (mVpp) | >= 300 | tt 515.5 (1.483 GHz), ss_hot 507.1 (1.365 GHz), ff_cold 507.7 (1.623 GHz) | met (extracted) |

Spread and swing over the five corners (design review R2, R3): f_hi(ss_hot) / max f_lo =
1.651 / 0.408 = **4.05** (first cut: 2.82 with the fifth corner); least output
swing over the band and the five corners **205.8 mVpp** (first cut: 150 at ss_cold_rclow).

Mismatch, 20 fixed-seed samples at tt, 0.8 V control, no trim (reported rows): frequency
1.272 to 1.558 GHz, sigma/mean 4.24 %; duty-cycle error 0.42 to 4.38 %.

Diagnostics from the same run (architecture budgets, no limit of the specification):

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow |
|---|---|---|---|---|---|
| tail_vds_min_mv, least tail drain voltage at the crossings | 244.6 | 264.9 | 191.1 | 261.0 | 175.4 |
| t_bias_ns, enable to stage 1's switched cascode gate within 10 % | 4.79 | 5.62 | 5.07 | 4.42 | 4.61 |
| hd3_tran_max_dbc, worst third harmonic of the transistor transient | -33.9 | -30.9 | -30.0 | -33.7 | -32.0 |
| vi voff_mv at 0.2 V; difference to 0.8 V (%) | 32.88; 0.33 | 38.40; 0.74 | 36.65; 0.14 | 27.54; 0.24 | 27.48; 0.18 |
| pushing at 0.2 / 1.4 V control (%/V, own figures); ivi_pct_per_v at 0.8 V | 11.40 / 2.15; 0.64 | | | | |

The planted fault (the start kick's current sink removed from the ring's schematic and layout, a
patch applied to a copy and the ring redrawn) turns the stuck row from met to failing: the faults check passed in the same run (4 enable runs counted stuck at each of the five corners, each failing both the check at the enable edge and the one at half tail current).

Tuning table at tt from the same run (`python3 -m raksrc.table` on the run's tune folder; `make
sim` prints the same table from its own run):

| vctl (V) | f (GHz) | step (%) | swing (mVpp) | power (mW) | duty (%) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0.2 | 0.2511 |  | 389 | 17.78 | 49.9 | -34.1 |
| 0.3 | 0.4301 | +71.3 | 366 | 18.68 | 49.9 | -35.9 |
| 0.4 | 0.6425 | +49.4 | 334 | 19.57 | 49.9 | -34.0 |
| 0.5 | 0.8598 | +33.8 | 310 | 20.44 | 49.9 | -33.9 |
| 0.6 | 1.0604 | +23.3 | 297 | 21.31 | 49.9 | -34.7 |
| 0.7 | 1.2417 | +17.1 | 290 | 22.17 | 49.9 | -35.9 |
| 0.8 | 1.4066 | +13.3 | 286 | 23.02 | 49.9 | -37.1 |
| 0.9 | 1.5587 | +10.8 | 284 | 23.87 | 49.9 | -38.3 |
| 1.0 | 1.7006 | +9.1 | 283 | 24.72 | 50.0 | -39.5 |
| 1.1 | 1.8341 | +7.9 | 282 | 25.56 | 50.0 | -40.8 |
| 1.2 | 1.9611 | +6.9 | 281 | 26.40 | 49.9 | -42.1 |
| 1.3 | 2.0824 | +6.2 | 279 | 27.23 | 49.9 | -43.4 |
| 1.4 | 2.1991 | +5.6 | 278 | 28.06 | 50.0 | -44.9 |

What is open stands in `signoff/pending` (printed by `make test`): f_lo over mismatch at the
band's bottom, the replica loop at the top of the band at ss_cold_rclow, the model bench and its
rows, the bias-line filters and their settling rule, the fine sweep, the datasheet, and the
architecture budgets the design misses.

## Commands

On a fresh clone:

    make sim     # the ring's layout, then the VCO at the typical corner: the tune bench through
                 # signoff (the ring extracted), then its tuning table
    make test    # pytest, the ring's layout, signoff run signoff/ring.toml (the drawn ring alone:
                 # drc, lvs, pex and its row), signoff run signoff/raksrc.toml, the pending list
    make layout  # the ring core only: build/gds/ring.gds (never committed)

`make sim` and `make test` install the Python packages they need (`requirements.txt`). `.ci/run`
runs `make test`; it installs the klayout module where the tools' Python (`$PYTHON_EXE`) lacks it.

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
