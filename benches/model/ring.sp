* model/ring: the extracted ring's delay against tail current for the model bench
* (raksrc/model_bench.py, step 3). The ring with bias and the buffer, wired as cells/raksrc.spice
* wires them (subcircuit core, instance xdut, so that the nets keep the top cell's names) but
* with neither the V-I converter nor the line filters: bias, driven by an ideal current I_vi into
* its ivi pin, drives the ring's lines directly. The filters (lfilt) pass DC, so the ring's delay
* at a given tail current is the same; left in, their start-up sequence leaves a residue on the
* lines that R_f C_f (about 3 us) drains slowly, and at the top of the band at ss_cold_rclow the
* runs would not meet the settling rule within 90 ns (vbn 0.8 mV across its filter resistor over
* 60 to 90 ns in a run of this bench). The ring drives the buffer and the buffer the six-port
* load (100 ohm differential, 200 fF per side), so stage 3 carries its real load. bias's outputs
* to vi end on their in-use levels (ioff on vi's op-amp input, about vctl/3; ibias_oa on the
* op-amp's bias diode, about vdd - 0.75 V). The ring has its own supply pin (vring) so that its
* average supply current, 3 (I_T + I_L), can be read against the DC fixture of step 2.
* Each run starts with en low (a unique, kicked operating point), raises en at 1 ns and runs to
* its stop time: the low-current points (the first list) to the longer stop, the others to the
* shorter. Then the supply runs: I_vi at 0.8 V control with everything at vdd - 0.18 and
* vdd + 0.18 V, kept within the supply range 1.62 to 1.98 V (the ring's supply sensitivity; the
* script takes the bias's part out). Raw files ring_<I_vi>.raw, ring_push_lo.raw and
* ring_push_hi.raw hold the first and third stages' nodes, the load's nodes and the ring's supply
* current. The script fills the lines and values marked @...@.
@INCLUDE@
.subckt core vdd vddr vss iref ivi en outp outn ioff ibias_oa
xbias vdd vss iref ivi vbn vbnc vbl vbp vbb ibias_oa ioff bias
xring vddr vss o1p o1n o2p o2n o3p o3n vbn vbnc vbl vbp en ring
xbuf vdd vss o3p o3n outp outn vbb en cmlbuf
.ends core

.param ivia=10u dvs=0
vsup vdd 0 {vdd + dvs}
vring vddr 0 {vdd + dvs}
iref vdd iref 20u
iivi vdd ivi {ivia}
ven en 0 pwl(0 0 1n 0 1.05n {vdd + dvs})
voff ioff 0 0.27
voa ibias_oa 0 {vdd + dvs - 0.75}
xdut vdd vddr 0 iref ivi en outp outn ioff ibias_oa core
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o3p) v(xdut.o3n) v(outp) v(outn) i(vring)

.control
set num_threads=1
set filetype=binary
foreach iv @IVI_LO@
  alterparam ivia = $iv
  reset
  tran 2p @TSTOP_LO@ 0 10p
  write ring_{$iv}.raw v(xdut.o1p) v(xdut.o1n) v(xdut.o3p) v(xdut.o3n) v(outp) v(outn) i(vring)
  destroy all
end
foreach iv @IVI_HI@
  alterparam ivia = $iv
  reset
  tran 2p @TSTOP_HI@ 0 10p
  write ring_{$iv}.raw v(xdut.o1p) v(xdut.o1n) v(xdut.o3p) v(xdut.o3n) v(outp) v(outn) i(vring)
  destroy all
end
alterparam ivia = @IVI_PUSH@
alterparam dvs = @DVS_LO@
reset
tran 2p @TSTOP_HI@ 0 10p
write ring_push_lo.raw v(xdut.o1p) v(xdut.o1n) v(xdut.o3p) v(xdut.o3n) v(outp) v(outn) i(vring)
destroy all
alterparam dvs = @DVS_HI@
reset
tran 2p @TSTOP_HI@ 0 10p
write ring_push_hi.raw v(xdut.o1p) v(xdut.o1n) v(xdut.o3p) v(xdut.o3n) v(outp) v(outn) i(vring)
destroy all
.endc
.end
