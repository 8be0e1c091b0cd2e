* opamp: PMOS-input two-stage Miller amplifier for the V-I converter (raksrc)
* Ports: vdd vss inp inn out ibias
*   inp, inn : inputs, common mode 67 to 467 mV (vctl/3); out rises when inp rises
*   out      : drives the gate of the NMOS pass device in vi (up to about vdd - 0.2 V)
*   ibias    : PMOS diode to vdd; bias sinks 20 uA out of this pin; the op-amp mirrors it 1:1
* Currents: 20 uA reference + 20 uA tail + 20 uA second stage = 60 uA from vdd.
.subckt opamp vdd vss inp inn out ibias
* --- bias mirror (PMOS, referenced to vdd) ---
XMB  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ reference diode: 20 uA at V_SG ~0.7 V; L=1 for mirror accuracy
XMT  tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ tail 1:1 = 20 uA; V_SDsat ~0.2 V leaves room at inputs up to 467 mV, 1.62 V
* --- input pair (PMOS: inputs near ground) ---
XM1  n1 inp tail vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=3 as=5.8 pd=23 ps=35.8  $ pair, 10 uA each: W*L = 20 um2 for offset sigma ~1 mV; weak inversion for gm1
XM2  n2 inn tail vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=3 as=5.8 pd=23 ps=35.8  $ matched to XM1 (separate instance for mismatch)
* --- first-stage mirror load (LVT: its low V_GS keeps the pair saturated at 67 mV input) ---
XM3  n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ load diode, 10 uA, weak inversion V_GS ~0.35 V; L=2 and 16 um2 for low gm and low mismatch
XM4  n1 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ load mirror, matched to XM3
* --- second stage ---
XM5  out n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=4 ad=2.4 as=3.5 pd=19.2 ps=24.6  $ common source, 20 uA: twice XM4's W at twice its current, so n1 rests at n2 (no systematic offset)
XM6  out ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  $ second-stage source 1:1 = 20 uA; output reaches vdd - 0.2 V
* --- Miller compensation with nulling resistor ---
XRZ  n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=RZL  $ nulling resistor, moves the right-half-plane zero past the second pole
XCC  nz out sky130_fd_pr__cap_mim_m3_1 W=CCW L=CCW  $ Miller capacitor: GBW = gm1 / (2 pi Cc)
.ends opamp
