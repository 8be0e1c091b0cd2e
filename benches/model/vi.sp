* model/vi: the V-I transfer for the model bench (raksrc/model_bench.py, step 1).
* vi fed by bias exactly as in cells/raksrc.spice (bias sources I_off into vi's ioff pin and sinks
* the op-amp's bias current; vi's output current goes into bias's tail master at ivi; bias's ring
* lines are left open: they draw no DC current). A DC sweep of vctl from 0 to vdd by 20 mV at three
* supplies (vdd - 0.18, vdd, vdd + 0.18 V, the outer two kept within the supply range 1.62 to 1.98
* V: at a corner on its edge one of them is vdd itself); I_vi is read through the 0 V source vsense
* (the top cell's sense point). The script fills the lines and values marked @...@ (the corner's
* header and netlist, vdd, the supply offsets) and reads vi_*.raw.
@INCLUDE@
.param dvs=0
vsup vdd 0 {vdd + dvs}
* bench reference current, 20 uA into iref (as the benches feed the top cell)
iref vdd iref 20u
vctl vctl 0 0
xvi vdd 0 vctl ioff ivi_src ibias_oa vi
vsense ivi_src ivi 0
xbias vdd 0 iref ivi vbnm vbnc vblm vbpm vbb ibias_oa ioff bias
.save i(vsense) v(vdd)

.control
set num_threads=1
set filetype=binary
alterparam dvs = @DVS_LO@
reset
dc vctl 0 @VDD@ 0.02
write vi_lo.raw i(vsense) v(vdd)
destroy all
alterparam dvs = 0
reset
dc vctl 0 @VDD@ 0.02
write vi_mid.raw i(vsense) v(vdd)
destroy all
alterparam dvs = @DVS_HI@
reset
dc vctl 0 @VDD@ 0.02
write vi_hi.raw i(vsense) v(vdd)
destroy all
.endc
.end
