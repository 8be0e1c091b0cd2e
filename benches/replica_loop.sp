* replica_loop: loop gain of the load replica's loop in bias (OTA -> vbpm -> replica load -> rr ->
* OTA) at 0.2 and 1.4 V control (design review R7), in both states of the block. signoff supplies
* the models, temperature, {vdd} and the cells.
* Disabled (en low): the ring is off (a unique, kicked operating point) while every bias line, the
* V-I converter and the replica stay live; lfilt's bypass is closed and its C_f hangs on the line,
* so the loop node sees the vbp line's 10 pF through the bypass switch.
* Running (en high): lfilt's bypass is open and the line (the six ring loads and C_f) hangs on the
* loop node only through R_f (about 320 kohm), as after the start-up sequence. The ring's own
* operating point there may be a balanced one, which an AC run of the loop tolerates: the ring's
* loads sit behind R_f, and the figure is the loop's, not the ring's.
* Loop gain: Middlebrook's double injection at bias's 0 V probe source xbias.vrlp, from the OTA
* output (xbias.vbpo) to the loop node (xdut.vbpm). Run 1 injects a voltage in that source, run 2
* a current into vbpm (iinj). With Tv = -v(vbpo)/v(vbpm) and Ti = -i_ret/i_fwd,
* T = (Tv Ti - 1) / (Tv + Ti + 2). DC stays closed (neither injection has a DC part).
* Writes loopgain into replica_loop_{0,1}_{0p2,1p4}.raw (0 disabled, 1 running) for the post step
* (python -m raksrc.benches replica_loop), which prints pm_deg (least of the four) and ugf_mhz.
.include $ROOT/cells/raksrc.spice

vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 0.2
.param enon=0
ven en 0 {vdd*enon}
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
iinj 0 xdut.vbpm dc 0 ac 0

.control
set num_threads=1
set filetype=binary
* state 0: disabled (en low); state 1: running (en high), set by the parameter enon
foreach state 0 1
  alterparam enon=$state
  reset
  alter vctl dc = 0.2
  op
  print v(xdut.vbpm) v(xdut.vbp) v(xdut.xbias.rr) v(xdut.xbias.vrf) v(xdut.xlf.byp)
  alter @v.xdut.xbias.vrlp[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 10g
  let tv = -v(xdut.xbias.vbpo) / v(xdut.vbpm)
  set tvplot = $curplot
  alter @v.xdut.xbias.vrlp[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 10g
  let iret = i(v.xdut.xbias.vrlp)
  let ti = -iret / (1 + iret)
  let loopgain = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  write replica_loop_{$state}_0p2.raw loopgain
  alter @iinj[acmag] = 0
  alter vctl dc = 1.4
  op
  print v(xdut.vbpm) v(xdut.vbp) v(xdut.xbias.rr) v(xdut.xbias.vrf) v(xdut.xlf.byp)
  alter @v.xdut.xbias.vrlp[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 10g
  let tv = -v(xdut.xbias.vbpo) / v(xdut.vbpm)
  set tvplot = $curplot
  alter @v.xdut.xbias.vrlp[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 10g
  let iret = i(v.xdut.xbias.vrlp)
  let ti = -iret / (1 + iret)
  let loopgain = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  write replica_loop_{$state}_1p4.raw loopgain
  alter @iinj[acmag] = 0
end
.endc
.end
