* cmlbuf: pre-driver and degenerated CML output stage with switched tails (raksrc)
*
* Ports: vdd vss inp inn outp outn vbb en
*   inp, inn  ring outputs o3p/o3n, each between about vdd and vdd - 0.5 V (1 Vpp differential)
*   outp,outn CML outputs into 100 ohm differential + 200 fF per side (outside); common mode
*             near vdd - 0.3 V; outp follows inp
*   vbb       gate of bias's NMOS diode (nfet_01v8 W=4 L=0.5, 100 uA); every tail here is a whole
*             multiple of that unit. Only gates hang on vbb; nothing switches it.
*   en        CMOS enable, high = running; low = every tail opened at its drain (no current)
*
* Currents: pre-driver 10 units (1.0 mA), output stage 60 units (6.0 mA), all drawn from vdd.
*
* Linearity (third-harmonic stretch row): both stages follow the ring's sloped edge rather than
* limit. The pre-driver's small fixed LVT pair runs at 0.5 mA a side (gm/I ~ 3.6 /V), so it is
* steered fully only near the peaks of the ring's +-0.5 V swing; the output pair is degenerated
* by a resistor between its split tails so its transconductance (1/Gm = 1/gm + R_deg/2) keeps
* the 6 mA tail from being fully steered at the input peaks.

.subckt cmlbuf vdd vss inp inn outp outn vbb en

* ---- input wire load -------------------------------------------------------------------------
Cwi1 inp vss 15f  ; wire load (comes out when drawn)
Cwi2 inn vss 15f  ; wire load (comes out when drawn)

* ---- pre-driver: fixed LVT pair, poly loads, one 1 mA tail ------------------------------------
* pa follows inp, na follows inn (inverted by the pair, outputs crossed).
XM1 na inp sp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=5.16 ; fixed by the interface: the ring carries equal dummies on stages 1 and 2
XM2 pa inn sp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=5.16 ; fixed by the interface (pair to XM1)
XR1 vdd na sky130_fd_pr__res_generic_po w=1 l=13.7 ; 600 ohm: 1 mA x 600 = 0.6 V full steer, gain ~1; pole with ~45 fF of output-pair gate ~6 GHz
XR2 vdd pa sky130_fd_pr__res_generic_po w=1 l=13.7 ; 600 ohm, pair to XR1
XS1 sp en tp vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ; enable switch at the tail drain: ~45 mV at 1 mA
XT1 tp vbb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=10 ; 10 x vbb unit = 1.0 mA

* ---- output stage: LVT pair, degenerated between split tails, 100 ohm loads ------------------
XM3 outn pa s3 vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=3.48 as=4.64 pd=12.9 ps=15.2 ; gm ~20 mS at 3 mA; LVT keeps the tails >= 0.3 V at ss_cold
XM4 outp na s4 vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=3.48 as=4.64 pd=12.9 ps=15.2 ; pair to XM3
XRD s3 s4 sky130_fd_pr__res_generic_po w=2 l=1.21 ; 66 ohm degeneration: 1/Gm ~ 50 + 33 ohm, 6 mA steered at ~0.5 V in
XR3 vdd outp sky130_fd_pr__res_generic_po w=3 l=6.1 ; 100 ohm load: common mode vdd - 0.3 V; w=3 for 6 mA peak
XR4 vdd outn sky130_fd_pr__res_generic_po w=3 l=6.1 ; 100 ohm load, pair to XR3
XS3 s3 en t3 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ; enable switch: ~60 mV at 3 mA
XS4 s4 en t4 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ; enable switch, pair to XS3
XT3 t3 vbb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=30 ; 30 x vbb unit = 3.0 mA (half the 6 mA tail)
XT4 t4 vbb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=30 ; 30 x vbb unit = 3.0 mA


* ---- kick cancellation on vbb ------------------------------------------------------------------
XIP enbl en vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; local enable inverter, pull-up
XIN enbl en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; local enable inverter, pull-down
XK enbl vbb enbl vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=23 ; MOS capacitor on vbb

.ends cmlbuf
