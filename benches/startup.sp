* startup: enable to full swing, and no stuck latch state (design reviews DR4, DR6, DR9).
* Ten runs at each control end (0.2 and 1.4 V), twenty in all, each from en low:
*   en      en rises in 50 ps at 1 ns; stage 1 must be held apart (|o1p - o1n| >= 0.2 V) at the
*           edge, and the output must reach full swing;
*   enslow  the same with a 5 ns enable edge;
*   sXYZ    after a settled enable, 1 ns current kicks (30 to 31 ns) force stage 1, 2, 3 into
*           state X, Y, Z (1: outp above outn), all eight states; the post step checks every
*           stage's sign at release and then full swing after it.
*           Design review R4: stage 1 must still be held apart (|o1p - o1n| >= 0.2 V) when its tail
*           current reaches half its final value. The tail current is read by an ammeter copy:
*           a device equal to stage 1's tail bottom (XMt, nfet_01v8 W=80 L=0.3 nf=16) driven at
*           stage 1's own terminal voltages (gate vbn, drain xd1_tn, through two unity VCVSs), so
*           its drain current, i(vtail), is the tail's current by the same model equation.
* The post step (python3 -m raksrc.benches startup) counts a missing, truncated or unverified run as stuck
* and prints stuck_runs, t_start_ns (worst of the runs that started) and t_bias_ns.
* Disabled state first: en is low from t = 0, so the operating point is the disabled block (bias
* lines and their filters live and settled, lfilt's bypass closed, the ring held apart by its
* start kick); the post step checks it rather than trusting the operating point: the average
* across each line-filter resistor from 0 to the enable edge at 1 ns must be below 0.5 mV, as
* in every measuring window (the settling rule, raksrc/measure.py).
.include $ROOT/cells/raksrc.spice
* KLU as the linear solver in place of Sparse 1.3: in signoff sim runs of this bench every
* figure came out equal to its printed digits, in about a tenth less time.
.option klu

.param vc=0.2 tr_en=50p kon=0 kamp=0.5m k1=0 k2=0 k3=0
vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 {vc}
ven en 0 pwl(0 0 1n 0 {1n+tr_en} {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* Ammeter copy of stage 1's tail bottom device (bench only; it loads no node of the ring).
etn tnr 0 xdut.xring.xd1_tn 0 1
evb vbr 0 xdut.vbn 0 1
vtail tnr tnd 0
xmtail tnd vbr 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16

* Latch-state kicks: sinking kamp from o_in for 1 ns pushes stage i to outp > outn (k_i = 1),
* sinking it from o_ip pushes it to outp < outn (k_i = 0). kon = 0 turns all kicks off.
ik1p xdut.o1p 0 pulse(0 {kon*kamp*(1-k1)} 30n 50p 50p 0.9n 1)
ik1n xdut.o1n 0 pulse(0 {kon*kamp*k1} 30n 50p 50p 0.9n 1)
ik2p xdut.o2p 0 pulse(0 {kon*kamp*(1-k2)} 30n 50p 50p 0.9n 1)
ik2n xdut.o2n 0 pulse(0 {kon*kamp*k2} 30n 50p 50p 0.9n 1)
ik3p xdut.o3p 0 pulse(0 {kon*kamp*(1-k3)} 30n 50p 50p 0.9n 1)
ik3n xdut.o3n 0 pulse(0 {kon*kamp*k3} 30n 50p 50p 0.9n 1)

.save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
* Low control end: the slowest oscillation (about 0.16 GHz at ss_hot, less after extraction):
* 130 ns runs, so ten full cycles follow the release at 31 ns and the start-up after it.
alterparam vc=0.2
alterparam kamp=0.5m
alterparam kon=0
alterparam tr_en=50p
reset
tran 2p 130n 0 10p
write startup_0.2_en.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam tr_en=5n
reset
tran 2p 130n 0 10p
write startup_0.2_enslow.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam tr_en=50p
alterparam kon=1
foreach b1 0 1
 foreach b2 0 1
  foreach b3 0 1
   alterparam k1=$b1
   alterparam k2=$b2
   alterparam k3=$b3
   reset
   tran 2p 130n 0 10p
   write startup_0.2_s{$b1}{$b2}{$b3}.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
   destroy all
  end
 end
end
* High control end (1.6 GHz or more): 60 ns runs, stronger kicks against the larger tail and latch currents.
alterparam vc=1.4
alterparam kamp=2.5m
alterparam kon=0
alterparam tr_en=50p
reset
tran 2p 60n 0 10p
write startup_1.4_en.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam tr_en=5n
reset
tran 2p 60n 0 10p
write startup_1.4_enslow.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam tr_en=50p
alterparam kon=1
foreach b1 0 1
 foreach b2 0 1
  foreach b3 0 1
   alterparam k1=$b1
   alterparam k2=$b2
   alterparam k3=$b3
   reset
   tran 2p 60n 0 10p
   write startup_1.4_s{$b1}{$b2}{$b3}.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) i(vtail) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
   destroy all
  end
 end
end
.endc
.end
