* opamp: PMOS-input two-stage Miller amplifier for the V-I converter of raksrc
* Ports: vdd vss inp inn out ibias
*   inp, inn : inputs, common mode 67 to 467 mV (vctl/3); out rises when inp rises
*   out      : drives the gate of vi's NMOS pass device (up to about vdd - 0.3 V)
*   ibias    : PMOS diode to vdd; bias SINKS 20 uA out of this pin; mirrored 1:1 to tail and second stage
* Supply current: 20 uA reference + 20 uA tail + 20 uA second stage = 60 uA.
* pfet_01v8 has |Vt| near 1 V in these models, so every PMOS here is pfet_01v8_lvt (|Vt| ~0.44 V).
.subckt opamp vdd vss inp inn out ibias
* --- bias mirror ---
XMB  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ reference diode, 20 uA at V_SG ~0.75 V; L=1 for mirror accuracy
XMT  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ tail 1:1 = 20 uA; V_SDsat ~0.3 V fits under inputs at 467 mV and 1.62 V
* --- input pair (PMOS: inputs near ground) ---
XM1  n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=6 as=6.9 pd=45 ps=52  $ pair, 10 uA each, near weak inversion for gm1; W*L = 40 um2 for offset sigma < 1 mV
XM2  n2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=6 as=6.9 pd=45 ps=52  $ matched to XM1 (separate instance for mismatch)
* --- first-stage mirror load ---
XM3  n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=3 as=3.6 pd=26 ps=33  $ load diode, 10 uA: LVT, W/L=20 gives V_GS ~0.45 V so the pair stays saturated at 67 mV input; 20 um2 for matching
XM4  n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=3 as=3.6 pd=26 ps=33  $ load mirror, matched to XM3
* --- second stage ---
XM5  out n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=8 ad=6 as=6.9 pd=45 ps=52  $ common source, 20 uA: twice XM4 at twice its current, so n1 rests at n2 (no systematic offset)
XM6  out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ second-stage source 1:1 = 20 uA
* --- Miller compensation with nulling resistor ---
XRZ  n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=6  $ nulling resistor: puts the Miller zero in the left half plane
XCC  nz out sky130_fd_pr__cap_mim_m3_1 W=22 L=22  $ Miller capacitor: GBW = gm1 / (2 pi Cc)
.ends opamp
