* raksrc: wide-tuning differential ring VCO, top cell (not a leaf: benches .include it).
* Ports: vdd vss vctl iref en outp outn
*   vctl  0.2 to 1.4 V frequency control (0 V to vdd is safe)
*   iref  20 uA into the pin (bench reference current)
*   en    CMOS enable, high = running
*   outp/outn  CML output into 100 ohm differential with 200 fF per side
* Blocks (one leaf subcircuit a file): vi (V-I converter with its op-amp), bias (mirrors, floor,
* load replica, buffer bias), lfilt (the bias lines' low-pass filters and their start-up
* sequence), ring (three dcells), cmlbuf.
.subckt raksrc vdd vss vctl iref en outp outn
* V-I converter: I_vi = vctl/(3 R_vi) - I_off (R_off + R_vi)/R_vi, sourced into bias's ivi pin.
xvi vdd vss vctl ioff ivi_src ibias_oa vi
* Zero-volt sense point on I_vi, read by the push bench as i(v.xdut.vsense_ivi); no circuit role.
vsense_ivi ivi_src ivi 0
* Bias: I_T = 5 I_vi + 35 uA a stage on vbn/vbnc, latch current on vbl, load replica on vbp,
* buffer unit current on vbb, I_off and the op-amp bias current from iref.
xbias vdd vss iref ivi vbnm vbnc vblm vbpm vbb ibias_oa ioff bias
* Line filters between the masters (vbnm, vblm, vbpm) and the ring (vbn, vbl, vbp); the benches
* save both ends of each filter resistor (measure.py's settling rule).
xlf vdd vss en vbnm vblm vbpm vbn vbl vbp lfilt
* Ring core: three inverting delay cells wired straight (the drawn core).
xring vdd vss o1p o1n o2p o2n o3p o3n vbn vbnc vbl vbp en ring
* Output buffer from the third stage.
xbuf vdd vss o3p o3n outp outn vbb en cmlbuf
.ends raksrc
