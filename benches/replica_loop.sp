* replica_loop: loop gain of the load replica's loop in bias (OTA -> vbp -> replica load -> rr ->
* OTA) at 0.2 and 1.4 V control (design review R7). signoff supplies the models, temperature,
* {vdd} and the cells.
* The whole raksrc is instantiated with en low: the ring is disabled (a unique, kicked operating
* point) while every bias line, the V-I converter and the replica stay live, as they are while
* running; the six ring loads hang on vbp as they do in use.
* Loop gain: Middlebrook's double injection at bias's 0 V probe source xbias.vrlp, from the OTA
* output (xbias.vbpo) to the vbp line (xdut.vbp, the line). Run 1 injects a voltage in that source, run 2 a
* current into vbp (iinj). With Tv = -v(vbpo)/v(vbp) and Ti = -i_ret/i_fwd,
* T = (Tv Ti - 1) / (Tv + Ti + 2). DC stays closed (neither injection has a DC part).
* Writes loopgain into replica_loop_0p2.raw and replica_loop_1p4.raw for the post step
* (python3 -m raksrc.benches replica_loop), which prints pm_deg (least) and ugf_mhz.
.include $ROOT/cells/raksrc.spice

vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 0.2
ven en 0 0
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
iinj 0 xdut.vbp dc 0 ac 0

.control
set num_threads=1
set filetype=binary
alter vctl dc = 0.2
op
print v(xdut.vbp) v(xdut.xbias.rr) v(xdut.xbias.vrf)
alter @v.xdut.xbias.vrlp[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10k 10g
let tv = -v(xdut.xbias.vbpo) / v(xdut.vbp)
set tvplot = $curplot
alter @v.xdut.xbias.vrlp[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g
let iret = i(v.xdut.xbias.vrlp)
let ti = -iret / (1 + iret)
let loopgain = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
write replica_loop_0p2.raw loopgain
alter @iinj[acmag] = 0

alter vctl dc = 1.4
op
print v(xdut.vbp) v(xdut.xbias.rr) v(xdut.xbias.vrf)
alter @v.xdut.xbias.vrlp[acmag] = 1
ac dec 40 10k 10g
let tv = -v(xdut.xbias.vbpo) / v(xdut.vbp)
set tvplot = $curplot
alter @v.xdut.xbias.vrlp[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g
let iret = i(v.xdut.xbias.vrlp)
let ti = -iret / (1 + iret)
let loopgain = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
write replica_loop_1p4.raw loopgain
.endc
.end
