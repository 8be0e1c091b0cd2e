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

* start kick (DR9, design reviews R4, R15): while en is low the tails are off and every node rests
* at vdd on its biased load; this cascoded copy of a tail sinks I_T from o1n, so o1n sits about
* 0.25 to 0.3 V below o1p when the ring is enabled. It is released by stage 1's tail current, not
* by a threshold: a quarter copy of stage 1's tail (bottom at vbn, cascode gate gc1, so it turns
* on as the tail does) sinks from the comparison node kc, into which a PMOS mirror sources the
* current of a reference copy (bottom at vbn, cascode at vbnc: always on) sized to k = 5/8 of the
* sense copy. kc falls once the tail passes k of its final current, whatever the corner or the
* line's speed, and two inverters pull the kick gate kg down.
* Matching (the kit's threshold constants, models_global: nfet_01v8 3.356 mV um with its geometry
* factor, pfet_01v8_lvt 10.89 mV um): sense bottom 1.6 mV, reference bottom 2.1 mV, each mirror
* device 1.7 mV. At the top of the band (gm/I about 6 /V in the copies, 5 /V in the mirror) k's
* sigma is about 2 % of k, so three sigma holds release between 0.59 and 0.66 of the final
* current; at the bottom (I_T about 90 uA, gm/I about 12 and 20 /V) about 6 %: 0.52 to 0.74.
* Standby: the reference leg, k I_T / 4 (about 0.16 I_T), is on while en is low.
XMds kc gc1 dsb vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=8 ; sense cascode, gate gc1: a quarter of stage 1's tail cascode XMtc (W=80 L=0.15 nf=16), so it turns on with the tail; drain on kc
XMdsb dsb vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=8 ; sense bottom: a quarter of the tail bottom XMt (W=80 L=0.3 nf=16): I_T / 4 once on; fingers of 2.5 um, as the reference's
XMdr dr vbnc drb vss sky130_fd_pr__nfet_01v8 W=12.5 L=0.15 nf=5 ; reference cascode at vbnc (always on), 5 of the sense cascode's 8 fingers
XMdrb drb vbn vss vss sky130_fd_pr__nfet_01v8 W=12.5 L=0.3 nf=5 ; reference bottom, 5 of the sense bottom's 8 fingers of 2.5 um: k = 5/8 of the sense copy's current (I_T / 4 x 5/8: 0.19 mA at the top of the band, I_T 1.23 mA)
XMdm1 dr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ; mirror diode: LVT for headroom (V_SG about 0.9 V at 0.19 mA cold leaves the reference cascode saturated at 1.62 V); 40 um2 for 1.7 mV of threshold sigma
XMdm2 kc dr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ; mirror copy into kc, matched to XMdm1 (separate instance)
XMr1p kr1 kc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; first inverter on kc: threshold near vdd/2
XMka kc en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; re-arms the kick at once when en falls: pulls kc to vdd while en is low (the reference copy alone, k I_T / 4, took about 6 to 10 ns at the bottom of the band, so after a 5 ns drop of en stage 1 was not held apart at the restart: limits bench at ss_hot and ss_cold, 0.2 V, failure note 58T); off while en is high, so the release is the comparator's alone
XMr1n kr1 kc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMr3p kg kr1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ; drives the kick gate (W=80, about 0.15 pF)
XMr3n kg kr1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; pulls the kick gate low: release in about 0.2 ns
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
