* cmlbuf: pre-driver and degenerated CML output stage with switched tails (raksrc)
*
* Ports: vdd vss inp inn outp outn vbb en
*   inp, inn  ring outputs o3p/o3n, each between vdd and vdd - dV; sized for dV = 0.35 to 0.55 V
*             single-ended (0.7 to 1.1 Vpp differential), 0.2 to 3.3 GHz
*   outp,outn CML outputs into 100 ohm differential + 200 fF per side (outside); common mode
*             near vdd - 0.31 V; outp follows inp
*   vbb       gate of bias's NMOS diode (nfet_01v8 W=4 L=0.5, 100 uA); every tail here is a whole
*             multiple of that unit. Only gates hang on vbb; nothing switches it.
*   en        CMOS enable, high = running; low = every tail opened at its drain (no current)
*
* Currents: pre-driver 10 units (1.0 mA), output stage 80 units (8.0 mA; 2 mA over the first
* cut's 6 mA), all drawn from vdd: 9.0 mA, 16 mW at 1.8 V.
*
* Resistors are res_generic_po: R = rsh * l / (w - 0.056) with rsh = 48.2 ohm/sq typical
* (53.5 high, 44.0 low), tc1 +8.9e-4 /K: the value at -20 C, low is 0.875 x typical, at 85 C,
* high 1.17 x.
*
* Swing (design review R3). Full steering of the 8 mA tail gives 2 x 8 mA x 77 x 100/254 ohm
* = 0.49 Vpp differential at the load (0.46 to 0.51 over the poly corners: the outside 100 ohm
* takes most of the loads' spread out). The chain gives 0.6 to 0.8 of that at dV = 0.35 V and
* goes into soft compression towards dV = 0.55 V, so the swing moves much less than the ring's
* swing does: with sine inputs, >= 285 mVpp at dV >= 0.35 V at the five corners up to each
* corner's top frequency, and the third harmonic <= -16.9 dBc at dV = 0.55 V (worst: ss_cold,
* poly high). Harder limiting would take the swing off the poly entirely, but a sine limited at
* 2.5 to 4 times overdrive carries -10 to -14 dBc of third harmonic, and the bottom of the band
* gets no help from the pre-driver pole (stretch row -15 dBc). The gain still follows the poly
* (pre-driver load) about linearly below compression; the 8 mA ceiling is the margin for it.
*
* Headroom (ss_hot, 1.62 V, the least): pre-driver outputs rest at vdd - 0.37 V; the output
* pair's sources sit 0.88 V below (LVT at 3.4 mA, body effect); the enable switches drop 86 mV,
* leaving the tails 0.28 V (their V_DSsat there is 0.30 V): they give 85 % of their current at
* ss_hot, 90 % at ss_cold, 93 to 99 % at the other corners (operating point, inputs at rest).

.subckt cmlbuf vdd vss inp inn outp outn vbb en

* ---- input wire load -------------------------------------------------------------------------
Cwi1 inp vss 15f  ; wire load (comes out when drawn)
Cwi2 inn vss 15f  ; wire load (comes out when drawn)

* ---- pre-driver: fixed LVT pair, poly loads, one 1 mA tail ------------------------------------
* pa follows inp, na follows inn (inverted by the pair, outputs crossed).
XM1 na inp sp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=5.16 ; fixed by the interface: the ring carries equal dummies on stages 1 and 2
XM2 pa inn sp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=5.16 ; fixed by the interface (pair to XM1)
XR1 vdd na sky130_fd_pr__res_generic_po w=1 l=13.7 ; 700 ohm (48.2 x 13.7/0.944 sq; 610 to 820 over the corners): 1 mA x 700 = 0.7 V full steer, outputs rest at vdd - 0.35; small-signal gain 1.0 to 1.3; pole with the output pair's gates 3.0 to 4.2 GHz (4.2 at ff_cold)
XR2 vdd pa sky130_fd_pr__res_generic_po w=1 l=13.7 ; 700 ohm, pair to XR1
XS1 sp en tp vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ; enable switch at the tail drain: 56 mV at ss_hot, where the pair's V_GS (1.0 V) leaves the tail least room (W=6 dropped 0.2 V)
XT1 tp vbb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=10 ; 10 x vbb unit = 1.0 mA

* ---- output stage: LVT pair, degenerated between split tails, poly loads ---------------------
XM3 outn pa s3 vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.15 nf=8 ad=4.64 as=6.19 pd=17.2 ps=20.3 ; gm 22 to 32 mS at 3.4 to 4 mA (1/gm 31 to 45 ohm against R_deg/2 = 15 ohm): enough Gm for the swing at dV = 0.35 V; LVT and W=64 keep V_GS at 0.88 V at ss_hot for the tails' headroom; wider loads the pre-driver (W=80 put its pole at 3.2 GHz at ff_cold)
XM4 outp na s4 vss sky130_fd_pr__nfet_01v8_lvt W=64 L=0.15 nf=8 ad=4.64 as=6.19 pd=17.2 ps=20.3 ; pair to XM3
XRD s3 s4 sky130_fd_pr__res_generic_po w=2 l=1.2 ; 30 ohm degeneration (48.2 x 1.2/1.944 sq): 1/Gm ~ 37 + 15 ohm at tt; sets the gain against the softness of the limit (third harmonic <= -16.9 dBc at dV = 0.55 V; 15 ohm gave -14.9)
XR3 vdd outp sky130_fd_pr__res_generic_po w=4 l=6.31 ; 77 ohm load (48.2 x 6.31/3.944 sq; 67 to 90 over the corners): common mode vdd - 4 mA x 77 = vdd - 0.31 V; w=4 for the 8 mA peak
XR4 vdd outn sky130_fd_pr__res_generic_po w=4 l=6.31 ; 77 ohm load, pair to XR3
XS3 s3 en t3 vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ; enable switch: 86 mV at ss_hot (the tails' least headroom; W=16 dropped 0.24 V there)
XS4 s4 en t4 vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ; enable switch, pair to XS3
XT3 t3 vbb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=40 ; 40 x vbb unit = 4.0 mA (half the 8 mA tail)
XT4 t4 vbb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=40 ; 40 x vbb unit = 4.0 mA

* ---- kick cancellation on vbb ------------------------------------------------------------------
XIP enbl en vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; local enable inverter, pull-up
XIN enbl en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; local enable inverter, pull-down
* en's rise lifts the tail drains, which kick vbb up through the 90 tail units' C_gd; enbl's
* fall takes that charge back through XK. m=17 leaves vbb within 8 mV of its level 1 ns after
* the edge at tt and ss_hot (m=23 left it 48 to 56 mV low at 2 ns).
XK enbl vbb enbl vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=17 ; MOS capacitor on vbb, sized by the kick it cancels (above)

.ends cmlbuf
