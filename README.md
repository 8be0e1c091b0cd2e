# raksrc

raksrc is a wide-tuning differential ring VCO hard block in SKY130 (1.8 V devices): the on-chip
stimulus source of a six-port reflectometer on a microwave permittivity sensor chip. It is to
tune from 0.45 GHz to 1.5 GHz at the worst corner after extraction, with a 0.2 to 1.4 V control,
a 1.62 to 1.98 V supply and -20 to 85 C, and drives the six-port input (100 ohm differential,
200 fF per side) through a CML buffer. The ring has three inverting sense-amplifier delay cells
(after Li, *Circuit Modules for Six-Port Reflectometer on Chip*, 2008, Chapter Two).

This is the first cut: every block in transistors, simulated from the SPICE netlists (wire-load
capacitors stand in for wiring). Nothing is drawn yet; the rows that the specification takes
after extraction are judged on the schematic until the ring core is laid out.

## Block diagram

```
            +------------------------------- raksrc ---------------------------------+
 vctl ----->| vi: vctl/3 - offset -> R_vi -> I_vi    bias: I_T = 5 I_vi + 35 uA      |
            |  (op-amp, NMOS pass,     ----------->  a stage (vbn, vbnc), latch 0.4 I_T|
 iref ----->|   cascoded PMOS out)    <-- ioff,      (vbl), load replica (vbp, swing  |
            |                             op-amp     0.5 V), buffer unit (vbb),       |
 en ------->|                             bias       enable inverters (en -> enb)     |
            |                                          |  bias lines live while en low |
            |                                          v                               |
            |   ring: dcell1 -> dcell2 -> dcell3 -> (back to dcell1, wired straight)  |
            |         start kick on stage 1 (enb)     |                               |
            |                                          v o3p, o3n                      |
            |   cmlbuf: pre-driver -> degenerated CML pair, 6 mA ----------------------+--> outp, outn
            +--------------------------------------------------------------------------+     100 ohm diff,
                                                                                             200 fF a side
```

Cells, one subcircuit a file in `cells/`: `dcell`, `ring`, `opamp`, `vi`, `bias`, `cmlbuf`, and
the top `raksrc` (ports vdd vss vctl iref en outp outn). Benches in `benches/`, their measurement
code in `raksrc/measure.py` and `raksrc/benches.py`, its tests in `tests/`.

## Results

All figures below are from one run: `.ci/run` (that is, `make test`: pytest, then
`signoff run signoff/raksrc.toml`) with an empty HOME on a fresh clone of commit 99ac0ce,
2026-12-22, 1025 s wall time on 8 cores; verdict SIGNOFF OPEN (everything that failed is on the
pending list; lock and faults passed, spec open). Netlists:
schematic, with wire-load capacitors (no layout is drawn yet, so no row is on extracted netlists).
Corners: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C), ff_cold (1.98 V, -20 C).

| Row (specification) | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| f_lo, control 0.2 V (GHz) | <= 0.45 | 0.2935 | 0.2178 | 0.2287 | 0.4364 | met (schematic) |
| f_hi, control 1.4 V (GHz) | >= 1.5 at ss_hot | 2.2557 * | 1.6333 | 1.8919 * | 3.2859 * | met (schematic) |
| least 100 mV step (%) | >= 2 | 5.50 | 5.31 | 4.93 | 5.74 | met (schematic) |
| largest 100 mV step (%) | <= 90 | 87.15 | 87.02 | **96.26** | 81.63 | **missed at ss_cold**: pending |
| swing into the load, least over the band (mVpp) | >= 200 | 234.0 | 211.3 | 254.5 | 214.4 | met |
| power, control 1.4 V (mW) | <= 50 at tt | 21.96 | | | | met |
| t_start, worst state, both control ends (ns) | <= 20 | 15.67 | 15.91 | 15.23 | 11.64 | met |
| stuck start-up runs (of 20) | 0 | 0 | 0 | 0 | 0 | met |
| supply pushing, control 0.8 V (%/V) | <= 12 at tt | 2.55 | | | | met |
| V-I loop phase margin, least (deg) | >= 45 | 94.2 | 94.0 | 99.1 | 93.6 | met |
| model against transistors, 0.8 V (%) | <= 5 | | | | | not built: pending |
| phase noise, 1 MHz from 1 GHz (stretch) | <= -85 dBc/Hz | | | | | not built: pending |
| third harmonic at the output (stretch, model) | <= -15 dBc | | | | | not built: pending |

\* printed by the tune bench; the row is judged at ss_hot only.

Diagnostics from the same run (architecture's budgets, no limit of the specification):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tail_vds_min_mv, least tail drain voltage at the crossings | 247.0 | 272.3 | 196.6 | 260.9 |
| t_bias_ns, enable to the switched cascode gates | 3.90 | 4.06 | 3.33 | 3.20 |
| hd3_tran_max_dbc, worst third harmonic of the transistor transient over the band | -32.1 | -30.7 | -30.5 | -32.6 |
| vi ugf_mhz (least over 0.2, 0.8, 1.4 V) | 9.31 | 6.09 | 9.32 | 13.72 |
| vi voff_mv at 0.2 V; difference to 0.8 V (%) | 33.01; 0.57 | 38.60; 0.55 | 36.71; 0.47 | 27.73; 0.63 |
| ivi_pct_per_v, V-I output current against supply, control 0.8 V | 5.62 | | | |

Mismatch, 20 fixed-seed samples at tt, 0.8 V control, no trim (reported rows): duty-cycle error
worst 3.97 % (0.14 to 3.97 %), frequency 1.234 to 1.547 GHz, sigma/mean 4.57 %.

The planted fault (the start kick removed, a patch applied to a copy) turns the stuck row from
met to failing: the faults check passed in the same run.

Tuning table at tt from the same run (`python3 -m raksrc.table` on the run's tune folder; `make
sim` prints the same table from its own run):

| vctl (V) | f (GHz) | step (%) | swing (mVpp) | power (mW) | duty (%) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| 0.2 | 0.2935 |  | 272 | 13.73 | 50.0 | -33.8 |
| 0.3 | 0.5492 | +87.1 | 242 | 14.47 | 50.0 | -32.1 |
| 0.4 | 0.7774 | +41.5 | 234 | 15.19 | 50.0 | -32.7 |
| 0.5 | 0.9783 | +25.9 | 234 | 15.90 | 50.0 | -33.5 |
| 0.6 | 1.1590 | +18.5 | 236 | 16.59 | 50.0 | -34.5 |
| 0.7 | 1.3245 | +14.3 | 239 | 17.28 | 50.0 | -35.4 |
| 0.8 | 1.4783 | +11.6 | 242 | 17.96 | 50.0 | -36.4 |
| 0.9 | 1.6228 | +9.8 | 245 | 18.64 | 50.0 | -37.4 |
| 1.0 | 1.7598 | +8.4 | 247 | 19.31 | 50.0 | -38.5 |
| 1.1 | 1.8907 | +7.4 | 248 | 19.98 | 50.0 | -39.6 |
| 1.2 | 2.0165 | +6.7 | 250 | 20.64 | 50.0 | -40.7 |
| 1.3 | 2.1380 | +6.0 | 250 | 21.30 | 50.0 | -41.9 |
| 1.4 | 2.2557 | +5.5 | 251 | 21.96 | 50.0 | -43.2 |

What is open stands in `signoff/pending` (printed by `make test`): the largest step at ss_cold,
the model bench and its rows, the ring layout (rows marked extracted are on the schematic), the
bias-line filters and their settling rule, the fine sweep, the datasheet, and the architecture
budgets that the first cut misses.

## Commands

On a fresh clone:

    make sim     # the VCO at the typical corner: the tune bench through signoff, then its tuning table
    make test    # pytest, then signoff run signoff/raksrc.toml, then the pending list

Both install the Python packages they need (`requirements.txt`). `.ci/run` runs `make test`.

## Tools the project needs

ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`,
GNU make, and `signoff`, the project's sign-off command (`signoff help`). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list, `signoff/pending`, which `make test` prints after every run.

## Documents

- *raksrc review table* (in `docs/`): the plan's design review DR1 to DR9 and the second
  review's cases, the test or run that answers each, and its status.
- *Design failures met on the way* (in `notes/`): each design failure, its cause and its fix.
- The tuning curve at the typical corner (`docs/tuning_tt.png`), made by `raksrc/plots.py` from a
  tune run.
