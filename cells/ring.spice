* ring: three inverting dcells wired straight (three inversions: the odd loop a ring needs;
* never crossed, design review DR6), equal loads on every stage, and the start kick (DR9).
*
* Ports
*   vdd, vss                 supply
*   o1p o1n o2p o2n o3p o3n  ring nodes, each between vdd and vdd - dV (dV = 0.5 V, from the
*                            swing reference in bias);
*                            o3p/o3n also feed cmlbuf's input pair
*   vbn vbnc vbl vbp         bias lines from bias (see dcell.spice), gate voltages only
*   en                       CMOS enable, high = running (to the cascode-gate switches in each dcell)
* Requires dcell.spice.

.subckt ring vdd vss o1p o1n o2p o2n o3p o3n vbn vbnc vbl vbp en

* stages: dcell1 from o3 to o1, dcell2 from o1 to o2, dcell3 from o2 to o3 (straight)
Xd1 vdd vss o3p o3n o1p o1n vbn vbnc vbl vbp en gc1 dcell
Xd2 vdd vss o1p o1n o2p o2n vbn vbnc vbl vbp en gc2 dcell
Xd3 vdd vss o2p o2n o3p o3n vbn vbnc vbl vbp en gc3 dcell

* dummy loads on o1 and o2 equal to cmlbuf's input pair on o3 (gate capacitance only)
XMd1p vss o1p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o1p)
XMd1n vss o1n vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o1n)
XMd2p vss o2p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o2p)
XMd2n vss o2n vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ; copy of a cmlbuf input device (gate on o2n)

* start kick (DR9, design review R4): while en is low the tails are off and every node rests at
* vdd on its biased load; this cascoded copy of a tail sinks I_T from o1n, so o1n sits about
* 0.25 to 0.3 V below o1p when the ring is enabled. It is released not by en but by stage 1's own
* switched cascode gate gc1: three inverters from gc1 drive the kick's switch-cascode gate kg, and
* the first one's threshold (an NMOS of the tail cascode's kind, strong against a weak PMOS) sits
* just above the tail cascode's threshold, so the kick lets go 0.6 to 1.6 ns after the enable
* edge, after stage 1's tail current has passed half its final value (scratch runs at the five
* corners, both control ends), and stage 1 is still held apart then.
XMr1p kr1 gc1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ; weak pull-up of the release detector (stays weak at ff_cold, 1.98 V, with gc1 near 1 V)
XMr1n kr1 gc1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; same kind as the tail cascode (XMtc), so the detector's threshold tracks its Vt; strong against XMr1p: threshold near Vt + 0.1 V, well below gc1's final level (vbnc) at every corner
XMr2p kr2 kr1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; second inverter, restores the edge
XMr2n kr2 kr1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMr3p kg kr2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ; drives the kick gate (W=80, about 0.15 pF)
XMr3n kg kr2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; pulls the kick gate low: release in about 0.2 ns
XMk1c o1n kg k1 vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 ; switch-cascode, gate kg: off once stage 1's tail is on
XMk1 k1 vbn vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16 ; equal to a tail bottom (W=80 L=0.3): sinks I_T
* off copies of the kick's drain device on the other five nodes keep every node's load equal;
* junction areas as drawn with 16 fingers of 5 um (the drain junction is most of what they add)
XMk1p o1p vss vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 ; off copy: equal drain load on o1p
XMk2p o2p vss vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 ; off copy: equal drain load
XMk2n o2n vss vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 ; off copy: equal drain load
XMk3p o3p vss vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 ; off copy: equal drain load
XMk3n o3n vss vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 ; off copy: equal drain load

* No wire-load capacitors: the ring is drawn (layout/ring.py), and its wiring comes from the
* extracted layout (about 85 fF a ring node).

.ends ring
