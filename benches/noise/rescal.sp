* noise/rescal: how much thermal noise the kit's poly resistors make in ngspice, one instance of
* each kind that the netlist holds (same model and parameters), at the corner's temperature.
* Each resistor sits alone between a node and ground, fed by a 100 nA DC current (its resistance
* from the operating point, V/I) and read by .noise at 1 and 2 kHz (below the poles of its own
* parasitic capacitance). A plain 1 kohm ngspice resistor (ideal 4kT/R noise) gives ngspice's kT at
* this temperature. raksrc.noise sizes the noise element it adds beside each poly resistor in the
* noise decks from the part of 4kT/R that the kit leaves out (all of it where the kit's resistor
* is noiseless, none where the kit already makes it).
* Filled by raksrc.noise: <HEADER> (corner models), <ELEMENTS> (the resistors and their sources),
* <ANALYSES> (one .noise per resistor, each spectrum written to rescal_<n>.raw).
.include @HEADER@

* reference: ideal 4kT/R of a plain resistor at the circuit temperature
rnzref nzref 0 1k
inzref 0 nzref dc 0 ac 1

@ELEMENTS@

.control
op
write rescal_op.raw all
noise v(nzref) inzref lin 2 1e3 2e3
setplot previous
write rescal_ref.raw onoise_spectrum
@ANALYSES@
.endc
.end
