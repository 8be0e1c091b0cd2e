# raksrc review table

The faults of the plan's design review (DR1 to DR9, in the design review of the plan) and the
cases of the second review of the plan (issue 4), each with the test or run that answers it and
its status. Figures are from the sign-off run named in the README's results table (schematic
netlists with wire-load capacitors; no layout is drawn yet), unless the line names another run.

Status words: **met** (the test ran and the figure holds at every corner it names), **open**
(the test ran and a figure fails; the item is on the pending list), **not built** (the part or
test does not exist yet; the item is on the pending list).

## Design review of the plan

| Fault | What answers it | Status |
|---|---|---|
| DR1 first tuning step above +90 % at the slow corners | `ring`/`bias`: floor of 35 uA a stage (7 uA into the tail master, five times). Test: tune at ss_hot and ss_cold, row step_max | **open**: met at tt, ss_hot and ff_cold; 96.3 % at ss_cold (first step 0.2 to 0.3 V). The model's first-step figure is **not built** (model bench) |
| DR2 tail out of saturation at the crossing, ss_cold | `dcell`: dV = 0.5 V single-ended, LVT input pair, wide tail cascode. Test: tune prints tail_vds_min_mv; row step_min at ss_cold | **met** on the schematic (step_min and tail_vds_min_mv in the results table); extracted ring **not built** |
| DR3 supply pushing from an uncascoded V-I output leg | `vi`: output leg cascoded, its gate from a vdd-referenced replica. Test: push prints pushing_pct_per_v and ivi_pct_per_v at tt | **met** (pushing row) |
| DR4 start-up waiting for the bias | `bias`: every line live while en is low; en switches only the cascode gates of ring tails and latches, and the CML tails. Test: startup at 0.2 and 1.4 V prints t_start_ns and t_bias_ns at every corner | **met** (t_start row at all four corners) |
| DR5 bias-chain noise against the phase-noise stretch row | low-pass on vbn, vbl, vbp after the last mirror (f_c about 100 kHz, C >= 10 pF). Test: .noise of the bias chain in the model bench | **not built**: the filters wait for the noise estimate (the issue allows it); `bias` keeps a link resistor where the vbn filter goes |
| DR6 a crossed closing pair stops the ring | `dcell` inverting, `ring` wired straight. Test: startup's eight forced latch states | **met** (stuck row 0 at all four corners) |
| DR7 no headroom for an offset sink at 0.2 V control | `vi`: a PMOS sources I_off into R_off between the op-amp's inverting input and R_vi. Test: vi_loop prints voff_mv at 0.2 and 0.8 V and their difference | **met**: voff_diff_pct within the 2 % the review asks at every corner |
| DR8 measurement code that can pass a failure | `raksrc/measure.py` raises on every case listed. Test: the pytest cases in `tests/test_measure.py` (the specification's four and DR8's) | **met**: every case passes in the CI run; no case is listed as a miss |
| DR9 a startup bench that does not test its states | `benches/startup.sp`: stage 1 driven apart while disabled and checked at the edge; eight latch states forced by 1 ns PWL current kicks after a settled enable, every sign checked at release; exactly ten runs a control end, missing or unverified runs counted stuck. Planted fault `tests/faults/no_start_kick.patch` (kick gate tied off) | **met**: the faults check catches the planted fault by the stuck row |

## Second review of the plan (issue 4)

**Case 1. Frequency read before the bias-line filters settle.** The case holds for the plan: a
100 kHz line filter (time constant about 1.6 us) still carries most of the enable transient
after 100 ns, and the half-window drift check of DR8 cannot see an error that drifts 0.02 % in
4 ns. Rule for the filters when they are built (DR5): a frequency measurement counts as settled
only when the average voltage across each line-filter resistor over its measurement window is
below 0.5 mV; the benches save the two ends of every filter resistor and `measure.py` fails the
run otherwise. Status: **not built** (the filters and the rule's check come together; the item
is on the pending list). Without filters the lines settle with the bias loops' own time
constants (a few ns, failure notes 3 and 4), inside the 30 ns before each measurement window.

**Case 2. A fully switched output stage and the third-harmonic stretch row.** The case holds for
the plan as written (a square wave's third harmonic is -9.5 dBc). The first cut already answers
it: the CML pair is degenerated (66 ohm between its split tails), and the pre-driver is a small
LVT pair at low gm/I (about 3.6 /V) with 600 ohm loads, steered fully only near the peaks of the ring's swing, so
the output follows the ring's sloped waveform instead of limiting. Third-harmonic budget: each
output edge lasts at least 20 % of the period at the bottom of the band; the pre-driver and the
degenerated CML pair steer fully only near the peaks of the ring's swing, never over the edge; the swing keeps at least
200 mVpp into the load (half of the fully switched 400 mVpp). The tune bench's diagnostic hd3_tran_max_dbc (the worst third
harmonic over the 13 control points, from the transistor transient) stands in until the model's
hd3 row exists. Status: **already handled** on the schematic; the model row is **not built**.
