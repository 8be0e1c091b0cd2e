* wake: the bias lines ready at enable from any prior state (design review R9). Six runs, load
* 100 ohm differential with 200 fF per side, maximum step 10 ps as in the other benches:
*   pu_0.2_100, pu_0.2_300, pu_1.4_100, pu_1.4_300
*            power-up: the run starts unpowered (supply and iref at 0, the operating point at
*            t = 0 is the unpowered block, which the post step checks), both ramp up together from
*            10 to 60 ns; control fixed (0.2 or 1.4 V) throughout; en rises in 50 ps 100 ns or
*            300 ns after the ramp (160 or 360 ns)
*   st_up, st_dn
*            control stepped while disabled: the run starts from the settled disabled state at
*            0.2 V (st_up) or 1.4 V (st_dn) control, the control moves to the other end over 1 ns
*            at 20 ns, and en rises 200 ns later (220 ns)
*   rd_pu_0.2, rd_pu_1.4, rd_st_up, rd_st_dn
*            the same four events with en held low throughout, 4 us, maximum step 1 ns (the ring
*            rests): how long after each event the masters' side of the lines, with C_f on it,
*            takes to reach its final value; the post step prints it as the least en-low time
* Each enabled run ends a frequency window after the enable edge: 60 to 150 ns at 0.2 V (13.7
* cycles at 0.152 GHz, f_lo at ss_hot since issue 18 re-centred the band; the window to 120 ns held
* 9 there, failure note 59T), 60 to 85 ns at 1.4 V. The post step (python3 -m raksrc.wake) holds every run
* to the settling rule (raksrc/measure.py) over its window, checks stage 1 held apart at the edge
* and at half its tail current (ammeter copy of stage 1's tail, as in benches/startup.sp), and
* that the three runs ending at each control agree on the frequency.
.include $ROOT/cells/raksrc.spice
* KLU as the linear solver in place of Sparse 1.3: in signoff sim runs of this bench every
* figure came out equal to its printed digits, in about a tenth less time.
.option klu

* pw = 1: supply and iref ramp up from 0; pw = 0: powered from the start.
* Control: c1 until ts, then c2 after a 1 ns ramp. Enable: rises at ten.
.param pw=1 c1=0.2 c2=0.2 ts=1 ten=160n
vsup vdd 0 pwl(0 {vdd*(1-pw)} 10n {vdd*(1-pw)} 60n {vdd})
iref vdd iref pwl(0 {20u*(1-pw)} 10n {20u*(1-pw)} 60n 20u)
vctl vctl 0 pwl(0 {c1} {ts} {c1} {ts+1n} {c2})
ven en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* Step pacer (bench only, no circuit role): ngspice holds one maximum step for a whole run, and
* 10 ps over the long en-low stretches before each edge (160 to 360 ns a run) took about two
* thirds of the bench's time. The runs take a 100 ps maximum step instead, and this 14 GHz sine,
* gated by en into its own RC, holds the solver near 10 ps once en is high, as the 10 ps maximum
* step did: pu_1.4_300 at tt gave 8337 points after the edge against 8508, the same frequency to
* 0.01 % (2.187969 against 2.188162 GHz), the same swing, time to full swing and line offsets to
* 0.3 uV, in 31 s against 65 s (signoff sim, scratch deck of this run).
bpace pace 0 v = v(en) / {vdd} * sin(2 * 3.14159265 * 14e9 * time)
rpace pace pacec 1k
cpace pacec 0 10f

* Ammeter copy of stage 1's tail bottom device (bench only; it loads no node of the ring).
etn tnr 0 xdut.xring.xd1_tn 0 1
evb vbr 0 xdut.vbn 0 1
vtail tnr tnd 0
xmtail tnd vbr 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16

.save v(outp) v(outn) v(vdd) v(en) v(vctl) v(xdut.o1p) v(xdut.o1n) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
* power-up, 0.2 V control, en 100 ns and 300 ns after the ramp
alterparam pw=1
alterparam c1=0.2
alterparam c2=0.2
alterparam ts=1
alterparam ten=160n
reset
tran 2p 310n 0 100p
write wake_pu_0.2_100.raw v(outp) v(outn) v(vdd) v(en) v(vctl) v(xdut.o1p) v(xdut.o1n) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam ten=360n
reset
tran 2p 510n 0 100p
write wake_pu_0.2_300.raw v(outp) v(outn) v(vdd) v(en) v(vctl) v(xdut.o1p) v(xdut.o1n) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
* power-up, 1.4 V control
alterparam c1=1.4
alterparam c2=1.4
alterparam ten=160n
reset
tran 2p 245n 0 100p
write wake_pu_1.4_100.raw v(outp) v(outn) v(vdd) v(en) v(vctl) v(xdut.o1p) v(xdut.o1n) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam ten=360n
reset
tran 2p 445n 0 100p
write wake_pu_1.4_300.raw v(outp) v(outn) v(vdd) v(en) v(vctl) v(xdut.o1p) v(xdut.o1n) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
* control stepped while disabled, en 200 ns after the step
alterparam pw=0
alterparam c1=0.2
alterparam c2=1.4
alterparam ts=20n
alterparam ten=220n
reset
tran 2p 305n 0 100p
write wake_st_up.raw v(outp) v(outn) v(vdd) v(en) v(vctl) v(xdut.o1p) v(xdut.o1n) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam c1=1.4
alterparam c2=0.2
reset
tran 2p 370n 0 100p
write wake_st_dn.raw v(outp) v(outn) v(vdd) v(en) v(vctl) v(xdut.o1p) v(xdut.o1n) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
* the same events with en low throughout (ten past the run): the masters' settling alone
alterparam ten=10u
alterparam pw=1
alterparam c1=0.2
alterparam c2=0.2
alterparam ts=1
reset
tran 0.1n 4u 0 1n
write wake_rd_pu_0.2.raw v(vdd) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam c1=1.4
alterparam c2=1.4
reset
tran 0.1n 4u 0 1n
write wake_rd_pu_1.4.raw v(vdd) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam pw=0
alterparam c1=0.2
alterparam ts=20n
reset
tran 0.1n 4u 0 1n
write wake_rd_st_up.raw v(vdd) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam c1=1.4
alterparam c2=0.2
reset
tran 0.1n 4u 0 1n
write wake_rd_st_dn.raw v(vdd) v(en) v(vctl) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
.endc
.end
