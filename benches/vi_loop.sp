* vi_loop: loop gain, offset and output current of the V-I converter (vi) at 0.2, 0.8 and 1.4 V
* control (design review DR7; the specification's V-I loop row). signoff supplies the models,
* temperature, {vdd} and the cells vi and opamp.
* Loop gain: Middlebrook's double injection at the pass gate. vi carries a 0 V source (xvi.vpg)
* from the op-amp output (xvi.oa) to the pass gate (xvi.pg). Run 1 injects a voltage in that
* source, run 2 a current into xvi.pg (iinj). With Tv = -v(oa)/v(pg) and Ti = -i_ret/i_fwd,
* T = (Tv Ti - 1) / (Tv + Ti + 2): the loop gain with the op-amp loaded by the pass gate exactly
* as in use. DC stays closed (neither injection has a DC part).
* The bench sources I_off = 10 uA into ioff and sinks the op-amp's 20 uA bias, as bias does.
* Prints voff_mv_0p2 and voff_mv_0p8 (V_off = vctl/3 - I_pass R_vi, with R_vi = V(rt) / (I_pass +
* I_off) measured), ivi_ua_* (5 I_vi as vi sources it out of iout, through the 0 V source vsi: the
* current bias sees, output mirror included) and ipass_ua_* (pass-device current); writes loopgain
* into vi_loop_0p2.raw, vi_loop_0p8.raw and vi_loop_1p4.raw for the post step (python3 -m raksrc.benches vi_loop).
.include $ROOT/cells/vi.spice

Vdd  vdd 0 {vdd}
Vctl vctl 0 0.8
Ib   ibias 0 dc 20u
Io   0 ioff dc 10u
* iout load: a copy of bias's tail master diode (nfet_01v8 W=80 L=0.3 nf=16, a full tail copy
* since the 1:5 step moved into vi's mirror), so the cascoded output leg sits at the voltage it has
* in use.
Vsi  iout iod 0
XND  iod iod 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16
xvi  vdd 0 vctl ioff iout ibias vi
Iinj 0 xvi.pg dc 0 ac 0

.control
set num_threads=1
set filetype=binary
alter vctl dc = 0.2
op
let ivi = @m.xvi.xmp.msky130_fd_pr__nfet_01v8_lvt[id]
let voff_mv_0p2 = 1000 * (0.2 / 3 - v(xvi.rt) * ivi / (ivi + 10e-6))
let ivi_ua_0p2 = 1e6 * i(vsi)
let ipass_ua_0p2 = 1e6 * ivi
print voff_mv_0p2 ivi_ua_0p2 ipass_ua_0p2
alter @v.xvi.vpg[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 10g
let tv = -v(xvi.oa) / v(xvi.pg)
set tvplot = $curplot
alter @v.xvi.vpg[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let iret = i(v.xvi.vpg)
let ti = -iret / (1 + iret)
let loopgain = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
write vi_loop_0p2.raw loopgain
alter @iinj[acmag] = 0

alter vctl dc = 0.8
op
let ivi = @m.xvi.xmp.msky130_fd_pr__nfet_01v8_lvt[id]
let voff_mv_0p8 = 1000 * (0.8 / 3 - v(xvi.rt) * ivi / (ivi + 10e-6))
let ivi_ua_0p8 = 1e6 * i(vsi)
let ipass_ua_0p8 = 1e6 * ivi
print voff_mv_0p8 ivi_ua_0p8 ipass_ua_0p8
alter @v.xvi.vpg[acmag] = 1
ac dec 40 1k 10g
let tv = -v(xvi.oa) / v(xvi.pg)
set tvplot = $curplot
alter @v.xvi.vpg[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let iret = i(v.xvi.vpg)
let ti = -iret / (1 + iret)
let loopgain = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
write vi_loop_0p8.raw loopgain
alter @iinj[acmag] = 0

alter vctl dc = 1.4
op
let ivi = @m.xvi.xmp.msky130_fd_pr__nfet_01v8_lvt[id]
let ivi_ua_1p4 = 1e6 * i(vsi)
let ipass_ua_1p4 = 1e6 * ivi
print ivi_ua_1p4 ipass_ua_1p4
alter @v.xvi.vpg[acmag] = 1
ac dec 40 1k 10g
let tv = -v(xvi.oa) / v(xvi.pg)
set tvplot = $curplot
alter @v.xvi.vpg[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let iret = i(v.xvi.vpg)
let ti = -iret / (1 + iret)
let loopgain = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
write vi_loop_1p4.raw loopgain
.endc
.end
