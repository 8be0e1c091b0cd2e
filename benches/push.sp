* push: supply pushing at mid-band, control 0.8 V, supply at vdd - 0.18, vdd, vdd + 0.18 V
* (design review DR3). Each run starts with en low, raises it at 1 ns and runs 55 ns; the post
* step (raksrc.measure push) measures frequency and I_vi from 30 ns on and prints
* pushing_pct_per_v (the larger slope of the two halves, over f at vdd) and ivi_pct_per_v.
.include $ROOT/cells/raksrc.spice

.param dv=0
vsup vdd 0 {vdd+dv}
iref vdd iref 20u
vctl vctl 0 0.8
ven en 0 pwl(0 0 1n 0 1.05n {vdd+dv})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
.save v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi)

.control
set num_threads=1
alterparam dv=-0.18
reset
tran 2p 55n 0 5p
write push_lo.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi)
destroy all
alterparam dv=0
reset
tran 2p 55n 0 5p
write push_mid.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi)
destroy all
alterparam dv=0.18
reset
tran 2p 55n 0 5p
write push_hi.raw v(outp) v(outn) v(vdd) i(v.xdut.vsense_ivi)
destroy all
.endc
.end
