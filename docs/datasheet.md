# raksrc datasheet

raksrc is a wide-tuning differential ring VCO hard block in SKY130 (1.8 V devices): the on-chip
stimulus source of a six-port reflectometer on a microwave permittivity sensor chip. A three-stage
ring of inverting sense-amplifier delay cells (after *Circuit Modules for Six-Port Reflectometer on
Chip*, C. Li, 2008, Chapter Two) tunes from below 0.45 GHz to above 1.5 GHz at every corner, set
by a control voltage through an op-amp-forced resistor V-I converter, and drives the six-port's
100 ohm differential input through a CML buffer.

How to read the figures. Every figure names its source:
**extracted** (transistor simulation with the ring core extracted from its drawn layout, the
other blocks from their SPICE netlists), **schematic** (transistor simulation of a block that is
not drawn), **model** (the Python model, `raksrc/model.py`, fitted at the same corner to block
simulations), or **analysis** (arithmetic in the error budget). Transistor figures are from the
CI run of commit 0917800 (`.ci/run` on a fresh clone, empty HOME, CI=true, 2026-12-24, exit 0 in
1669 s on 8 cores: the ring alone SIGNOFF PASS; the whole block SIGNOFF OPEN, with lock and faults
PASS and the spec check OPEN after 1514 s, 22 of 25 items passed and the three wake rows on the
pending list) unless a line names another run; a line that names the CI run of 411c699 (the same
cells, the former reading of full swing) gives a figure that this run repeated or that full swing
does not touch. Those cells are 411c699's, which holds issue 18 (design review R15 to
R18): the start kick released by stage 1's tail current, vbnc a buffered diode, W=36 loads and
replica, the tail master a full tail copy with vi's 1:5 mirror, a latch floor, the band re-centred
(failure notes 56K to 59T). **Sections not rerun on those cells say so and name their run**: the
model table, control input and the enable section's least en-low times are of the CI run of
7ad8798; the curves of make sweep on 921830c. The start-up and restart figures and the limits
table are of issue 23's runs on commit 63093a9, the grid of make corners of its run on bebd20e
(both the cells of 411c699, full swing read from the ring's first transition; see "Start-up").
Every simulation bins a multi-finger device by its finger width (ngspice's wnflag=1). The ring's
netlist has each device's fingers joined (`layout/join.py`); against Magic's finger-by-finger
netlist it reads f at 0.2 V 0.9 % high at ss_cold_rclow and f at 1.4 V within 0.06 % at ss_hot,
because the kit's transistor wrapper scales the corner's threshold shift by the instance's total
width (review table, lesser points of R15 to R18).

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | one supply for every block |
| vss | ground | 0 V | |
| vctl | input | 0.2 to 1.4 V (specified); 0 V to vdd safe | loads the source with about 70 kohm to vss (the V-I converter's /3 divider, three 23 kohm poly units); see "Control input" |
| iref | input | 20 uA +-5 % (19 to 21 uA) into the pin | reference current, sunk by an NMOS diode (pin about 1.0 V); sets the offset, the floor, the swing reference and the buffer's unit current; the swing row is held at both ends of the tolerance (project row swing_iref) |
| en | input | CMOS, 0 / vdd | high: running. Low: ring, latch, load and buffer currents off; the V-I converter and every bias line stay biased, the line filters' bypass closes and stage 1 is held apart (start kick) |
| outp, outn | output | CML, common mode near vdd - 0.3 V | into 100 ohm differential with 200 fF per side (the six-port input, as the benches load it) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Process | the kit's tt, ss, ff transistor corners, with its poly resistor and MIM capacitor corners (high, typical, low) varied apart from the transistors' |
| Control | 0.2 to 1.4 V for the specified band |
| Load | 100 ohm differential, 200 fF per side |
| Reference current iref | 20 uA +-5 % (19 to 21 uA) |

The lock's five corners sample this range: tt (tt, 1.80 V, 27 C), ss_hot (ss, 1.62 V, 85 C, poly and
MIM high), ss_cold (ss, 1.62 V, -20 C, high), ff_cold (ff, 1.98 V, -20 C, low), ss_cold_rclow (ss,
1.62 V, -20 C, poly and MIM low). The grid of `make corners` (`docs/corners.csv`; README,
results) runs the tune and startup benches at 40 points of the range: on the cells of 411c699
(make corners on bebd20e, 3339 s on 8 cores) every point meets every binding row, the point of
failure note 55 (sf, 1.62 V, -20 C, poly low) among them, with no stuck run. Highest f_lo
0.3671 GHz (ss, 1.62 V, -20 C, poly low); f_hi 1.7229 GHz or more at every point (the least at fs,
1.62 V, 85 C, poly high); least swing 238.8 mVpp (ss, 1.62 V, 85 C, poly low); largest
step 84.6 % (ss, 1.98 V, 85 C, poly low); worst start-up 15.11 ns (ss, 1.98 V, 85 C, poly high),
and over the kick bench's 20 samples there (signoff sim on bebd20e) 13.84 to 17.43 ns (mean
15.31, sigma 0.94: three sigma above the mean 18.1 ns); largest line offset 0.28 mV (sf, 1.98 V,
85 C, poly low).

## Rows of the specification

Figures from the CI run named above; every transistor figure below is **extracted** (the ring
core from its layout, the other blocks as schematics) unless it says **schematic** (the V-I loop:
vi is not drawn) or **model**.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow | Source |
|---|---|---|---|---|---|---|---|
| f_lo, control 0.2 V (GHz) | <= 0.45 | 0.2284 | 0.1522 | 0.1787 | 0.3580 | 0.3671 | extracted |
| f_hi, control 1.4 V (GHz) | >= 1.5 at ss_hot | 2.3224 | 1.7411 | 2.0824 | 3.1937 | 2.9083 | extracted |
| least 100 mV step (%) | >= 2 | 5.90 | 6.07 | 6.07 | 5.76 | 5.09 | extracted |
| largest 100 mV step (%) | <= 90 | 75.45 | 77.96 | 78.24 | 70.33 | 81.10 | extracted |
| least swing into the load over the band (mVpp) | >= 200 | 424.9 | 434.6 | 470.8 | 367.5 | 295.3 | extracted |
| power, control 1.4 V (mW) | <= 50 at tt | 34.81 | | | | | extracted |
| start-up to full swing, worst state (ns) | <= 20 | 11.85 | 14.17 | 14.51 | 9.86 | 11.13 | extracted |
| stuck start-up runs (of 20) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| supply pushing, control 0.8 V (%/V) | <= 12 at tt | 4.59 | | | | | extracted |
| V-I loop phase margin, least (deg) | >= 45 | 62.8 | 66.4 | 69.0 | 58.3 | 57.5 | schematic |
| model against transistors, 0.8 V (%) | <= 5 | 0.12 | 0.31 | 0.44 | 0.03 | 0.59 | model against extracted |
| phase noise, 1 MHz from 1 GHz (stretch, dBc/Hz) | <= -85 | -82.2 | -82.9 | -81.2 | -81.7 | -81.5 | estimate (below) |
| third harmonic at the output, worst over the band (stretch, dBc) | <= -15 | -23.3 | -18.8 | -15.8 | -32.5 | -33.8 | model |

The pushing row is the specification's at tt; the same bench gives, at tt, 4.91 %/V at 0.2 V
and 4.87 %/V at 1.4 V control (push bench at tt, cells of d80e29e, the same as 411c699's in vi and
bias; 11.67 and 1.87 %/V before issue 18: failure note 59M).

Start-up (the start-up row above and the figures here: signoff sim of the startup, kick and
limits benches at the five corners on commit 63093a9, the cells of 411c699): while en rises the
buffer turns on onto the third stage's held state, and the output holds that level until stage 1's
tail current is up and the kick lets go (at 85 to 89 % of its final value); the ring's first
transition follows, and full swing with it. Full swing is counted from the ring's first
transition after the enable edge, and from then on every period's differential peak-to-peak at the
load (a period: from one transition to the next in the same direction) stays at or above 90 % of
its settled value (its mean over the run's last quarter) and 200 mVpp; a transition is a zero
crossing from beyond a quarter of that full-swing peak-to-peak on one side to beyond it on the
other, so the level the output holds before the ring starts is no swing. The worst state at every
corner is the 0.2 V run with the 5 ns enable edge: 9.86 to 14.51 ns (6.92 to 10.87 ns with the
50 ps edge); at 1.4 V control 1.49 to 6.31 ns; released from a forced latch state, 0.14 to
4.92 ns. Over mismatch (kick bench, its 20 samples at each of the five corners, both control ends,
both edges): 8.90 to 17.21 ns, the latest at ss_cold (sigma 0.96 ns), no run stuck. At the top
of the band the opening of vbn's and vbl's bypass (20 to 33 ns after the edge) still dips one
output period, to 91.6 % of the settled swing in the lowest sample (ss_cold_rclow; failure notes
57T and 60).

Diagnostics of the CI run named above (no limit): least tail drain voltage at the crossings
250 / 275 / 195 / 264 / 180 mV (tt / ss_hot / ss_cold / ff_cold / ss_cold_rclow);
largest line offset across a filter resistor in any tune window 0.07 / 0.11 / 0.08 / 0.16 / 0.09 mV
(the settling rule's limit is 0.5).

## Project rows

| Row (project) | Limit | Figure | Source |
|---|---|---|---|
| f_lo_mm: f at 0.2 V, 20 mismatch samples (kick bench's 0.2 V run) (GHz) | <= 0.45 in every sample | ff_cold 0.324 to 0.379 (sigma/mean 3.95 %); ss_cold_rclow 0.327 to 0.395 (4.57 %): met | extracted |
| f_hi_mm: f at 1.4 V, 20 mismatch samples, ss_hot (GHz) | >= 1.5 in every sample | 1.685 to 1.800, sigma/mean 1.70 %: met | extracted |
| f_lo_iref / f_hi_iref: f at 0.2 V (five corners) and 1.4 V (ss_hot) with iref 19 and 21 uA (GHz) | <= 0.45 / >= 1.5 | 0.2441 / 0.1628 / 0.1918 / 0.3809 / 0.3935; 1.7007: met | extracted |
| kick_stuck, stuck_mm: kick bench (enable runs alone, both control ends), nominal at five corners and 20 samples at ss_cold_rclow and ff_cold | 0 | 0 everywhere: met | extracted |
| replica_pm: load replica loop, least of 0.2 and 1.4 V, disabled and running (deg) | >= 45 | tt 48.9, ss_hot 55.6, ss_cold 50.6, ff_cold 48.1, ss_cold_rclow 51.1: met | schematic |
| swing_iref: least swing at 0.2, 0.4 and 1.4 V control, iref 19 and 21 uA (mVpp) | >= 200 | tt 399.7, ss_hot 417.5, ss_cold 449.3, ff_cold 341.1, ss_cold_rclow 277.2: met | extracted |
| wake_settle_fault, wake_stuck, wake_apart (wake bench) | 0, 0, >= 200 mV | tt 4, 3, 95.9 mV; ss_hot 5, 3, 64.1; ss_cold 4, 3, 0.18; ff_cold 5, 3, 134.2; ss_cold_rclow 6, 3, 0.008: **missed**, pending | extracted |
| t_restart: enable dropped and raised while running (ns) | <= 20 | tt 8.68, ss_hot 10.70, ss_cold 10.84, ff_cold 6.89, ss_cold_rclow 7.44 (issue 23's runs; the 0.2 V restarts, the kick re-arms as en falls, failure note 58T) | extracted |
| restart_stuck, restart_sequence | 0, 0 | 0, 0 at each of the five corners | extracted |

## Output swing and the buffer's gain stage (design review R11)

The buffer has a gain stage with capacitive source degeneration between pre-driver and output
pair (`cells/cmlbuf.spice`), so the output swing no longer follows the ring's dV and the poly
through a linear chain. CI run of 7ad8798, tune bench:

| Figure (tune bench) | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow |
|---|---|---|---|---|---|
| least swing into the load over the band (mVpp) | 427.0 | 437.2 | 468.7 | 376.9 | 298.6 |
| power, control 1.4 V (mW) | 32.49 | | | | |
| third harmonic (model, stretch row, dBc) | -25.6 | -21.0 | -18.0 | -34.8 | -32.2 |

Beyond the lock's corners (scratch `signoff sim` runs of the buffer's commit d6ca88d, whose devices
equal 62af179's; the grid of `make corners` runs such corners):
The least swing over the operating range is where the poly is low and the devices hot: at ss,
1.62 V, 85 C, poly and MIM low (a corner that the lock does not name) the same bench gives
245.5 mVpp at 0.4 V control (0.86 GHz), 284.8 at 0.2 V and 282.9 at 1.4 V (scratch configuration
that includes the project's and adds the corner); with iref at 19 uA it gives 228.2 mVpp there
at 0.4 V control, the least found. One point at 0.4 V control and iref 19 uA at the other hot,
poly-low corners at 1.62 V (scratch deck, one run each) gives 252.3 (tt), 252.9 (fs), 268.4 (ff)
and 251.0 mVpp (sf), and 248.9 mVpp at ss, 1.98 V, 85 C, poly low. The third harmonic
is worst where the poly is high and the chain limits hardest (ss_cold, -17.6 dBc in the
transient; the stretch row is the model's); outside the lock's corners, at ff, 1.98 V, -20 C,
poly high with iref 21 uA, one scratch run at 0.2 V control gives -16.7 dBc (537.6 mVpp).

Over iref's tolerance (swing_iref bench, control 0.2, 0.4 and 1.4 V at 19 and 21 uA, CI run of
7ad8798, least of the six): tt 405.7 mVpp, ss_hot 423.3, ss_cold 447.3, ff_cold 355.0,
ss_cold_rclow 278.2. (In the CI run of 62af179 ss_hot had no figure: its run at 21 uA and 0.2 V
failed the settling rule on vbp, +1.015 mV; the line sequence of failure note 40 answers it.)
Scratch runs of d6ca88d at ss, 1.62 V, 85 C, poly low gave 228.2 mVpp (0.4 V, 19 uA), and f at
0.2 V control 0.4398 GHz at ss_cold_rclow with iref at 19 uA (f_lo row 0.45 GHz).

## Mismatch (20 fixed-seed samples, no trim, tt, 0.8 V control)

Frequency sigma/mean 3.06 % (signoff's statistic); duty-cycle error 0.04 to 3.01 % (reported rows, extracted; CI run of 411c699; 3.62 % and 0.03 to 4.45 % in the CI run of 7ad8798).

## Model (fitted at each corner to block simulations; `raksrc/model.py`; CI run of 7ad8798, before issue 18: not rerun here; the rows' figures of 411c699 are in the table above)

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow |
|---|---|---|---|---|---|
| f at 0.8 V, model / transistors (GHz) | 1.3934 / 1.4009 | 1.0347 / 1.0423 | 1.2323 / 1.2443 | 1.9362 / 1.9441 | 1.8780 / 1.8826 |
| f_lo / f_hi (GHz, model) | 0.2492 / 2.188 | 0.1744 / 1.645 | 0.2096 / 1.963 | 0.3699 / 3.045 | 0.4113 / 2.700 |
| first step 0.2 to 0.3 V (%, model; design review DR1) | 72.3 | 71.7 | 68.0 | 71.0 | 76.4 |
| pushing at 0.8 V (%/V, model) | 0.42 | 0.07 | 1.17 | 1.44 | 0.34 |
| amplitude at 0.8 V, model / transistors (mVpp) | 388 / 433 | 404 / 440 | 445 / 472 | 337 / 383 | 281 / 325 |
| R_vi (kohm) / V_off (mV) | 2.197 / 33.4 | 2.579 / 38.5 | 2.449 / 36.5 | 1.839 / 28.5 | 1.837 / 27.3 |
| k / I_fl (uA) / beta at 0.8 V | 5.27 / 38.7 / 0.446 | 5.35 / 38.4 / 0.421 | 5.22 / 36.6 / 0.386 | 5.21 / 39.0 / 0.475 | 5.24 / 36.0 / 0.379 |
| C_node (fF) / t_0 (ps) | 341 / 8.6 | 357 / 10.7 | 326 / 10.5 | 331 / 7.7 | 319 / 12.6 |

The model: I_vi = (vctl/3 - V_off)/R_vi; I_T = (k I_vi + I_fl)/(1 + I_vi/I_c) a stage and the
latch current likewise; t_d = (C_0 dV + C_1 dV^2)/((1 + beta) I_T) + t_0, f = 1/(6 t_d); the
buffer's measured transfer and two poles for amplitude and third harmonic. Beta runs above 0.5 at
the bottom of the band (0.52 at tt, 0.57 at ff_cold in the model's fits of the CI run of 4b3a456; not printed by the model bench since): the pair still wins
(no stuck state at 0.2 V in any start-up run), but the architecture's 0.3 to 0.5 does not hold
there (pending, `budgets`).

## Phase-noise estimate (stretch row, model bench; CI run of 7ad8798)

This figure is an estimate, not a simulation of phase noise, made in `raksrc/noise.py` after
Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of
Solid-State Circuits, 1998), at the control voltage that gives 1 GHz in the model at each corner:

1. the ring's impulse sensitivity from charge injections (1 % of q_max) into one node of the
   extracted ring at 32 phases of the period, checked by halving the charge (Gamma_rms moves by
   0.1 % or less) and by taking every other phase;
2. `.noise` of the ring's devices with the six ring nodes held at the settled waveform's voltages
   at those phases, each noise generator's current into a stage's two nodes and their difference
   (a pair or latch device takes from one node what it gives the other), folded through the
   effective ISF: slow noise (flicker) through the ISF's mean, noise near the harmonics through
   the rest;
3. `.noise` of the V-I converter, bias and line filters, the lines' noise weighted by the ring's
   measured sensitivity df/dV of each line, their correlations kept;
4. every poly resistor's 4kT/R: the estimate measures, per resistor kind at the corner, how much of
   4kT/R the kit's models make in ngspice (the combined models signoff loads make all of it in
   res_high_po and res_generic_po, only the heads' share in res_xhigh_po; the kit's libs.ref
   models set isnoisy=0 and make none) and adds the rest beside each instance; a pytest case shows
   each kind ending at 4kT/R within 3 %.

FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW), with the ring core's power and with
the whole block's (the buffer takes most of it). Period jitter from L in the 1/f^2 region:
sigma_T^2 = L f_m^2 / f0^3 (model).

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow |
|---|---|---|---|---|---|
| control for 1 GHz (V, model) | 0.578 | 0.771 | 0.655 | 0.424 | 0.394 |
| L(1 MHz), total (dBc/Hz) | -83.3 | -84.7 | -82.9 | -81.6 | -82.9 |
| of it the delay cells / the bias chain (dBc/Hz) | -84.3 / -89.9 | -85.9 / -91.1 | -84.2 / -88.7 | -82.7 / -88.0 | -84.3 / -88.5 |
| FoM, core / whole block (dB) | 138.1 / 129.2 | 139.5 / 131.4 | 138.4 / 129.6 | 136.5 / 127.1 | 139.4 / 129.7 |
| period jitter (fs rms, model) | 2175 | 1833 | 2259 | 2633 | 2261 |

The estimate misses the stretch row at every corner (pending, `phase-noise`): most of the cells'
part is flicker noise of the latch tails' bottom devices (design failure note 25). Without the line
filters the bias chain alone would give -69 dBc/Hz at tt (a scratch estimate with the filters
shorted).

## Control input

- Load on the control source: about 70 kohm to vss (three 23 kohm high-resistance poly units of
  the V-I converter's divider, 20 uA at 1.4 V control), no DC current into the block otherwise.
  The divider was 280 kohm until the second R9 attempt (failure note 43): at a quarter of the
  resistance, with the same area, its node follows a control step in about 8 ns instead of 34.
- Control bandwidth: the ring's lines follow a control change through the line filters, R_f about
  160 kohm and C_f 11 to 18 pF a line: time constant 2.6 to 3.4 us, a bandwidth of 47 to 61 kHz
  (limits bench, table below). The V-I loop in front of them has its unity gain at 21.7 to 37.2 MHz (least, vi_loop
  bench) and the masters' side of the lines follows a return from 0 V or vdd control to 0.8 V in
  80 to 172 ns (limits bench, below; CI run of 7ad8798). Plan 7 to 8 line time constants (21 to 27 us) for a frequency step to
  settle within the settling rule's 0.5 mV: a full-range step moves a line by up to 0.6 V (vbp,
  0.42 to 1.00 V at tt in the wake bench's en-low runs), and a line's offset falls below 0.5 mV
  after ln(0.6 V / 0.5 mV) = 7.1 time constants (5 leave 2 to 5 mV); a reflectometer sweep that
  steps the control should wait that long before it reads its detectors. A step made while en is
  low settles faster, on the masters alone (see "Enable, start-up and standby").
- Tuning gain: from the sweep (plot below, make sweep on the cells of 7ad8798), 0.44 to 3.25 GHz/V
  over the band and corners: 0.85 to 3.02 GHz/V at four corners (tt 1.14 to 2.20, ss_hot 0.85 to
  1.66, ss_cold 0.99 to 1.97, ff_cold 1.64 to 3.02), and at ss_cold_rclow 0.44 to 3.25 GHz/V
  (0.56 before the second R9 attempt), falling at the top of the band where the load replica's loop reaches its rail and the
  swing grows (pending row `raksrc:spec:replica_pm`).

## Enable, start-up and standby

- en low: ring, latch, load and buffer currents off; the V-I converter, the bias and its lines stay
  biased, the line filters' bypass closes, stage 1 is held apart by the start kick.
- en rising: the ring reaches full swing within the start-up figure below (worst starting state,
  both control ends, every corner). The line filters run their start-up sequence (`cells/lfilt.spice`;
  design failure notes 40 and 42): at the edge every C_f is disconnected and every R_f bypassed,
  so the ring's start-up gate charge goes to the masters; at T_b (15 to 27 ns by corner) C_f of
  vbn and vbl comes back with the bypass still closed, and about 6 ns later their bypass opens
  (20 to 33 ns after the edge; limits bench, "bypass opening" below); vbp's C_f comes back at T_p
  and its bypass about 2 ns later, 32 to 52 ns after the edge (ss_hot the latest, scratch runs of
  the same cells), after the load replica's node has come back from the masters' steps. The
  frequency is settled by the project's rule (lines within 0.5 mV of their masters) from 60 ns
  after the edge: every frequency in this datasheet is measured from 60 ns.
- Least en-low time (design review R9; wake bench, en held low, CI run of 7ad8798): after
  power-up 602, 815, 705, 470 and 453 ns; after a full-range control step 349, 530, 346, 251 and
  199 ns (tt, ss_hot, ss_cold, ff_cold, ss_cold_rclow). In the CI run of 8e2abc3, before the second
  R9 attempt, these were 1.74 to more than 4 us and 1.16 to 2.42 us. While en is low each line's
  C_f hangs on its master, and a transmission gate joins the master straight to C_f; at en's
  rising edge C_f is disconnected and returns to the line later in the sequence with the value it
  held, so the masters must have carried it to its new value before en rises. The masters carry
  it through buffered diodes (tail, latch and PMOS masters: a native follower drives each gate line
  inside a loop that sets the gate where the master carries its input current, so the follower's
  offset moves only the master's cascoded drain; failure notes 43 and 47), and the load replica's
  OTA runs at 120 uA with a slew boost (note 46). After the supply and iref are up, and after a
  control step made while en is low, keep en low for at least that time; the figure is the time
  until every master is within 0.25 mV of its final value (half the settling rule, the other half
  left to the start-up sequence). Raised earlier, the ring starts (not always: enabled 100 ns after
  power-up the lines are not up, and stage 1 is held 0.2 to 34 mV apart, not 200), and a line left
  off by a millivolt or more then creeps back with R_f C_f (microseconds), which the settling rule
  from 60 ns after enable does not allow; the wake bench's rows at 100 and 300 ns after power-up
  and 200 ns after a step are missed (3 to 6 of the six runs at each corner break the rule;
  pending, `raksrc:spec:wake_settle_fault`, `wake_stuck`, `wake_apart`). What is still slow (failure
  notes 43 to 45, 48): after power-up the bias chain comes up in order (iref, the PMOS master's
  gate line, the op-amp's bias, vi's mirror gate vd, its cascode gate vcg, then the lines), and
  vd and vcg are plain diodes on I_vi (a buffered vd was unstable at the top of the band, a
  follower on vcg bent I_vi at the bottom). A third attempt, outside this design (failure notes 51
  to 54; vcg and the iref diode as buffered diodes), gave 299 ns after power-up and 260 ns after a
  step at tt in its own runs, and still missed the rows.
- en dropped and raised while running (limits bench): the block restarts through the whole
  sequence, within the start-up limit (rows t_restart, restart_stuck, restart_sequence).
- Standby current (en low, from a transient with the lines live): see the limits table. It scales
  with the control voltage: the load replica carries (1 + beta) I_T and the start kick sinks about
  I_T from stage 1 while disabled, so at the worse of 1.4 V and vdd control standby is 5.29 to
  8.85 mA (limits bench, issue 23's runs; it rose with issue 18's full tail master, vi's 1:5 leg and
  the release detector's reference leg, failure note 58K; 4.1 to 6.8 mA in the CI run of 7ad8798,
  1.29 mA at 0.2 V control at tt there; the second R9 attempt
  added about 0.5 mA: the replica OTA at 120 uA and the buffered masters' followers and sinks; 3.6
  to 6.3 mA in the CI run of 8e2abc3); the architecture's 1 mA budget is missed (pending, `budgets`,
  with the analysis of why neither the kick nor the replica can simply be cut, and the first
  attempt, failure note 50: a quarter-size replica and a half-size kick gave 2.47 mA at tt, 1.4 V
  control, with stage 1 too close at the edge).

## Limits of use (limits bench, extracted; issue 23's runs: signoff sim at the five corners on commit 63093a9, the cells of 411c699)

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_rclow |
|---|---|---|---|---|---|
| control 0 V: rests (1) or oscillates (0) | 0 | 0 | 0 | 0 | 0 |
| control 0 V: f (GHz) / swing (mVpp) | 0.0933 / 395 | 0.0789 / 417 | 0.0828 / 457 | 0.1080 (unsettled window) / 340 | 0.1166 / 273 |
| control 0 V back to 0.8 V: recovery (ns) | 224 | 256 | 238 | 194 | 196 |
| control at vdd: rests (1) or oscillates (0) | 0 | 0 | 0 | 0 | 0 |
| control at vdd: f (GHz) / swing (mVpp) / supply current (mA) | 2.7867 / 424 / 21.6 | 1.9444 / 440 / 18.0 | 2.3235 / 479 / 18.7 | 4.0807 / 348 / 25.5 | 3.1976 / 297 / 21.4 |
| control at vdd back to 0.8 V: recovery (ns) | 88 | 92 | 82 | 88 | 90 |
| restart after an enable drop, worst (ns) | 8.68 | 10.70 | 10.84 | 6.89 | 7.44 |
| bypass opening of vbn and vbl, T_b + T_o (ns) | 24.5 | 32.4 | 28.8 | 19.4 | 23.4 |
| bypass opening of vbp, T_p + T_o' (ns) | 39.3 | 51.7 | 45.7 | 31.1 | 36.9 |
| standby current, en low, worst of 1.4 V and vdd control (mA) | 6.80 | 5.29 | 5.53 | 8.85 | 7.11 |
| line time constant, slowest (us) / control bandwidth (kHz) | 3.02 / 53 | 3.39 / 47 | 3.36 / 47 | 2.63 / 61 | 2.70 / 59 |

Every restart reruns both steps of the sequence (vbn and vbl, then vbp) with the same timing as
the first start. At 0 V control the window (60 to 240 ns) settles at four corners; at ff_cold vbn
is still 1.79 mV across its filter resistor there, so that figure is printed apart as unsettled.
"Recovery": from the control's return to the ring holding its swing and the lines' masters back
at their 0.8 V values; the ring side of the lines then follows R_f C_f (the row above). At 0 V
control only the floor currents flow, and the ring still runs (0.079 to 0.117 GHz, 273 mVpp or
more at the load), below the specified range.

## Area

The drawn ring core (three delay cells, start kick and its release by the tail current;
`layout/ring.py`) is 87.2 x 66.5 um (5792 um2; the architecture's budget 60 x 40 um, missed:
pending, `budgets`; 78.8 x 65.0 um before issue 18's release block and W=36 loads). The other
blocks are not drawn; the line filters' three MOS capacitors alone are 3 x 2400 um2 of gate.

![Ring core layout](ring_layout.png)

## Curves

**Not rerun on issue 18's cells** (make sweep was not run in that stop): the curves below are of
the design before it (make sweep on commit 921830c, the cells of the CI run of 7ad8798, extracted ring, 121 control points at each of the five corners; 4501 s on 8 cores shared
with make corners' six runs and other runs, so not a time of its own: 1881 s alone in its run of
c46a45a): every one of the 605 points holds the settling rule (largest average across a
line-filter resistor 0.224 mV, at ss_hot; 0.194 mV in the sweep of c46a45a before the second R9
attempt), and no 10 mV step lowers the frequency. Its ends agree with the tune bench of the CI
run of 7ad8798 to the fourth digit. Issue 18 moved the band (see the rows above): the curves
show the former design's shape, not today's figures.

![Tuning curves](tuning_corners.png)
![Tuning gain](tuning_gain.png)
![Swing](swing.png)

## What is pending

The list `signoff/pending`, printed by every CI run, holds (CI run of 0917800):
`raksrc:spec:wake_settle_fault`, `raksrc:spec:wake_stuck`, `raksrc:spec:wake_apart` (the lines not
ready 100 to 300 ns after power-up nor 200 ns after a control step made while en is low: see the
least en-low time), `sweep` (not rerun on issue 18's cells), `phase-noise` (stretch
row, -81.2 to -82.9 dBc/Hz against -85), `budgets` (architecture targets missed: standby, sigma/mean
at ss_cold_rclow, beta, area among them), `ci-time` (.ci/run 27.8 minutes and 12,294 s of CPU on 8
cores against 20 and 8,000). Each row gives its best figure, its cause and its attempts.
