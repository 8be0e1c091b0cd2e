* ring: three inverting dcells wired straight (three inversions: the odd loop a ring needs;
* never crossed, design review DR6), equal loads on every stage, and the start kick (DR9).
*
* Ports
*   vdd, vss                 supply
*   o1p o1n o2p o2n o3p o3n  ring nodes, each between vdd and vdd - dV (dV about 0.4 V);
*                            o3p/o3n also feed cmlbuf's input pair
*   vbn vbnc vbl vbp         bias lines from bias (see dcell.spice), gate voltages only
*   en                       CMOS enable, high = running (to the cascode-gate switches in each dcell)
*   enb                      its complement from bias's enable inverters (drives the start kick)
* Requires dcell.spice.

.subckt ring vdd vss o1p o1n o2p o2n o3p o3n vbn vbnc vbl vbp en enb

* stages: dcell1 from o3 to o1, dcell2 from o1 to o2, dcell3 from o2 to o3 (straight)
Xd1 vdd vss o3p o3n o1p o1n vbn vbnc vbl vbp en dcell
Xd2 vdd vss o1p o1n o2p o2n vbn vbnc vbl vbp en dcell
Xd3 vdd vss o2p o2n o3p o3n vbn vbnc vbl vbp en dcell

* dummy loads on o1 and o2 equal to cmlbuf's input pair on o3 (gate capacitance only)
XMd1p vss o1p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o1p)
XMd1n vss o1n vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o1n)
XMd2p vss o2p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o2p)
XMd2n vss o2n vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o2n)

* start kick (DR9): while en is low (enb high) o1n is pulled down against its load so that
* |o1p - o1n| >= 0.2 V at the enable edge; released when en rises. Its twin on o1p is held off
* (gate at vss) and its copies on the other four nodes keep every node's load equal.
XMk1n o1n enb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; sinks ~1.5 mA at V_GS = vdd: overcomes the load at 0.2 V drop at the top of band
XMk1p o1p vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; off twin: equal drain load on o1p
XMk2p o2p vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; off copy: equal drain load
XMk2n o2n vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; off copy: equal drain load
XMk3p o3p vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; off copy: equal drain load
XMk3n o3n vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; off copy: equal drain load

* wire loads
C1p o1p vss 10f ; wire load (comes out when drawn)
C1n o1n vss 10f ; wire load (comes out when drawn)
C2p o2p vss 10f ; wire load (comes out when drawn)
C2n o2n vss 10f ; wire load (comes out when drawn)
C3p o3p vss 10f ; wire load (comes out when drawn)
C3n o3n vss 10f ; wire load (comes out when drawn)

.ends ring
