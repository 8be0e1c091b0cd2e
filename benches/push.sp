* push: supply pushing, supply at vdd - 0.18, vdd, vdd + 0.18 V, at control 0.8 V (the
* specification's row, mid-band; design review DR3) and at 0.2 and 1.4 V (design review R6: the
* project's own figures). Each run starts with en low, raises it at 1 ns and runs to tstop (150 ns
* at 0.2 V control, measured from 60 ns as in the tune bench; 85 ns from 60 ns otherwise); the
* post step (python3 -m raksrc.benches push) measures frequency and I_vi and prints
* pushing_pct_per_v and ivi_pct_per_v at 0.8 V, pushing_0p2_pct_per_v and pushing_1p4_pct_per_v
* (each the larger slope of the two halves, over f at vdd).
* Disabled state first: en is low from t = 0, so the operating point is the disabled block (bias
* lines and their filters live and settled, lfilt's bypass closed, the ring held apart by its
* start kick); the post step checks it rather than trusting the operating point: the average
* across each line-filter resistor from 0 to the enable edge at 1 ns must be below 0.5 mV, as
* in every measuring window (the settling rule, raksrc/measure.py).
.include $ROOT/cells/raksrc.spice
* KLU as the linear solver in place of Sparse 1.3: in signoff sim runs of this bench every
* figure came out equal to its printed digits, in about a tenth less time.
.option klu

.param dv=0 vc=0.8
vsup vdd 0 {vdd+dv}
iref vdd iref 20u
vctl vctl 0 {vc}
ven en 0 pwl(0 0 1n 0 1.05n {vdd+dv})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
.save v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
alterparam vc=0.8
alterparam dv=-0.18
reset
tran 2p 85n 0 10p
write push_0.8_lo.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam dv=0
reset
tran 2p 85n 0 10p
write push_0.8_mid.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam dv=0.18
reset
tran 2p 85n 0 10p
write push_0.8_hi.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam vc=0.2
alterparam dv=-0.18
reset
tran 2p 150n 0 10p
write push_0.2_lo.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam dv=0
reset
tran 2p 150n 0 10p
write push_0.2_mid.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam dv=0.18
reset
tran 2p 150n 0 10p
write push_0.2_hi.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam vc=1.4
alterparam dv=-0.18
reset
tran 2p 85n 0 10p
write push_1.4_lo.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam dv=0
reset
tran 2p 85n 0 10p
write push_1.4_mid.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam dv=0.18
reset
tran 2p 85n 0 10p
write push_1.4_hi.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
.endc
.end
