* dcell: sense-amplifier delay cell of the raksrc ring (after Li 2008, Chapter Two, Section II),
* INVERTING: outp falls when inp rises (inp drives the device whose drain is outp).
*
* Ports
*   vdd, vss   supply
*   inp, inn   differential input (previous stage), each node between vdd and vdd - dV
*   outp, outn differential output, each node between vdd and vdd - dV (dV = 0.5 V, from the
*              swing reference in bias)
*   vbn        gate of the tail and latch-tail bottom devices' tail mirror (bias: master diode at
*              I_T in W=80 L=0.3, a full tail copy since issue 18); the tail equals it, so it carries I_T
*   vbnc       cascode gate of tail and latch tail (bias: about 1.1 V, an NMOS diode at 100 uA from iref)
*   vbl        gate of the latch-tail bottom device (bias: master W=16 L=0.3 at I_T/5 + 15 uA);
*              the latch tail here is 2x that master, so it carries 0.4 I_T + 30 uA (beta above 0.5 at the bottom of the band)
*   vbp        gate of the PMOS loads (bias: a whole-load replica, PMOS and resistor, carrying
*              (1+beta)*I_T, held at vdd - dV by an OTA)
*   gc         (output, a monitor) the switched cascode gate of tail and latch: 0 V while disabled,
*              vbnc when running; the ring releases its start kick from stage 1's gc
*   en         CMOS enable, high = running. Low: the cascode gates are pulled to vss, so tail and
*              latch currents stop (and with them the load currents) while the bias lines stay
*              live; the loads, still biased, hold outp and outn at vdd
*
* Each load is a PMOS (gate vbp) in parallel with a poly resistor. Low side of a stage: pair
* current I_T plus latch current beta*I_T through one load, drop dV.
* High side: no current, at vdd. The swing is the replica's dV, referenced to vdd.

.subckt dcell vdd vss inp inn outp outn vbn vbnc vbl vbp en gc

* local enable inverter (drives only the cascode-gate switch below)
XMie_p enb_l en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; minimum-ish, fast enough for 3 switch gates
XMie_n enb_l en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device

* cascode-gate switch: gc follows vbnc while en is high, is held at vss while en is low
XMsw_n vbnc en gc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; NMOS half of the gate switch: strong only while gc is low (its V_GS shrinks as gc nears vbnc)
XMsw_p vbnc enb_l gc vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ; PMOS half, LVT (L >= 0.35 for this device): V_SG = vbnc ~1.1 V against |Vt| ~0.55 V at ss_cold, ~1 kohm: charges gc (~0.15 pF) in ~0.3 ns (a standard PMOS, |Vt| ~1.1 V at ss_cold, left t_bias at 12.4 ns)
XMoff gc enb_l vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; holds gc at vss when disabled: tail and latch off

* input pair: LVT for headroom at the crossing (gates at vdd - dV/2), L min for speed
XM1 outp inp cs vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9 ; V_GS about 0.65 V at I_T/2 = 0.46 mA at ss_cold: leaves cs at ~0.75 V for the tail stack
XM2 outn inn cs vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9 ; matched half of the pair (separate instance)

* tail: cascode over a long-L bottom device, equal to the bias master (W=80 L=0.3, a full tail copy)
XMtc cs gc tn vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2 ; wide so its V_GS stays low at 1.2 mA: keeps cs headroom at ss_cold
XMt tn vbn vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16 ; equal to the master (W=80 L=0.3, full tail copy): I_T = 5 I_vi + 35 uA (the 1:5 step in vi's output mirror); V_DSsat ~0.2 V at 1.2 mA

* cross-coupled NMOS latch with its own cascoded tail (beta*I_T, beta = 0.4 < 0.5: the pair always wins)
XM5 outp outn cl vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; wide (low V_ov): its negative conductance cancels most of the load's, so the stage gain at the crossing exceeds 2
XM6 outn outp cl vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; matched half of the latch (separate instance)
XMlc cl gc ln vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 ; latch cascode, same density as the tail cascode
XMl ln vbl vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.3 nf=8 ; 2 x latch master (W=16 L=0.3 at I_T/5 + 15 uA): latch current 0.4 I_T + 30 uA (the latch floor, failure note 56M)

* PMOS loads, gate vbp from the load replica in bias: with the resistors below, drop dV at (1+beta)*I_T
XMp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=8 ad=5.22 as=6.53 pd=38.3 ps=47.9 ; standard Vt, W=36 (design review R16; W=24 before): carries (1+beta) I_T less the resistor's share, about 1.6 mA, at dV = 0.41 V with vbp at 0.185 V at ss_cold_rclow, 1.4 V control (W=24 needed vbp below 0 V there: the replica loop railed at 19 mV and opened); 2.40 mA at vbp = 0 V there, 50 % over need. pfet_01v8_lvt at its least L=0.35 would need W=32 (vbp 0.23 V) with 2.1 x the gate capacitance on vbp, 3.3 x the gate charge that a load takes as its drain leaves vdd at enable, sigma_Vt 3.3 against 2.5 mV (kit A_VT 10.9 against 5.9 mV um) and 28 % less current hot (ss_hot); W=40 and W=48 cost the replica loop its margin (failure note 56L)
XMp2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=8 ad=5.22 as=6.53 pd=38.3 ps=47.9 ; matched load (separate instance)

* resistive part of each load (poly, in parallel with the PMOS load): at the bottom of the band the
* PMOS load sits near threshold and acts as a current source, which leaves the node level undefined
* (the ring's swing then depends on timing and f on the corner); this resistor gives every node a
* definite low level there, and the replica in bias holds the total drop at dV.
XRp1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=15.6 ; 3.6 kohm: carries ~125 uA at dV, about the pair-plus-latch current at 0.2 V control (ss_hot), so at the bottom of the band the node level is mostly the resistor's and the PMOS (a near-threshold current source there) adds the rest
XRp2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=15.6 ; matched to XRp1 (w=1.41 for matching)

* delay capacitors: with the devices' own ~80 fF and the extracted wiring (~85 fF) they set
* C_node, so that the band sits between its corner limits; MIM top plate on the node, bottom
* plate on vdd (the swing is referenced to vdd). They are the knob that re-centres the band.
XCp outp vdd sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 ; delay capacitor, re-centring the band (design review R17) after the W=36 loads (design review R16: 4.9 x 4.9 held f_hi at ss_hot with them) and the full tail master (3.9 x 3.9 with the W=24 loads); with the extracted wiring (about 85 fF a node) it sets f_lo at ss_cold_rclow and f_hi at ss_hot
XCn outn vdd sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 ; matched delay capacitor (separate instance)

.ends dcell
