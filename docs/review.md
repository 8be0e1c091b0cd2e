# raksrc review table

The faults of the plan's design review (DR1 to DR9, in the design review of the plan) and the
cases of the second review of the plan (issue 4), and the findings of the review of the first cut
(R1 to R8), and the review of the landed design (R9 to R14), each with the test or run that
answers it and its status. Figures of the sections before "Review of the landed design" are from
the CI run of 4b3a456 (issue 7's design: the ring and the V-I converter as now; the buffer, the
line filters' start-up sequence and the replica OTA have changed since) unless the line names
another run; they were not read again from a later run. The last section's figures are from the
CI run of 8e2abc3, which the README names. Ring core extracted from its layout, other blocks as
schematics.

Status words: **met** (the test ran and the figure holds at every corner it names), **open**
(the test ran and a figure fails; the item is on the pending list), **not built** (the part or
test does not exist yet; the item is on the pending list).

## Design review of the plan

| Fault | What answers it | Status |
|---|---|---|
| DR1 first tuning step above +90 % at the slow corners | `ring`/`bias`: floor of 35 uA a stage (7 uA into the tail master, five times). Test: tune at ss_hot and ss_cold, row step_max | **met** on the extracted ring at five corners (largest step 77.3 % at ss_cold_rclow, CI run of 4b3a456; the first cut's 96.3 % at ss_cold was answered by the ring's resistive loads, design failure note 11). The model bench computes the first step and f_lo at each corner (datasheet, model table: first step 68 to 77 %) |
| DR2 tail out of saturation at the crossing, ss_cold | `dcell`: dV = 0.5 V single-ended, LVT input pair, wide tail cascode. Test: tune prints tail_vds_min_mv; row step_min at ss_cold | **met** on the extracted ring at five corners (step_min and tail_vds_min_mv in the results table; least tail drain voltage 175 mV at ss_cold_rclow) |
| DR3 supply pushing from an uncascoded V-I output leg | `vi`: output leg cascoded, its gate from a vdd-referenced replica. Test: push prints pushing_pct_per_v and ivi_pct_per_v at tt | **met** (pushing row) |
| DR4 start-up waiting for the bias | `bias`: every line live while en is low; en switches only the cascode gates of ring tails and latches, and the CML tails. Test: startup at 0.2 and 1.4 V prints t_start_ns and t_bias_ns at every corner | **met** (t_start row at all five corners) |
| DR5 bias-chain noise against the phase-noise stretch row | low-pass on vbn, vbl, vbp after the last mirror (f_c about 100 kHz, C >= 10 pF). Test: .noise of the bias chain in the model bench | **built**: `lfilt` (R_f 160 kohm, C_f 11 to 18 pF MOS a line, corner about 50 to 60 kHz, with a start-up sequence, design failure notes 23, 24, 28, 29); the model bench's estimate gives the bias chain -86 to -89 dBc/Hz with the filters (-69 at tt without); the stretch row itself is missed by the delay cells (pending `phase-noise`) |
| DR6 a crossed closing pair stops the ring | `dcell` inverting, `ring` wired straight. Test: startup's eight forced latch states | **met** (stuck row 0 at all five corners) |
| DR7 no headroom for an offset sink at 0.2 V control | `vi`: a PMOS sources I_off into R_off between the op-amp's inverting input and R_vi. Test: vi_loop prints voff_mv at 0.2 and 0.8 V and their difference | **met**: voff_diff_pct within the 2 % the review asks at every corner |
| DR8 measurement code that can pass a failure | `raksrc/measure.py` raises on every case listed. Test: the pytest cases in `tests/test_measure.py` (the specification's four and DR8's) | **met**: every case passes in the CI run; no case is listed as a miss |
| DR9 a startup bench that does not test its states | `benches/startup.sp`: stage 1 driven apart while disabled and checked at the edge; eight latch states forced by 1 ns PWL current kicks after a settled enable, every sign checked at release; exactly ten runs a control end, missing or unverified runs counted stuck. Planted fault `tests/faults/no_start_kick.patch` (the kick's current sink removed from schematic and layout) | **met**: the faults check catches the planted fault by the stuck row |

## Second review of the plan (issue 4)

**Case 1. Frequency read before the bias-line filters settle.** The case holds for the plan: a
100 kHz line filter (time constant about 1.6 us) still carries most of the enable transient
after 100 ns, and the half-window drift check of DR8 cannot see an error that drifts 0.02 % in
4 ns. Rule for the filters when they are built (DR5): a frequency measurement counts as settled
only when the average voltage across each line-filter resistor over its measurement window is
below 0.5 mV; the benches save the two ends of every filter resistor and `measure.py` fails the
run otherwise. Status: **built and met**: `measure.check_settled` applies the rule to every
frequency window of tune, push, mm_lo, mm_hi, mismatch, the sweep and the model bench's whole-VCO
run, and to the disabled state before each enable edge (pytest cases in `tests/test_measure.py`).
It failed the first filters twice (design failure notes 24 and 28); every window now starts
60 ns after enable, and in the CI run of 4b3a456 the largest offset in any tune window is
0.43 mV (ss_hot; 0.12 to 0.21 mV at the other corners).

**Case 2. A fully switched output stage and the third-harmonic stretch row.** The case holds for
the plan as written (a square wave's third harmonic is -9.5 dBc). The first cut already answers
it: the CML pair is degenerated (about 30 ohm of generic poly between its split tails, the kit's 48.2 ohm/sq; the first cut's comment said 66), and the pre-driver is a small
LVT pair at low gm/I (about 3.6 /V) with about 700 ohm loads, steered fully only near the peaks of the ring's swing, so
the output follows the ring's sloped waveform instead of limiting. Third-harmonic budget: each
output edge lasts at least 20 % of the period at the bottom of the band; the pre-driver and the
degenerated CML pair steer fully only near the peaks of the ring's swing, never over the edge; the swing keeps at least
200 mVpp into the load (half of the fully switched 400 mVpp). The tune bench's diagnostic hd3_tran_max_dbc (the worst third
harmonic over the 13 control points, from the transistor transient) stands in until the model's
hd3 row exists. Status: **met**: the model's hd3 row (the buffer's measured transfer applied to
the ring's waveform, with its poles) is -29.8 to -33.5 dBc over the five corners (model bench),
the transistor transient's -30.0 to -33.9 dBc (tune, CI run of 4b3a456).

## Review of the first cut

Findings R1 to R8 of the review held on the first cut (design review, section "Review of the first
cut"). Figures: the CI run named in the README unless the line names another run.

| Finding | What answers it | Status |
|---|---|---|
| R1 the band's ends do not survive mismatch | `vi`/`opamp`: op-amp pair W=200 L=2 and loads at moderate inversion, a wide-swing cascoded output mirror at L=4; `bias`: the PMOS master and its copies (I_off, floor) at L=4 with 4x area, a whole-load replica; `dcell`: a resistor beside each PMOS load. Test: rows f_lo_mm (ff_cold, ss_cold_rclow) and f_hi_mm (ss_hot), 20 fixed-seed samples each; the mismatch budget below | **open**: f_hi_mm met (1.550 to 1.762 GHz at ss_hot, 20 samples); f_lo_mm missed: one of 20 samples above 0.45 GHz at ff_cold (0.303 to 0.459) and at ss_cold_rclow (0.337 to 0.506), the same seed (17) at both (pending, with the next repairs the budget names). sigma/mean at 0.2 V fell from 19.3 % (review's 40 samples, ff_cold) to about 8 % |
| R2 the band spreads as 1/rho squared | the ring's resistive loads make the swing the replica's at every corner, so f follows I_T / dV again; the swing reference itself still follows the poly (no voltage reference in the block) | **partly fixed**: ratio f_hi(ss_hot) / max f_lo over five corners 4.05 (1.651 / 0.408 GHz) (first cut 2.82); the swing reference is on the pending row `budgets` |
| R3 poly corners independent of the transistors break f_lo and the swing | the ring's resistive loads (f_lo at ss_cold_rclow 0.579 GHz in the first cut); `cmlbuf`: 8 mA tail into 77 ohm loads, headroom for its tails at ss_hot. Test: the lock's fifth corner | **fixed** for the rows: f_lo 0.408 GHz and swing 205.8 mVpp at ss_cold_rclow; the 220 mVpp target and a swing free of the poly are on the pending row `budgets` |
| R4 the start kick is released before the tails turn on | `ring`: the kick is released by stage 1's own switched cascode gate (gc1, a new monitor port of `dcell`) through a threshold detector, 0.6 to 1.6 ns after the edge; `benches/startup.sp` reads stage 1's tail current by an ammeter copy and checks \|o1p - o1n\| >= 0.2 V at half tail current as well as at the edge; pytest case `test_startup_needs_stage_one_apart_at_half_tail_current` | **fixed**: stuck 0 at five corners; the planted no-kick fault fails the stuck row through both checks (faults check of the CI run: four enable runs counted stuck at each corner, each failing at the edge and at half tail current) |
| R5 the replica is one small finger and the loads leave triode | `bias`: the replica is one whole load (PMOS W=24 and its resistor) with full-size tail and latch copies; OTA inputs W=8 L=2. The PMOS loads are by design near threshold at the bottom of the band: the resistor beside each sets the level there (design failure note 11) | **fixed** (the replica's share of sigma(f) is in the budget below) |
| R6 pushing measured at 0.8 V only | `benches/push.sp` at 0.2, 0.8 and 1.4 V control | **fixed**: at tt 0.54 %/V at 0.8 V (the row), 11.40 %/V at 0.2 V and 2.15 %/V at 1.4 V; the 0.2 V figure is on the pending row `budgets` |
| R7 the replica loop has no stability bench | `benches/replica_loop.sp` (Middlebrook injection at a 0 V probe source in `bias`, ring disabled), project row replica_pm >= 45 deg at every corner | **open at one corner**: 64.9 deg or more at tt, ss_hot, ss_cold and ff_cold; at ss_cold_rclow, 1.4 V control, the loop is open (no unity-gain crossing: the loads cannot carry the current at dV there, the OTA rests at its rail); pending, design failure note 22 |
| R8 code and comments | the post-step entry is `python3 -m raksrc.benches BENCH` (measure.py imports nothing of the benches); cmlbuf's comments give the kit's sheet resistances | **fixed** |

### Mismatch budget (design review R1)

The share of sigma(f) from each matched group at the band's ends. Each sensitivity is one scratch
run of the whole VCO with a 1 mV gate offset source in one device (or one resistor 1 % longer),
with signoff's model header and ngspice mode, on the schematic of commit 6426c8e (wire loads of
10 fF, delay capacitors 7.5 x 7.5 um; before the layout, so the extracted ring's figures differ a
little). Sigma per device is the kit's Pelgrom figure over sqrt(W L) (nfet_01v8 3.36, nfet_01v8_lvt
5.46, pfet_01v8 5.86, pfet_01v8_lvt 10.89 mV um; res_high_po 2.06 % um); a group of n alike
devices counts sqrt(n) times one. Points: ff_cold and ss_cold_rclow at 0.2 V control, ss_hot at
1.4 V (0.370, 0.413 and 1.618 GHz in those runs).

The table leaves out the latch line's copy chain (bias XMq, and the PMOS mirror XMpl/XMpl2 that
feeds the latch master): scratch runs on the mm_lo bench's samples of the CI run of 4b3a456 show
it carrying much of the spread at 0.2 V control (design failure notes, entry 30): a large part
of why the table's sum falls short of the sigma the bench measures.

| Group (device offset) | n | sigma a device | sensitivity, %/mV (or %/%), ff_cold / ss_cold_rclow / ss_hot | share ff_cold 0.2 V (%) | share ss_cold_rclow 0.2 V (%) | share ss_hot 1.4 V (%) |
|---|---|---|---|---|---|---|
| op-amp input device (opamp XM1) | 2 | 0.54 mV | -1.93 / -2.12 / -0.16 | 1.49 | 1.63 | 0.12 |
| op-amp mirror load (opamp XM3) | 2 | 0.61 mV | -1.24 / -1.38 / -0.10 | 1.07 | 1.19 | 0.09 |
| vi output mirror (vi XMO) | 2 | 0.35 mV | +0.90 / +1.07 / +0.36 | 0.45 | 0.53 | 0.18 |
| I_off copy (bias XMpo) | 1 | 1.93 mV | -0.25 / -0.29 / -0.02 | 0.49 | 0.55 | 0.04 |
| floor copy (bias XMpf) | 1 | 2.30 mV | +0.11 / +0.13 / +0.01 | 0.26 | 0.29 | 0.02 |
| PMOS master (bias XMpm) | 1 | 1.36 mV | +0.15 / +0.17 / +0.02 | 0.21 | 0.23 | 0.02 |
| tail master (bias XMv) | 1 | 1.53 mV | -2.04 / -2.22 / -0.67 | 3.12 | 3.40 | 1.03 |
| one ring tail (dcell XMt) | 3 | 0.69 mV | +1.44 / +0.81 / +0.18 | 1.71 | 0.96 | 0.21 |
| latch master (bias XMl) | 1 | 3.06 mV | +0.61 / +0.37 / +0.17 | 1.86 | 1.15 | 0.53 |
| replica PMOS (bias XMrp) | 1 | 3.09 mV | -0.44 / -0.62 / -0.23 | 1.36 | 1.93 | 0.71 |
| replica resistor (bias XRrp) | 1 | 0.44 % | +0.47 / +0.68 / +0.09 | 0.21 | 0.30 | 0.04 |
| replica tail copy (bias XMrt) | 1 | 0.69 mV | +1.22 / +1.85 / +0.66 | 0.84 | 1.27 | 0.45 |
| replica OTA input (bias XMa) | 2 | 0.84 mV | -0.21 / -0.25 / -0.07 | 0.24 | 0.30 | 0.08 |
| replica OTA load (bias XMla) | 4 | 5.45 mV | +0.10 / +0.13 / +0.04 | 1.07 | 1.44 | 0.43 |
| swing reference R_dv (bias XRdv) | 1 | 0.70 % | -0.83 / -0.95 / -0.39 | 0.58 | 0.66 | 0.27 |
| one ring load PMOS (dcell XMp1) | 6 | 3.09 mV | +0.22 / +0.31 / +0.12 | 1.67 | 2.37 | 0.88 |
| one ring load resistor (dcell XRp1) | 6 | 0.44 % | -0.26 / -0.30 / -0.04 | 0.28 | 0.32 | 0.05 |
| one ring pair device (dcell XM1) | 6 | 2.88 mV | -0.00 / -0.00 / +0.00 | 0.00 | 0.01 | 0.00 |
| one ring latch device (dcell XM5) | 6 | 3.52 mV | -0.00 / -0.00 / -0.00 | 0.01 | 0.01 | 0.00 |
| **root-sum-square** | | | | **5.2** | **5.7** | **1.8** |

The budget's sum (5.2 to 5.7 % at 0.2 V, 1.8 % at 1.4 V) is below what the 20-sample runs show
(about 8 % and 2.7 %): devices not in the table (cascodes, the kick, switches) and one outlying
sample (seed 17, 3 sigma) make the rest. The largest shares name the next repairs: the tail and
latch masters (weak inversion at 0.2 V: a larger master at the same current density), the near-
threshold PMOS loads and their replica (lower gm/I), the op-amp.

## Review of the landed design (issue 12)

Findings R9 to R14 and the lesser points of the review held on the design of issues 6 and 7
(design review, section "Review of the landed design"). Figures: the CI run named in the README
(CI run of 8e2abc3) unless the line names another run.

| Finding | What answers it | Status |
|---|---|---|
| R9 lines left stale at enable after power-up or a control change | `benches/wake.sp` with `raksrc/wake.py`: supply and iref ramped up, en raised 100 and 300 ns later; the control stepped 0.2 to 1.4 V and back while en is low, en raised 200 ns later; both control ends, five corners; rows wake_settle_fault, wake_stuck, wake_apart; en-low runs that give the least en-low time after power-up and after a step (datasheet; a run that does not settle by its end gives no figure and no longer voids the rows). The circuit change tried (a slew boost on the replica OTA, the latch chain at I_T/5: design failure notes 31A to 33A) shortened the least en-low time but met no row, and was not kept; this stop's line sequence and replica OTA at 20 uA (notes 40, 42) shortened it again but were made for the settling rule at enable, not for this row | **open**: every wake row missed at every corner (the lines off by up to 983 mV; least en-low time 1.74 to 2.52 us after power-up at tt, ff_cold and ss_cold_rclow, longer than 4 us at ss_hot and ss_cold; 1.16 to 2.42 us after a step at the five corners); pending rows wake_settle_fault, wake_stuck, wake_apart. The datasheet states the least en-low time and that a control step settles in 7 to 8 line time constants |
| R10 the bottom of the band over mismatch | attempts in design failure notes 31B to 37B and 41: the latch line tied to the tail master's gate (beta by drawn ratio), tail and latch bottoms and the master at twice the area, wider loads and replica, larger load resistors. Branch commit 023d380 met f_lo_mm (ff_cold 0.354 to 0.406 GHz, 4.0 %; ss_cold_rclow 0.353 to 0.423 GHz, 5.5 %) in its own runs but left vbp unsettled at ss_hot (note 35B); with this stop's line sequence vbp settles, but start-up takes 15 to 27 ns at the top of the band (21.9 ns at tt) and stage 1 is 0.195 V apart at ff_cold (note 41), so it was not kept | **open**: f_lo_mm 0.299 to 0.460 GHz at ff_cold and 0.335 to 0.515 GHz at ss_cold_rclow (sigma/mean 8.9 and 8.6 %), one sample above 0.45 at each; f_hi_mm met (1.538 to 1.766 GHz, 2.8 %); pending. The mismatch budget above is still issue 6's (not redone on the extracted ring) |
| R11 the output swing follows the poly and iref | `cmlbuf`: a gain stage with capacitive source degeneration between pre-driver and output pair, every tail one device of nf unit fingers (no `m=`); `benches/swing_iref.sp` (control 0.2, 0.4 and 1.4 V at iref 19 and 21 uA), project row swing_iref; mm_lo and mm_hi print the swing; the datasheet states iref's tolerance (+-5 %); the line sequence of note 40 settles vbp at ss_hot, 21 uA, 0.2 V | **fixed**: least swing over the five corners 298.8 mVpp (ss_cold_rclow; 206.6 before the gain stage), 278.4 mVpp over iref +-5 % at the five corners (swing_iref met, ss_hot 424.4); over the operating range see the grid (README, results). The third harmonic's margin shrank (model -18.0 dBc at ss_cold against -15) |
| R12 the replica loop open at the top of the band at ss_cold_rclow | wider loads and replica (note 33B) close the loop there (50.9 to 57.6 deg at the five corners, in 023d380 and again with this stop's line sequence, note 41) but cost the settling at ss_hot (35B) or the start-up (41); not kept. The OTA's tail went to 20 uA for vbp's settling (note 40), which lowered the margins (ff_cold 50.6 deg) | **open**: replica_pm has no figure at ss_cold_rclow (the loop is open at 1.4 V); 50.6 deg or more elsewhere; pending |
| R13 standby current 3.6 to 6.3 mA | not attempted in issue 12: analysis in the pending row `budgets` (the kick must sink about I_T at the top of the band to hold stage 1 0.2 V apart with the loads at vbp, and the replica must run while en is low for R9) | **open** (pending row `budgets`): 3.6 to 6.3 mA at the worse of 1.4 V and vdd control (limits bench) |
| R14 sign-off takes 60 minutes | `layout/join.py` joins the fingers of signoff extract's ring netlist (total w, nf, summed junction areas, no `m=`; pytest cases in `tests/test_join.py`), run by `make layout`; the ring cell's `extracted` key names it. Tune at tt on the joined netlist equals the finger-by-finger run of CI (4b3a456) to four digits; at the other corners it differs by up to 1 % (f_lo 0.4123 against 0.4087 GHz at ss_cold_rclow): the kit's size-dependent model terms see the whole device's width, as in the schematic, where Magic's netlist gave each finger its own | **partly fixed**: .ci/run 1541 s (25.7 minutes) on 8 cores with nothing else on the machine (target 20 minutes; pending row ci-time) |

Lesser points: t_start at ff_cold was set by the bypass opening: the sequence now reconnects C_f
before the bypass opens and the dummies switch with the switches (notes 40, 42), t_start 7.6 to
11.3 ns at the five corners, and the operating-range point that missed (ff, 1.98 V, 85 C, poly
low, note 38) is in the grid again (README); pushing at 0.2 V control from bias's uncascoded latch
mirror (unchanged, 10.76 %/V: the chain that would remove it, note 31B, was not kept; pending row
`budgets`); the datasheet's control-step settling says 7 to 8 line time constants (21 to 27 us),
not 5; the review table's figures come from the run the README names; the whole block's area
against the architecture's budget is still not estimated (pending row `budgets`).
