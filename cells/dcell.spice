* dcell: sense-amplifier delay cell of the raksrc ring (after Li 2008, Chapter Two, Section II),
* INVERTING: outp falls when inp rises (inp drives the device whose drain is outp).
*
* Ports
*   vdd, vss   supply
*   inp, inn   differential input (previous stage), each node between vdd and vdd - dV
*   outp, outn differential output, each node between vdd and vdd - dV (dV about 0.4 V)
*   vbn        gate of the tail and latch-tail bottom devices' tail mirror (bias: master diode at
*              I_T/5 in W=8 L=0.5); the tail here is 5x that unit, so it carries I_T
*   vbnc       cascode gate of tail and latch tail (bias: about 1.0 V, fixed from iref)
*   vbl        gate of the latch-tail bottom device (bias: master at beta*I_T/8 in W=2 L=0.5);
*              the latch tail here is 8x that unit, so it carries beta*I_T, beta = 0.4
*   vbp        gate of the triode PMOS loads (bias: load replica carrying (1+beta)*I_T/10 held at
*              vdd - dV)
*   en         CMOS enable, high = running. Low: the cascode gates are pulled to vss, so tail and
*              latch currents stop while the bias lines stay live
*
* Low side of a stage: pair current I_T plus latch current beta*I_T through one load, drop dV.
* High side: no current, at vdd. The swing is the replica's dV, referenced to vdd.

.subckt dcell vdd vss inp inn outp outn vbn vbnc vbl vbp en

* local enable inverter (drives only the cascode-gate switch below)
XMie_p enb_l en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; minimum-ish, fast enough for 3 switch gates
XMie_n enb_l en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device

* cascode-gate switch: gc follows vbnc while en is high, is held at vss while en is low
XMsw_n vbnc en gc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; passes vbnc (about 1 V): charges gc (~0.2 pF) in ~0.3 ns with the PMOS half
XMsw_p vbnc enb_l gc vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; PMOS half of the gate: vbnc sits near vdd - Vtn at ss_cold
XMoff gc enb_l vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; holds gc at vss when disabled: tail and latch off

* input pair: LVT for headroom at the crossing (gates at vdd - dV/2), L min for speed
XM1 outp inp cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7 ; V_GS about 0.45 V at I_T/2 = 0.5 mA; gate load on the previous stage ~15 fF
XM2 outn inn cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7 ; matched half of the pair (separate instance)

* tail: cascode over a long-L bottom device, 5x the bias master unit (W=8 L=0.5)
XMtc cs gc tn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5 ; wide so its V_GS stays low at 1.2 mA: keeps cs headroom at ss_cold
XMt tn vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=10 ; 5 x master (W=8 L=0.5): I_T = 5 I_vi + 35 uA; L=0.5 for output resistance and matching

* cross-coupled NMOS latch with its own cascoded tail (beta*I_T, beta = 0.4 < 0.5: the pair always wins)
XM5 outp outn cl vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; negative conductance to sharpen the edges; small so its gate load stays small
XM6 outn outp cl vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; matched half of the latch (separate instance)
XMlc cl gc ln vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; latch cascode, same density as the tail cascode
XMl ln vbl vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ; 8 x latch master (W=2 L=0.5): beta*I_T

* triode PMOS loads, gate vbp from the load replica in bias: drop dV at (1+beta)*I_T
XMp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7 ; carries 1.7 mA at V_SD = 0.4 V with vbp near 0 at ss_cold (top of band)
XMp2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7 ; matched load (separate instance)

.ends dcell
