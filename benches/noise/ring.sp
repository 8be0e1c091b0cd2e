* noise/ring: the extracted ring core and the output buffer, run from ideal bias lines held at the
* levels of the bias chain's operating point (chain.sp) at the control voltage of the estimate;
* the buffer on its own supply vddb so that the ring core's power reads apart; the six-port load
* of the benches (100 ohm differential, 200 fF per side). en rises at 1 ns.
* Runs (filled by raksrc.noise):
*   nominal and the sensitivity runs (each line moved by +/- dV in turn): frequency, waveform,
*   crossing level, swing, supply currents, df/dV of each line;
*   kick runs: a current pulse of charge dq into one ring node at N phases of the period, one kick
*   every few periods (Hajimiri's impulse sensitivity, measured from the lasting shift of the
*   crossing times after each kick).
* <HEADER>, <NETLIST>, <LINES> (a DC source a line), <CORE> (ring and buffer instances),
* <KICK> (the kick source or nothing), <SAVE>, <RUNS>.
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
@LINES@

@CORE@
* the six-port input: 100 ohm differential, 200 fF per side (as the benches)
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

@KICK@

@SAVE@
.control
@RUNS@
.endc
.end
