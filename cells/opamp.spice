* opamp: PMOS-input two-stage Miller amplifier for the V-I converter of raksrc
* Ports: vdd vss inp inn out ibias
*   inp, inn : inputs, common mode 67 to 467 mV (vctl/3); out rises when inp rises
*   out      : drives the gate of vi's NMOS pass device (up to about vdd - 0.3 V)
*   ibias    : PMOS diode to vdd; bias SINKS 20 uA out of this pin; mirrored 2:1 to tail and second stage
* Supply current: 20 uA reference + 40 uA tail + 40 uA second stage = 100 uA.
* pfet_01v8 has |Vt| near 1 V in these models, so every PMOS here is pfet_01v8_lvt (|Vt| ~0.44 V).
* Offset (design review R1): the kit's Vt mismatch is A/sqrt(W L) a device with A = 10.9 mV um
* (pfet_01v8_lvt) and 5.46 mV um (nfet_01v8_lvt). Pair W*L = 400 um2: 0.77 mV sigma of the pair
* difference; loads 80 um2 in moderate inversion (gm/I ~11 against the pair's ~18): about 0.5 mV
* at the input; in all about 0.95 mV sigma (80 draws of the kit's model; the 20 fixed-seed samples
* of signoff give 1.4 mV), against 1.5 mV.
.subckt opamp vdd vss inp inn out ibias
* --- bias mirror ---
XMB  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ reference diode, 20 uA at V_SG ~0.75 V; L=1 for mirror accuracy
XMT  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.4 as=2.76 pd=18 ps=20.8  $ tail 2:1 = 40 uA: twice the pair's gm of the first cut for the loop's bandwidth; V_SDsat ~0.3 V fits under inputs at 467 mV and 1.62 V
* --- input pair (PMOS: inputs near ground) ---
XM1  n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=20 ad=30 as=34.5 pd=225 ps=260  $ pair, 20 uA each, near weak inversion (gm/I ~18); W*L = 400 um2: 0.77 mV sigma of the pair's Vt difference
XM2  n2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=20 ad=30 as=34.5 pd=225 ps=260  $ matched to XM1 (separate instance for mismatch)
* --- first-stage mirror load ---
XM3  n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=4 ad=3 as=3.45 pd=22.5 ps=26  $ load diode, 20 uA in moderate inversion (V_GS ~0.54 V at ss_hot keeps the pair saturated at 67 mV input); 80 um2 for matching, no more: its gate area sets the mirror pole
XM4  n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=4 ad=3 as=3.45 pd=22.5 ps=26  $ load mirror, matched to XM3
* --- second stage ---
XM5  out n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=8 ad=6 as=6.9 pd=45 ps=52  $ common source, 40 uA: twice XM4 at twice its current, so n1 rests at n2 (no systematic offset); no larger, its gate is the first stage's load
XM6  out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.4 as=2.76 pd=18 ps=20.8  $ second-stage source 2:1 = 40 uA: its gm5 sets the output pole above the loop's unity gain
* --- Miller compensation with nulling resistor ---
XRZ  n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=6  $ nulling resistor, about 5.6 kohm (> 1/gm5): puts the Miller zero in the left half plane near the output pole; longer moves the zero below the unity gain and costs margin
XCC  nz out sky130_fd_pr__cap_mim_m3_1 W=24 L=24  $ Miller capacitor, about 1.2 pF: loop unity gain 8 to 45 MHz over control and corners at >= 60 deg
.ends opamp
