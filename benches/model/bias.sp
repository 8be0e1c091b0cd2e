* model/bias: the bias ratios for the model bench (raksrc/model_bench.py, step 2), a DC fixture.
* bias, driven by an ideal current I_vi into its ivi pin (no V-I), feeds through the line filters
* (lfilt, enabled: no DC current crosses their resistors) two copies of the extracted ring whose
* six nodes are all held at one level near the crossing (vdd - @VCM_DROP@ V) and whose en is high,
* so that no ring node moves and a ring's ground current is its tails' current alone (the release
* detector, enable inverters and dummies draw no DC current; the start kick is off once stage 1's
* cascode gate is up):
*   xra: bias lines as in use; its ground current (vgra) is 3 (I_T + I_L), pair and latch tails
*   xrb: the same with its latch line held at 0 V; its ground current (vgrb) is 3 I_T
* A DC sweep of I_vi over the band at vdd (the script steps it by the V-I's current for 0.1 V of
* control, from I_vi at 0.2 V to I_vi at 1.4 V), then I_vi at 0.8 V alone at vdd - 0.18 and vdd +
* 0.18 V, kept within the supply range 1.62 to 1.98 V (the bias's supply sensitivity). bias's other
* outputs end on their in-use levels: ioff on vi's op-amp input (vctl/3, about 0.27 V), ibias_oa on
* the op-amp's bias diode (about vdd - 0.75 V). The script fills the lines and values marked @...@
* and reads bias_mid.raw, bias_lo.raw and bias_hi.raw.
@INCLUDE@
.param dvs=0
vsup vdd 0 {vdd + dvs}
iref vdd iref 20u
iivi vdd ivi dc 0
xbias vdd 0 iref ivi vbnm vbnc vblm vbpm vbb ibias_oa ioff bias
xlf vdd 0 en vbnm vblm vbpm vbn vbl vbp lfilt
voff ioff 0 0.27
voa ibias_oa 0 {vdd + dvs - 0.75}
ven en 0 {vdd + dvs}
vcm ncm 0 {vdd + dvs - @VCM_DROP@}
vgra gra 0 0
vgrb grb 0 0
vblb vblb 0 0
xra vdd gra ncm ncm ncm ncm ncm ncm vbn vbnc vbl vbp en ring
xrb vdd grb ncm ncm ncm ncm ncm ncm vbn vbnc vblb vbp en ring
.save i(vgra) i(vgrb) v(vdd)

.control
set num_threads=1
set filetype=binary
dc iivi @IMIN@ @IMAX@ @ISTEP@
write bias_mid.raw i(vgra) i(vgrb) v(vdd)
destroy all
alterparam dvs = @DVS_LO@
reset
dc iivi @IVI_PUSH@ @IVI_PUSH@ 1u
write bias_lo.raw i(vgra) i(vgrb) v(vdd)
destroy all
alterparam dvs = @DVS_HI@
reset
dc iivi @IVI_PUSH@ @IVI_PUSH@ 1u
write bias_hi.raw i(vgra) i(vgrb) v(vdd)
destroy all
.endc
.end
