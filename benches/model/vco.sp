* model/vco: the whole VCO at 0.8 V control for the model bench (raksrc/model_bench.py, step 5),
* run as benches/tune.sp runs it: raksrc (cells/raksrc.spice over the listed cells, the ring
* extracted) into 100 ohm differential and 200 fF per side, en low at t = 0 and rising at 1 ns,
* to the stop time the script fills in (85 ns, as the tune bench above 0.4 V); the script measures
* from 60 ns (frequency, swing and third harmonic at the load), on settled lines (both ends of each
* line filter's resistor are saved: raksrc/measure.py's rule).
* Benches share no results: this is simulated here. The script fills the lines marked @...@ and
* reads vco.raw.
@INCLUDE@
vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 0.8
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
.save v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
set filetype=binary
tran 2p @TSTOP@ 0 10p
write vco.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
.endc
.end
