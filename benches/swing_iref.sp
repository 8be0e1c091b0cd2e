* swing_iref: the output swing at the band's two ends (control 0.2 and 1.4 V) and at 0.4 V
* control, where the tune bench finds the least swing with the poly low (tune at ss_cold_rclow
* and at ss, 1.62 V, 85 C, poly low), with the bench's reference current at the ends of its
* tolerance, 0.95 x and 1.05 x 20 uA (19 and 21 uA), into 100 ohm differential and 200 fF per
* side (design review R11). iref sets the ring's swing reference (dV = iref x R_dv) and every
* buffer tail (vbb), so the swing moves with it.
* Runs as the tune deck does (en low from t = 0, raised at 1 ns; 0.2 and 0.4 V to 150 ns, 1.4 V
* to 85 ns, all measured from 60 ns); the post step (python3 -m raksrc.benches swing_iref)
* prints each run's frequency and swing and swing_min_mvpp, the least of the six.
.include $ROOT/cells/raksrc.spice
* KLU as the linear solver in place of Sparse 1.3: in signoff sim runs of this bench every
* figure came out equal to its printed digits, in about a tenth less time.
.option klu

vsup vdd 0 {vdd}
iref vdd iref 19u
vctl vctl 0 0.2
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
* The six-port input: 100 ohm differential, 200 fF per side.
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

.save v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
alter iref dc = 19e-6
alter vctl dc = 0.2
tran 2p 150n 0 10p
write swing_iref_19_0.2.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alter iref dc = 19e-6
alter vctl dc = 0.4
tran 2p 150n 0 10p
write swing_iref_19_0.4.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alter iref dc = 19e-6
alter vctl dc = 1.4
tran 2p 85n 0 10p
write swing_iref_19_1.4.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alter iref dc = 21e-6
alter vctl dc = 0.2
tran 2p 150n 0 10p
write swing_iref_21_0.2.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alter iref dc = 21e-6
alter vctl dc = 0.4
tran 2p 150n 0 10p
write swing_iref_21_0.4.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alter iref dc = 21e-6
alter vctl dc = 1.4
tran 2p 85n 0 10p
write swing_iref_21_1.4.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
.endc
.end
