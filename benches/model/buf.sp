* model/buf: the output buffer's transfer for the model bench (raksrc/model_bench.py, step 4).
* cmlbuf into the six-port load (100 ohm differential, 200 fF per side), biased by bias (its vbb
* line; bias fed an ideal I_vi at mid-band into ivi, its ring lines left open) and enabled. Its
* inputs sit on the ring's mean level (the third stage's mean node voltage over step 3's runs)
* with a differential input vid split evenly: a DC sweep of vid (the static transfer, outp - outn
* against vid) and an AC run at vid = 0 (the small-signal transfer against frequency: the
* pre-driver's and the output's poles).
* The script fills the lines and values marked @...@ and reads buf_dc.raw and buf_ac.raw.
@INCLUDE@
vsup vdd 0 {vdd}
iref vdd iref 20u
iivi vdd ivi @IVI_MID@
xbias vdd 0 iref ivi vbnm vbnc vblm vbpm vbb ibias_oa ioff bias
* bias's other outputs end on their in-use levels (vi's op-amp input and bias diode)
voff ioff 0 0.27
voa ibias_oa 0 {vdd - 0.75}
ven en 0 {vdd}
vcm ncm 0 @VCM@
vid nid 0 dc 0 ac 1
eip inp ncm nid 0 0.5
ein inn ncm nid 0 -0.5
xbuf vdd 0 inp inn outp outn vbb en cmlbuf
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
.save v(outp) v(outn)

.control
set num_threads=1
set filetype=binary
dc vid -@VID_MAX@ @VID_MAX@ @VID_STEP@
write buf_dc.raw v(outp) v(outn)
destroy all
ac dec 40 10meg 100g
write buf_ac.raw v(outp) v(outn)
.endc
.end
