* noise/chain: the bias chain of raksrc alone (the top cell cells/raksrc.spice less its ring and
* output buffer: V-I converter with its op-amp, bias mirrors and replica, the lines' filters if
* the top cell has them), at one control voltage, enabled, at its DC operating point (the ring's
* and buffer's gates draw no DC current, so the lines sit where they sit in the running VCO).
* Every poly resistor carries the noise element that raksrc.noise adds (see rescal.sp).
* Prints nothing itself: raksrc.noise reads
*   <NAME>_op.raw   the operating point: the lines' levels and the supply current (the bench
*                   reference current iref included, as the tune bench counts it);
*   <NAME>_<k>.raw  .noise spectra at fm and f0 of each line (V/sqrt(Hz)) and, when the ring's
*                   sensitivities are known, of the summed frequency deviation (Hz/sqrt(Hz)):
*                   nzsum = sum over lines of (df/dV_line) * v(line), built from noiseless
*                   voltage-controlled voltage sources so the lines' correlations count.
* Filled by raksrc.noise: <HEADER>, <NETLIST> (cells with the resistor noise elements),
* <CHAIN> (the subcircuit and its instance), <SUMMER>, <ANALYSES>.
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
* the bench reference current, 20 uA from vdd into iref (as every bench feeds it)
iref vdd iref 20u
vctl vctl 0 dc @VCTL@
ven en 0 dc {vdd}
* input source for .noise (only the output spectra are read)
vnzin nzin 0 dc 0 ac 1
rnzin nzin 0 1

@CHAIN@

@SUMMER@

.control
op
write @NAME@_op.raw all
@ANALYSES@
.endc
.end
