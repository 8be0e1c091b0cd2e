* mm_lo: the band's end under mismatch (design review R1): one fixed-seed mismatch sample (signoff
* draws it) at 0.2 V control, the bottom of the band (row f_lo_mm at ff_cold and ss_cold_rclow).
* One run from en low, en raised at 1 ns, 150 ns; the post step (python3 -m raksrc.benches mm_lo)
* prints f_ghz from 60 ns on (as the tune bench's low control points), with the same settling
* checks as the tune bench (first and second halves of the window within 0.3 %).
* Disabled state first: en is low from t = 0, so the operating point is the disabled block (bias
* lines and their filters live and settled, lfilt's bypass closed, the ring held apart by its
* start kick); the post step checks it rather than trusting the operating point: the average
* across each line-filter resistor from 0 to the enable edge at 1 ns must be below 0.5 mV, as
* in every measuring window (the settling rule, raksrc/measure.py).
.include $ROOT/cells/raksrc.spice
* KLU as the linear solver in place of Sparse 1.3: in signoff sim runs of this bench every
* figure came out equal to its printed digits, in about a tenth less time.
.option klu

vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 0.2
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
.save v(outp) v(outn) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
tran 2p 150n 0 10p
write mm_lo.raw v(outp) v(outn) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
.endc
.end
