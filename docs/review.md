# raksrc review table

The faults of the plan's design review (DR1 to DR9, in the design review of the plan) and the
cases of the second review of the plan (issue 4), and the findings of the review of the first cut
(R1 to R8), the review of the landed design (R9 to R14) and the review of the second landing (R15 to R18), each with the test or run that
answers it and its status. Figures of the sections before "Review of the landed design" are from
the CI run of 4b3a456 (issue 7's design: the ring and the V-I converter as now; the buffer, the
line filters' start-up sequence and the replica OTA have changed since) unless the line names
another run; they were not read again from a later run. The last section's figures are from the
CI run of 8e2abc3. Ring core extracted from its layout, other blocks as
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

### Mismatch budget (design review R1, redone for R10 on the extracted ring)

The share of sigma(f) from each device that carries or mirrors a current that sets f, sets the
swing, a node's capacitance or a line, at the three points of rows f_lo_mm and f_hi_mm: ff_cold
and ss_cold_rclow at 0.2 V control (bench mm_lo), ss_hot at 1.4 V (bench mm_hi). Made by
`make mmbudget` (`raksrc/mm_budget.py`; `docs/mm_budget.csv` and `docs/mm_budget_samples.csv`,
generated files) on commit a1509b6, whose cells are 8e2abc3's, with the ring extracted and its
fingers joined. The run was signoff sim of both benches with their 20 fixed-seed samples, then
168 sensitivity runs (2468 s in all, two ngspice runs at once), then the sample check's 63 runs
(27 s). An earlier run of the same steps on 05ac19e gave every figure the same.

Each sensitivity run is sample 1's own deck (signoff's model header, corner, temperature and
cells, in signoff's ngspice mode) with the kit's mismatch off and one device alone moved by one
sigma of the kit's own draw. f is measured as the bench measures it (settling rule, window from
60 ns). A device's share is |f/f_nominal - 1| at +1 sigma. A group of n alike devices (matched
halves, or the three stages with stage 2 moved) counts sqrt(n) times one.

What the kit draws (its mismatch statements in the continuous models, MC_MM_SWITCH): for a
transistor only the threshold (delvto; the current-factor and oxide terms, mulu0 and deltox, are
commented out in the kit, so there is no other term to cover), with sigma = A_vt/sqrt(w l mult),
w the total width (3.356, 5.456, 5.856 and 10.89 mV um for nfet_01v8, nfet_01v8_lvt, pfet_01v8,
pfet_01v8_lvt); nfet_01v8 draws inside swx_vth, which its model multiplies by a geometry factor
(1.19 at W=16 L=0.3, 1.29 at W=4 L=0.3, 1.38 at W=80 L=0.15), so its sigma is that much above the
bare Pelgrom figure that issue 6's table used. The runs move the device's own delvto with an
alter (nothing added to the netlist), so the term moved is exactly the kit's. res_high_po draws
its body (2.06 % over sqrt(w l)) and its head (6.3 % over sqrt(w)) apart: one sigma of the whole
resistor weighs each by its resistance at the corner (a ring load 0.52 %, against issue 6's
0.44 % for the body alone). MIM capacitors 0.47 % over sqrt(w l).

| Group (device moved) | n | sigma a device | s at +1 sigma, % (ff_cold / ss_cold_rclow / ss_hot) | share ff_cold (%) | share ss_cold_rclow (%) | share ss_hot (%) |
|---|---|---|---|---|---|---|
| op-amp input device (vi.opamp XM1, XM2) | 2 | 0.54 mV | -0.949 / -1.051 / -0.077 | 1.34 | 1.49 | 0.11 |
| op-amp mirror load (vi.opamp XM3, XM4) | 2 | 0.61 mV | +0.748 / +0.830 / +0.061 | 1.06 | 1.17 | 0.09 |
| op-amp second stage (vi.opamp XM5) | 1 | 0.43 mV | +0.020 / +0.015 / +0.001 | 0.02 | 0.02 | 0.00 |
| op-amp second-stage source (vi.opamp XM6) | 1 | 2.72 mV | +0.057 / +0.051 / +0.003 | 0.06 | 0.05 | 0.00 |
| divider upper units (vi XRD1, XRD2) | 2 | 0.123 / 0.123 / 0.123 % | -0.052 / -0.057 / -0.030 | 0.07 | 0.08 | 0.04 |
| divider lower unit (vi XRD3) | 1 | 0.123 / 0.123 / 0.123 % | +0.105 / +0.114 / +0.059 | 0.11 | 0.11 | 0.06 |
| R_off (vi XROF) | 1 | 0.163 / 0.163 / 0.162 % | -0.030 / -0.031 / -0.003 | 0.03 | 0.03 | 0.00 |
| R_vi units (vi XRV1, XRV2) | 2 | 0.163 / 0.163 / 0.162 % | -0.089 / -0.099 / -0.057 | 0.13 | 0.14 | 0.08 |
| output mirror (vi XMD, XMO) | 2 | 0.35 mV | +0.268 / +0.322 / +0.093 | 0.38 | 0.46 | 0.13 |
| output mirror cascodes (vi XMDC, XMOC) | 2 | 0.86 mV | +0.034 / +0.055 / +0.012 | 0.05 | 0.08 | 0.02 |
| cascode-gate diode (vi XMRB) | 1 | 3.85 mV | +0.025 / +0.009 / -0.000 | 0.03 | 0.01 | 0.00 |
| iref diode (bias XMr) | 1 | 0.76 mV | -1.049 / -1.146 / -0.297 | 1.05 | 1.15 | 0.30 |
| PMOS master's NMOS feed (bias XMn1) | 1 | 0.76 mV | +0.325 / +0.327 / +0.029 | 0.32 | 0.33 | 0.03 |
| PMOS master (bias XMpm) | 1 | 1.36 mV | +0.129 / +0.167 / +0.014 | 0.13 | 0.17 | 0.01 |
| PMOS master cascode (bias XMpmc) | 1 | 5.44 mV | +0.101 / +0.095 / +0.010 | 0.10 | 0.10 | 0.01 |
| I_off copy (bias XMpo) | 1 | 1.93 mV | -0.314 / -0.400 / -0.031 | 0.31 | 0.40 | 0.03 |
| I_off copy cascode (bias XMpoc) | 1 | 7.70 mV | -0.151 / -0.169 / -0.019 | 0.15 | 0.17 | 0.02 |
| floor copy (bias XMpf) | 1 | 2.30 mV | +0.166 / +0.210 / +0.017 | 0.17 | 0.21 | 0.02 |
| floor copy cascode (bias XMpfc) | 1 | 9.20 mV | +0.095 / +0.112 / +0.011 | 0.09 | 0.11 | 0.01 |
| vbnc feed (bias XMpn) | 1 | 0.61 mV | +0.002 / -0.002 / -0.003 | 0.00 | 0.00 | 0.00 |
| vbnc diode (bias XMbc) | 1 | 1.99 mV | +0.010 / -0.007 / -0.012 | 0.01 | 0.01 | 0.01 |
| vbnci feed (bias XMpi) | 1 | 1.36 mV | -0.015 / -0.010 / +0.004 | 0.02 | 0.01 | 0.00 |
| vbnci diode (bias XMbi) | 1 | 6.01 mV | -0.101 / -0.053 / +0.022 | 0.10 | 0.05 | 0.02 |
| tail master (bias XMv) | 1 | 1.83 mV | +3.743 / +4.070 / +1.172 | 3.74 | 4.07 | 1.17 |
| tail master cascode (bias XMvc) | 1 | 3.08 mV | +0.098 / +0.106 / +0.071 | 0.10 | 0.11 | 0.07 |
| latch chain NMOS copy (bias XMq) | 1 | 3.96 mV | +2.062 / +1.198 / +0.596 | 2.06 | 1.20 | 0.60 |
| latch chain copy cascode (bias XMqc) | 1 | 6.89 mV | +0.058 / +0.034 / +0.037 | 0.06 | 0.03 | 0.04 |
| latch chain PMOS diode (bias XMpl) | 1 | 5.44 mV | +1.568 / +1.004 / +0.404 | 1.57 | 1.00 | 0.40 |
| latch chain PMOS copy (bias XMpl2) | 1 | 5.44 mV | -1.644 / -1.096 / -0.421 | 1.64 | 1.10 | 0.42 |
| latch master (bias XMl) | 1 | 3.96 mV | -2.272 / -1.342 / -0.618 | 2.27 | 1.34 | 0.62 |
| latch master cascode (bias XMlc) | 1 | 6.89 mV | -0.068 / -0.037 / -0.040 | 0.07 | 0.04 | 0.04 |
| replica PMOS (bias XMrp) | 1 | 3.09 mV | -1.141 / -1.629 / -0.586 | 1.14 | 1.63 | 0.59 |
| replica resistor (bias XRrp) | 1 | 0.517 / 0.517 / 0.511 % | +0.242 / +0.349 / +0.047 | 0.24 | 0.35 | 0.05 |
| replica tail copy (bias XMrt) | 1 | 0.80 mV | -0.861 / -1.277 / -0.475 | 0.86 | 1.28 | 0.48 |
| replica tail copy cascode (bias XMrtc) | 1 | 1.34 mV | -0.024 / -0.036 / -0.030 | 0.02 | 0.04 | 0.03 |
| replica latch copy (bias XMrl) | 1 | 1.28 mV | -0.719 / -0.850 / -0.298 | 0.72 | 0.85 | 0.30 |
| replica latch copy cascode (bias XMrlc) | 1 | 2.14 mV | -0.021 / -0.023 / -0.018 | 0.02 | 0.02 | 0.02 |
| swing reference sink (bias XMn5) | 1 | 0.76 mV | +0.770 / +0.857 / +0.270 | 0.77 | 0.86 | 0.27 |
| swing reference R_dv (bias XRdv) | 1 | 0.740 / 0.742 / 0.739 % | -0.598 / -0.675 / -0.268 | 0.60 | 0.67 | 0.27 |
| replica OTA input (bias XMa, XMb) | 2 | 0.86 mV | +0.167 / +0.200 / +0.055 | 0.24 | 0.28 | 0.08 |
| replica OTA PMOS mirrors (bias XMla, XMlo, XMlb, XMlm) | 4 | 3.85 mV | +0.369 / +0.512 / +0.141 | 0.74 | 1.02 | 0.28 |
| replica OTA NMOS mirror (bias XMnb, XMno) | 2 | 1.84 mV | +0.340 / +0.407 / +0.111 | 0.48 | 0.58 | 0.16 |
| replica OTA tail (bias XMn3) | 1 | 0.76 mV | +0.001 / +0.003 / +0.002 | 0.00 | 0.00 | 0.00 |
| vbn/vbl bypass switch (lfilt XSbn, XSbl) | 2 | 2.88 mV | +0.005 / +0.002 / +0.000 | 0.01 | 0.00 | 0.00 |
| vbn/vbl C_f switch (lfilt XScn, XScl) | 2 | 4.07 mV | -0.001 / -0.001 / -0.000 | 0.00 | 0.00 | 0.00 |
| ring tail (dcell XMt) | 3 | 0.80 mV | -0.379 / -0.229 / -0.054 | 0.66 | 0.40 | 0.09 |
| ring tail cascode (dcell XMtc) | 3 | 1.34 mV | -0.011 / -0.007 / -0.005 | 0.02 | 0.01 | 0.01 |
| ring latch tail (dcell XMl) | 3 | 1.28 mV | +0.474 / +0.417 / +0.165 | 0.82 | 0.72 | 0.29 |
| ring latch cascode (dcell XMlc) | 3 | 2.14 mV | +0.014 / +0.013 / +0.013 | 0.02 | 0.02 | 0.02 |
| ring load PMOS (dcell XMp1, XMp2) | 6 | 3.09 mV | +0.186 / +0.270 / +0.095 | 0.46 | 0.66 | 0.23 |
| ring load resistor (dcell XRp1, XRp2) | 6 | 0.519 / 0.519 / 0.513 % | -0.045 / -0.050 / -0.007 | 0.11 | 0.12 | 0.02 |
| ring delay capacitor (dcell XCp, XCn) | 6 | 0.102 % | -0.003 / -0.003 / -0.003 | 0.01 | 0.01 | 0.01 |
| ring pair device (dcell XM1, XM2) | 6 | 2.88 mV | +0.001 / -0.000 / +0.001 | 0.00 | 0.00 | 0.00 |
| ring latch device (dcell XM5, XM6) | 6 | 3.52 mV | +0.001 / +0.002 / +0.002 | 0.00 | 0.00 | 0.00 |
| start kick bottom (ring XMk1) | 1 | 0.80 mV | +0.000 / +0.000 / +0.000 | 0.00 | 0.00 | 0.00 |
| **root-sum-square** | | | | **6.23** | **6.04** | **1.91** |
| measured sigma/mean (20 samples, n - 1) | | | | 9.09 | 8.84 | 2.86 |
| budget / measured | | | | 0.69 | 0.68 | 0.67 |

The root-sum-square is 6.23 % at ff_cold, 6.04 % at ss_cold_rclow and 1.91 % at ss_hot. The 20
samples give sigma/mean 9.09, 8.84 and 2.86 %. That is the sample standard deviation (n - 1),
the sigma that signoff prints (0.0334, 0.0358 and 0.047 GHz). Over n, as the review of the
landed design below quotes them, they are 8.86, 8.61 and 2.79 %. The budget is 0.69, 0.68 and
0.67 of the measured sigma (0.70, 0.70 and 0.69 over n): 30 to 33 % short, outside the 20 %
window at all three points.

No device that sets f is missing. The sample check prints each sample's draws of the budget's 101
devices from that sample's own deck. For each sample, the linear budget's sum of s x draw
predicts the change in f (correlation 0.998, 0.996 and 1.000; rms miss 0.67, 0.90 and 0.03 %).
The largest miss is seed 17 at ss_cold_rclow: +25.3 % measured against +21.9 % predicted, the
curvature at 2.5 sigma. The draws are the kit's: their standard deviation is 0.99 sigma for
thresholds and 1.04 for resistors. They are also independent: the correlation between devices
over the 20 samples is -0.004 +- 0.228, against 0 +- 0.229 expected.

What the root-sum-square leaves out is how these 20 seeds happen to line up. The groups' own
variances in the 20 samples give 6.58, 6.24 and 2.04 %. The cross terms (covariances of
independent draws that arise by chance over 20 samples) add 31, 28 and 4 %^2. The three points
share that one chance: the same seeds draw the same offsets at every corner. Such a spread is
rare for this budget: 0.38, 0.35 and 0.16 % of 100000 fixed-seed sets of 20 samples reach it. Seed
17 is above 0.45 GHz at both low points. It draws the tail master at +2.55 sigma and the replica
PMOS at -2.48 sigma, and both raise f: together they give 12.4 of its predicted 21.0 % at ff_cold.

The largest shares and the next repairs (design review R10):
- **Tail master** (bias XMv): 3.74, 4.07 and 1.17 %, the largest single device at every point.
  At the bottom of the band it runs in weak inversion at I_T/5, W=16 L=0.3 (1.83 mV, with the
  model's factor of 1.19). Four times its area halves its share. It shares W/L and L with the
  ring's tail bottoms, so both need the longer L, and the bottoms' gate charge on the line then
  needs note 41's buffered master (design failure notes 32B, 41).
- **Latch line** (bias XMq, XMpl, XMpl2, XMl): 3.82, 2.33 and 1.04 % together, each device 1.0 to
  2.3 % at 0.2 V. This is the chain that issue 6's table left out, and it is the second largest.
  Taking vbl from the tail master's gate (beta by drawn ratio, note 31B) removes all four; the
  latch current then follows the master's draw.
- **Load replica** (bias XMrp, XRrp, XMrt, XMrl and the OTA): 1.86, 2.57 and 0.88 %. The replica
  PMOS (1.14 and 1.63 %, 3.09 mV near threshold) and its tail and latch copies are each one copy
  against the ring's three stages. It is the second largest group at ss_cold_rclow. The repair is
  more area in the replica and in the OTA's mirrors (0.74 and 1.02 %).
- **Swing reference** (iref diode XMr, its sink XMn5, R_dv): 1.43, 1.58 and 0.48 %. The iref
  diode (1.05 and 1.15 %) was not in issue 6's table: it mirrors into R_dv's sink as well as into
  the PMOS master's feed. The repair is more area for XMr and XMn5 (W=10 L=2, 0.76 mV).
- **Op-amp** (vi): 1.71, 1.90 and 0.14 % (pair 1.34 and 1.49, loads 1.06 and 1.17). At 0.2 V its
  offset falls on the 33 mV across R_vi.
- **Ring**: 1.15, 1.06 and 0.38 % (tails 0.66, latch tails 0.82, loads 0.46 at ff_cold). The
  pair and latch devices, the delay capacitors, the cascodes, the line-filter switches and the
  kick (off in the window) each stay under 0.03 %.

With the tail master at four times the area and the latch line gone, the table's arithmetic (not
a run) leaves about 3.7 % at ff_cold and 4.3 % at ss_cold_rclow. The master's share would grow
somewhat, because the latch tails would then follow it.

## Review of the landed design (issue 12)

Findings R9 to R14 and the lesser points of the review held on the design of issues 6 and 7
(design review, section "Review of the landed design"). Figures: the CI run of
7ad8798 unless the line names another run.

| Finding | What answers it | Status |
|---|---|---|
| R9 lines left stale at enable after power-up or a control change | `benches/wake.sp` with `raksrc/wake.py`: supply and iref ramped up, en raised 100 and 300 ns later; the control stepped 0.2 to 1.4 V and back while en is low, en raised 200 ns later; both control ends, five corners; rows wake_settle_fault, wake_stuck, wake_apart; en-low runs that give the least en-low time after power-up and after a step (datasheet). Attempt 1 (design failure notes 31A to 33A: a slew boost on the replica OTA, the latch chain at I_T/5) was not kept. Attempt 2 (notes 43 to 48, kept): buffered diodes (native followers inside a loop that sets the gate where the master carries its input current, so the follower's offset moves only the cascoded drain) on the tail, latch and PMOS masters; the replica OTA at 120 uA with a dead-band slew boost and 22 pF; a transmission gate from each master to its C_f while en is low; vi's divider at a quarter of its resistance. A buffered diode on vi's mirror gate was unstable at the top of the band (note 44) and a follower on vi's cascode gate bent I_vi (note 48): not kept. Attempt 3 (notes 51 to 54, scratch on the branch r9-attempt3, not merged: vi's cascode gate and the iref diode buffered, a bleed in the replica OTA's boost: at tt 4 of 6 runs failing, stage 1 222.8 mV apart, 299 ns after power-up and 260 after a step; a buffered vd with its compensation scaled by I_vi was unstable or no faster; not run through the whole check) | **open**: 3 to 6 of the six runs break the settling rule at each corner, 1 to 3 stuck, stage 1 0.16 to 33.7 mV apart (6, 5 to 6 and 0.04 to 0.16 mV before attempt 2); least en-low time 453 to 815 ns after power-up and 199 to 530 ns after a step (1.74 to more than 4 us and 1.16 to 2.42 us before); pending rows wake_settle_fault, wake_stuck, wake_apart. Costs: standby about +0.5 mA, replica_pm 48.0 deg least (50.6 before), control input 70 kohm (280 before), power +0.9 mW at tt; one grid point (sf, 1.62 V, -20 C, poly low) lost stage 1's hold at half tail current in one start-up run (failure note 55, pending row `corners`). The datasheet states the least en-low time and that a control step settles in 7 to 8 line time constants |
| R10 the bottom of the band over mismatch | attempts in design failure notes 31B to 37B and 41: the latch line tied to the tail master's gate (beta by drawn ratio), tail and latch bottoms and the master at twice the area, wider loads and replica, larger load resistors. Branch commit 023d380 met f_lo_mm (ff_cold 0.354 to 0.406 GHz, 4.0 %; ss_cold_rclow 0.353 to 0.423 GHz, 5.5 %) in its own runs but left vbp unsettled at ss_hot (note 35B); with the line sequence of note 40 vbp settles, but start-up takes 15 to 27 ns at the top of the band (21.9 ns at tt) and stage 1 is 0.195 V apart at ff_cold (note 41), so it was not kept | **open**: f_lo_mm 0.321 to 0.410 GHz at ff_cold (met there, 7.0 %) and 0.355 to 0.466 GHz at ss_cold_rclow (7.2 %), two samples above 0.45 there; f_hi_mm met (1.570 to 1.707 GHz, 2.2 %); pending. The samples draw other offsets than in the CI run of 8e2abc3 (8.9 and 8.6 %), since R9's attempt 2 added devices: the change is mostly the draw. The mismatch budget above is redone on the extracted ring (make mmbudget, cells of 8e2abc3, not rerun on attempt 2's): its root-sum-square (6.23, 6.04 and 1.91 %) is 0.67 to 0.69 of that run's 20-sample sigma, not within the issue's 20 %; the sample check predicts every sample from its own draws and puts the rest on those seeds' chance alignment; its largest shares (tail master, latch line, replica) name the repairs |
| R11 the output swing follows the poly and iref | `cmlbuf`: a gain stage with capacitive source degeneration between pre-driver and output pair, every tail one device of nf unit fingers (no `m=`); `benches/swing_iref.sp` (control 0.2, 0.4 and 1.4 V at iref 19 and 21 uA), project row swing_iref; mm_lo and mm_hi print the swing; the datasheet states iref's tolerance (+-5 %); the line sequence of note 40 settles vbp at ss_hot, 21 uA, 0.2 V | **fixed**: least swing over the five corners 298.6 mVpp (ss_cold_rclow; 206.6 before the gain stage), 278.2 mVpp over iref +-5 % at the five corners (swing_iref met, ss_hot 423.3); over the operating range see the grid (README, results). The third harmonic's margin shrank (model -18.0 dBc at ss_cold against -15) |
| R12 the replica loop open at the top of the band at ss_cold_rclow | wider loads and replica (note 33B) close the loop there (50.9 to 57.6 deg at the five corners, in 023d380 and again with the line sequence of note 40, note 41) but cost the settling at ss_hot (35B) or the start-up (41); not kept. The OTA's tail went to 20 uA for vbp's settling (note 40), then to 120 uA with its capacitor at 22 pF for R9 (note 46), which lowered the margins | **open**: replica_pm has no figure at ss_cold_rclow (the loop is open at 1.4 V); 48.0 deg or more elsewhere (ff_cold 48.0, ss_cold 48.1, tt 49.0, ss_hot 57.7); pending |
| R13 standby current 3.6 to 6.3 mA | attempt 1 (scratch, failure note 50): the load replica at a quarter and the start kick at half: 2.47 mA at tt, 1.4 V control, but stage 1 only 142 to 169 mV apart at the edge (DR9, R4 ask 200); not kept. Analysis in the pending row `budgets` (the kick must sink about I_T at the top of the band to hold stage 1 0.2 V apart with the loads at vbp, and the replica must run while en is low for R9); R9's attempt 2 added about 0.5 mA | **open** (pending row `budgets`): 4.09 to 6.79 mA at the worse of 1.4 V and vdd control (limits bench) |
| R14 sign-off takes 60 minutes | `layout/join.py` joins the fingers of signoff extract's ring netlist (total w, nf, summed junction areas, no `m=`; pytest cases in `tests/test_join.py`), run by `make layout`; the ring cell's `extracted` key names it. Tune at tt on the joined netlist equals the finger-by-finger run of CI (4b3a456) to four digits; at the other corners it differs by up to 1 % (f_lo 0.4123 against 0.4087 GHz at ss_cold_rclow): the kit's size-dependent model terms see the whole device's width, as in the schematic, where Magic's netlist gave each finger its own | **partly fixed**: .ci/run 1537 s (25.6 minutes) on 8 cores with nothing else on the machine (target 20 minutes; pending row ci-time). Attempt 2: KLU in the transient benches (figures equal to their printed digits, about a tenth less time a run), the limits bench's 0 V run shorter, the project's rows longest bench first; R9's attempt 2 added about 40 devices and took the gain back (spec check CPU 7656 to 9190 s) |

Lesser points: t_start at ff_cold was set by the bypass opening: the sequence now reconnects C_f
before the bypass opens and the dummies switch with the switches (notes 40, 42), t_start 9.86 to
14.51 ns at the five corners (issue 23's runs), and the operating-range point that missed (ff, 1.98 V, 85 C, poly
low, note 38) is in the grid again (README); pushing at 0.2 V control from bias's uncascoded latch
mirror (11.67 %/V: the chain that would remove it, note 31B, was not kept; pending row
`budgets`); the datasheet's control-step settling says 7 to 8 line time constants (21 to 27 us),
not 5; the review table's figures come from the run the README names; the whole block's area
against the architecture's budget is still not estimated (pending row `budgets`).

## Review of the second landing (issue 18)

Findings R15 to R18 and the lesser points of the review held on the design of issue 12 (design
review, section "Review of the second landing"). Figures: the CI run of
411c699 unless the line names another run; helper runs on the branches kick, loads and
master are named in failure notes 56K to 58K, 56L to 58L and 56M to 59M.

| Finding | What answers it | Status |
|---|---|---|
| R15 the kick let go before the tail current was at half; vbnc dipped 174 mV | `ring`: the kick released by stage 1's tail current: a quarter copy of stage 1's tail (cascode gate gc1, bottom at vbn) against 5/8 of an always-on reference copy of equal finger width through an LVT PMOS mirror, two inverters to the kick gate; the trip point's sigma from the kit's matching figures about 2 % of k at the top of the band and 6 % at the bottom (three sigma: 0.59 to 0.66 and 0.52 to 0.74 of the final current); a pull-up XMka re-arms it as en falls (failure note 58T). `bias`: vbnc a buffered diode (native follower inside the diode's loop) with a 10 pF bypass. `benches/kick.sp`: the startup bench's enable runs alone at 1.4 and 0.2 V (both edges), judged by the same code; rows kick_stuck (every corner) and stuck_mm (20 samples at ss_cold_rclow and ff_cold, the two corners with the least hold in the nominal kick runs, 300 and 320 mV); the planted no-kick fault now fails kick_stuck | **met**: kick_stuck 0 at the five corners; stuck_mm 0 in every sample at ss_cold_rclow and ff_cold; the kick lets go at 83 to 89 % of the tail's final current (50.7 % least before, ss_cold_rclow samples) with stage 1 212 mV or more apart in the samples; vbnc dips 38 to 48 mV (184 to 223 before; target under 50); t_start and the restart rows met (t_start 9.86 to 14.51 ns, t_restart 6.89 to 10.84 ns; issue 23's runs). Standby rose instead of falling by I_T (5.29 to 8.85 mA; failure note 58K, pending `budgets`). The grid point sf, 1.62 V, -20 C, poly low: no stuck run in the startup bench and none in ten kick samples (helper runs, notes 56K to 58K); make corners not rerun (pending `corners`). Over mismatch, 20 kick samples a corner: 8.90 to 17.21 ns; the bypass opening dips one period to 91.6 % of the settled swing in the lowest sample, ss_cold_rclow, 1.4 V (failure notes 57T, 60; issue 23's runs) |
| R16 the loads and replica without headroom cold | loads and replica standard-Vt W=36 L=0.15 nf=8 (were W=24): at ss_cold_rclow, 1.4 V control, the load carries (1 + beta) I_T at dV with vbpm 185 mV above its rail (19 mV before), and would carry 2.40 mA at vbp = 0 against the 1.6 mA it must; the replica-loop capacitor 27 pF (22). pfet_01v8_lvt at its least L (W=32 L=0.35 for the same job) was weighed and not taken: 2.1 times the gate capacitance and 3.3 times the gate charge a load takes at enable, 3.3 against 2.5 mV of threshold sigma, 28 % less current hot (failure notes 56L to 58L) | **met**: replica_pm 48.1 to 55.6 deg at the five corners (open at ss_cold_rclow before); least step 5.09 % (2.67 before), tail V_DS 180 mV least; the grid's replica loop has a crossing at all 40 points, 43.6 deg least at fs, 1.98 V, poly high, 0.2 V control (outside the lock's corners; failure note 58L) |
| R17 the bottom of the band over mismatch and iref; poly twice at the bottom | `bias`: the tail master a full tail copy (W=80 L=0.3, 0.80 mV against 1.83 mV), the 1:5 step in `vi`'s output mirror (XMD W=160, XMO W=800, L=3), the floor copy at 35 uA into the full master; the latch chain copied from the full master at four times its former area with a 30 uA latch floor (the latch line tied to the master itself left the replica short of current at ss_hot, 0.2 V: failure note 56M). Swing reference: res_high_po kept; over the binding corners (ss_hot: high and 85 C; ss_cold_rclow: low and -20 C) its R spans 1.407, res_generic_nd 1.418 (120 ohm/sq +-10 % in the models signoff runs, tc1 +1.42e-3/K adding to the corner at both ends, no mismatch draw in the kit, pw2nd junctions), res_generic_po 1.45, res_generic_pd 1.57 (failure note 57M); res_high_po makes no thermal noise in ngspice (tool notes). The band re-centred with the delay capacitors (MIM 3.5 x 3.5 um, were 4.6). Rows f_lo_iref (five corners) and f_hi_iref (ss_hot) on the swing_iref bench's runs | **met** for the rows, target partly: f_lo_mm 0.324 to 0.379 GHz at ff_cold and 0.327 to 0.395 at ss_cold_rclow; f_hi_mm 1.685 to 1.800 GHz; f_lo_iref 0.3935 GHz least margin (ss_cold_rclow), f_hi_iref 1.7007 GHz; nominal f_lo 0.3671 GHz at most (target 0.39) and f_hi(ss_hot) 1.7411 (target 1.62): ratio 4.74; sigma/mean at 0.2 V 3.95 % at ff_cold and 4.57 % at ss_cold_rclow against 4 % (failure note 58M, pending `budgets`); make mmbudget not rerun on these cells. Costs: pushing 4.59 %/V at 0.8 V (row met, 0.22 before; note 59M), beta above 0.5 at the bottom (latch floor), standby higher |
| R18 sign-off does not fit two cores | the no-kick fault on the short kick bench (83 s in the CI run of c0f2ebd against 313 s); f_lo_mm read from the kick bench's 0.2 V run in the same samples as stuck_mm (the mm_lo bench only for make mmbudget); the wake bench's en-low stretches at the solver's own step (a 100 ps maximum step with an en-gated 14 GHz step pacer: figures equal, 206 against 310 s of CPU at tt, commit 2483822); the same pacer on the limits bench was slower and not kept (failure note 56T) | **open**: .ci/run 1714 s wall and 12,490 s of CPU on 8 cores (targets 20 minutes, 8,000 s): the kick bench's 20 samples at two corners, which the issue asks for, cost more than the fault and bench they replace; pending `ci-time` with three recorded attempts |

Lesser points. The joined netlist against the finger-by-finger one (design review R14, R18):
two terms see a joined device's whole width. (1) BSIM4's size-dependent parameters: with
ngspice's default (wnflag=0) an nf > 1 device is binned by its total width, so a W=80 nf=16 tail
carried 4.8 % more than its 16 fingers at tt (0.7 V gate, 0.8 V drain); the sign-off now sets
wnflag=1 (signoff/raksrc.toml and signoff/ring.toml, `[spice]`), and the joined device then gives
its fingers' current exactly. (2) The kit's wrapper of each transistor computes the corner's
threshold shift with a narrow-width factor of the instance's w (delvto = swx_vth (0.035 x 7 / w +
0.965) ...), which is the total width for a joined device and the finger's for Magic's netlist;
at tt the shift is zero, at the ss corners the joined device has the smaller shift (a W=80 nf=16
device 3.8 % more current than its fingers at 0.45 V gate, ss_cold_rclow header). Whole block,
wnflag=1, extracted ring joined against finger by finger (scratch signoff sim, cells of 4f990c8):
f at 0.2 V, ss_cold_rclow 0.41126 against 0.40764 GHz (+0.9 %); f at 1.4 V, ss_hot 1.64504 against
1.64405 GHz (+0.06 %). The finger-by-finger netlist is the one to trust (the drawn transistor is
its fingers, and the kit's geometry terms are fitted on them); the joined one reads the bottom of
the band 0.9 % high (the safe side of f_lo) and the top within 0.06 %, inside the margins the rows
keep, and it is four times faster, so the sign-off keeps it and states the difference.
`docs/swing.png` now shows every corner's whole curve (its top follows the largest swing).

## After the second landing

| Finding | What answers it | Status |
|---|---|---|
| Issue 23: full swing dated from the buffer's turn-on | `time_to_full_swing` counts periods from the ring's first transition (hysteresis); pytest: held level, both polarities; failure note 60 | **fixed**: t_start 9.86 to 14.51 ns, t_restart 6.89 to 10.84 ns (signoff sim, 63093a9) |
