* mismatch: one fixed-seed mismatch sample (signoff draws the sample) at 0.8 V control; the post
* step (python3 -m raksrc.benches mismatch) prints f_mid_ghz and duty_err_pct (|duty - 50 %| of the
* differential output at the load), with no trim. 20 samples make the reported rows.
* Disabled state first: en is low from t = 0, so the operating point is the disabled block (bias
* lines and their filters live and settled, lfilt's bypass closed, the ring held apart by its
* start kick); the post step checks it rather than trusting the operating point: the average
* across each line-filter resistor from 0 to the enable edge at 1 ns must be below 0.5 mV, as
* in every measuring window (the settling rule, raksrc/measure.py).
.include $ROOT/cells/raksrc.spice

vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 0.8
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
.save v(outp) v(outn) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
tran 2p 85n 0 10p
write mismatch.raw v(outp) v(outn) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
.endc
.end
