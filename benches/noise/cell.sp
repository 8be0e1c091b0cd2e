* noise/cell: noise current into each of the six ring nodes from the devices on it (input pair,
* latch, PMOS load, load resistor, tail through the pair, and what else the extracted ring puts
* there), with the ring held quasi-statically at points of its own settled waveform.
* How the cell is held: every ring node is tied by a DC voltage source (vh_k) to the voltage it has
* at that point of the period in the nominal ring run (ring.sp): at the crossing (all six at the
* crossing level, both inputs of every stage at vdd - dV/2, the architecture's representative point)
* and at N phases of the period. The current noise through a holding source is the node's
* short-circuit noise current; a unit current-controlled voltage source (hh_k, 1 ohm) turns it
* into a voltage that .noise reads, at fm (flicker and thermal) and at f0 (thermal). Each stage's
* two currents are also read as their difference (enzd_i), which gives each generator's
* cross-spectrum between the stage's nodes. Every .noise asks for ngspice's per-generator summary
* (last argument 1) and writes all its vectors: raksrc.noise takes each generator apart.
* Bias lines are ideal (their noise is the bias chain's part); enable high.
* Also: the small-signal admittance of the first ring node at f0, other nodes held, gives the node
* capacitance C_node (q_max = C_node * swing).
* <HEADER>, <NETLIST> (with the resistor noise elements), <LINES>, <CORE>, <HOLDS>, <ANALYSES>.
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
ven en 0 dc {vdd}
vnzin nzin 0 dc 0 ac 1
rnzin nzin 0 1
@LINES@

@CORE@
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

@HOLDS@

.control
@ANALYSES@
.endc
.end
