* limits: raksrc outside its control range and under enable glitches, and its standby current
* (issue 7, part 6). Every run starts with en low (the settled disabled state, checked by the post
* step from 0 to 1 ns) and, where it runs, raises en at 1 ns in 50 ps; load 100 ohm differential
* with 200 fF per side, 20 uA into iref, maximum step 10 ps as in the other benches.
*   ctl0     control 0 V; the window 60 ns to 240 ns (after the filters' start-up sequence, over
*            by 52 ns) says whether the ring rests or oscillates, and at what frequency, swing
*            and supply current (180 ns: ten cycles at 0.067 GHz, about what the floor alone gives
*            at ss_hot since the latch floor of failure note 56M; the window to 180 ns held only 8
*            to 9 cycles at ss_hot and ss_cold, failure note 58T); at 240 ns the control returns to
*            0.8 V in 1 ns, and the run goes
*            on 360 ns so that the masters' side (vbnm, vblm, vbpm) is back at its 0.8 V value
*            and holds there over the post step's last 40 ns (the V-I converter's input divider
*            and op-amp, and the load replica's loop, leave their rails: the masters were back
*            166 to 212 ns after the return at the five corners, ss_cold the slowest, so the
*            hold ends 108 ns before the run does) while the ring side follows R_f C_f (3 us);
*            the offsets across R_f and the lines' time constants are read over that last 40 ns
*            (line_offset_after_return_mv is what is left at the run's end: 600 ns after the
*            return it was 689 to 779 mV, 360 ns after it 876 to 1030 mV)
*   ctlvdd   control at vdd: the same, window 130 to 150 ns (at this control the load replica's
*            loop settles vbp with 15 to 35 ns after the sequence), return at 150 ns, 300 ns after
*   ref      control 0.8 V, 60 ns: the masters' settled values there (post step from 40 ns)
*   en_0.2   control 0.2 V: en drops at 61 ns for 5 ns (shorter than T_b, here the time until
*            lfilt's bypass of vbn and vbl opens, T_b + T_o: 20 to 33 ns), runs 100 ns to the
*            restart's 10 full-swing cycles at the slowest corner, drops at 166 ns for 60 ns
*            (longer than T_b), and runs 100 ns after that; the post step measures T_b from the
*            bypass control xdut.xlf.byp and checks that the off times bracket it, and vbp's own
*            later step from xdut.xlf.bypp (vbp's bypass opens T_p + T_o' = 32 to 52 ns after each
*            rising edge, ss_hot the latest): the first drop comes 60 ns after the first edge, so
*            the whole sequence has run before it at every corner
*   en_1.4   control 1.4 V: the same, drops at 61 ns (5 ns off) and at 146 ns (60 ns off), and
*            runs 80 ns after each restart (81 ns after the last, as the edge is read at its
*            midpoint), so that vbp's step ends inside its segment and the segment's last quarter
*            (the restart's settled swing) starts 60 ns after the edge
*   sb_1.4, sb_vdd  en low throughout at 1.4 V and at vdd control, 30 ns: standby current from a
*            transient (the lines live), never from an .op
* The post step (python3 -m raksrc.limits) prints t_restart_ns, restart_stuck, t_b_ns, t_p_ns,
* seq_faults, rests_ctl0 and f_ctl0_ghz (f_ctl0_unsettled_ghz where the settling rule fails),
* swing, current and recover_ctl0_ns (and the same at vdd), line_offset_after_return_mv,
* lines_away, line_tau_max_us, ctl_bw_khz and standby_ma. 202 to 217 s a corner with the
* extracted ring (signoff sim at the five corners, three runs side by side).
.include $ROOT/cells/raksrc.spice
* KLU as the linear solver in place of Sparse 1.3: in signoff sim runs of this bench every
* figure came out equal to its printed digits, in about a tenth less time.
.option klu

* Control: c1 + k1*vdd until ts, then c2 after a 1 ns ramp (k1 = 1 sets it at vdd).
* Enable: 0 until 1 ns, then enon*vdd, with drops at d1 (for o1) and d2 (for o2); d1 and d2 past
* the end of a run leave en high.
.param c1=0 k1=0 c2=0.8 ts=1 enon=1 d1=1 o1=5n d2=2 o2=60n
vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 pwl(0 {c1+k1*vdd} {ts} {c1+k1*vdd} {ts+1n} {c2})
ven en 0 pwl(0 0 1n 0 1.05n {enon*vdd} {d1} {enon*vdd} {d1+50p} 0 {d1+o1} 0 {d1+o1+50p} {enon*vdd} {d2} {enon*vdd} {d2+50p} 0 {d2+o2} 0 {d2+o2+50p} {enon*vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

.save v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)

.control
set num_threads=1
* control 0 V, back to 0.8 V at 240 ns
alterparam c1=0
alterparam k1=0
alterparam c2=0.8
alterparam ts=240n
reset
tran 2p 600n 0 10p
write limits_ctl0.raw v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)
destroy all
* control at vdd, back to 0.8 V at 150 ns
alterparam k1=1
alterparam ts=150n
reset
tran 2p 450n 0 10p
write limits_ctlvdd.raw v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)
destroy all
* reference: control 0.8 V throughout
alterparam k1=0
alterparam c1=0.8
alterparam ts=1
reset
tran 2p 60n 0 10p
write limits_ref.raw v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)
destroy all
* enable dropped and raised at 0.2 V control: 5 ns off at 61 ns, 60 ns off at 166 ns
alterparam c1=0.2
alterparam c2=0.2
alterparam d1=61n
alterparam d2=166n
reset
tran 2p 326n 0 10p
write limits_en_0.2.raw v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)
destroy all
* the same at 1.4 V control: 5 ns off at 61 ns, 60 ns off at 146 ns
alterparam c1=1.4
alterparam c2=1.4
alterparam d2=146n
reset
tran 2p 287n 0 10p
write limits_en_1.4.raw v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)
destroy all
* standby: en low throughout, control 1.4 V, then vdd
alterparam enon=0
alterparam d1=1
alterparam d2=2
reset
tran 2p 30n 0 10p
write limits_sb_1.4.raw v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)
destroy all
alterparam c1=0
alterparam c2=0
alterparam k1=1
reset
tran 2p 30n 0 10p
write limits_sb_vdd.raw v(outp) v(outn) v(vdd) i(vsup) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xlf.byp) v(xdut.xlf.bypp)
destroy all
.endc
.end
