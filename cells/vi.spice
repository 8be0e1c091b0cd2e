* vi: op-amp-forced resistor V-I converter of raksrc
* Ports: vdd vss vctl ioff iout ibias
*   vctl  : control voltage, 0.2 to 1.4 V (0 V to vdd is safe); loads it with about 70 kohm
*   ioff  : the op-amp's inverting-input node (rests at vctl/3); bias SOURCES I_off = 10 uA into it
*   iout  : 5 I_vi, SOURCED by the cascoded 1:5 PMOS output mirror into bias's full-size tail master
*           (pin = vbn plus a native follower's V_GS, 0.45 to 0.86 V)
*   ibias : the op-amp's bias diode; bias SINKS 20 uA out of it
* I_vi = (vctl/3 - I_off (R_off + R_vi)) / R_vi = vctl / (3 R_vi) - 15 uA with R_vi = 2.2 kohm, R_off = 1.1 kohm
* (15 / 106 / 197 uA at 0.2 / 0.8 / 1.4 V, tt); iout = 5 I_vi. Always on (no enable).
* Supply current besides 6 I_vi: op-amp 100 uA, divider <= 20 uA, cascode-gate replica 2 x I_vi / 8.
* Mismatch (design review R1): at 0.2 V control only ~34 mV sits across R_vi, so every device that
* matters is sized by area from the kit's Vt mismatch, A/sqrt(W L) a device (A = 10.9 mV um for
* pfet_01v8_lvt); resistors from the kit's 2.06 % um (body) and 6.3 % sqrt(um) (head) figures.
* The output mirror is a wide-swing cascode: both mirror devices sit under equal cascodes on one
* gate line, so their V_SD are equal by symmetry at any vdd (first cut: XMO's V_SD was set by a
* replica and moved with vdd, 5.6 %/V of I_vi), and the diode leg's V_SG may reach ~1 V at the
* top, which lets the mirror work in moderate inversion at the bottom of the band.
.subckt vi vdd vss vctl ioff iout ibias
* --- divider vctl/3: three equal high-resistance poly units (the ratio comes from matching) ---
XRD1 vctl dv1 vss sky130_fd_pr__res_high_po w=2 l=143 $ divider unit, about 23 kohm: draws <= 20 uA from vctl; w=2 l=143 keeps the 286 um2 of the 93 kohm units (ratio sigma near 0.1 %) at a quarter of their resistance, so vp follows a control step with about 8 ns (about 34 ns at 93 kohm with the op-amp's input on vp: design review R9)
XRD2 dv1  vp  vss sky130_fd_pr__res_high_po w=2 l=143  $ divider unit, equal to XRD1
XRD3 vp   vss vss sky130_fd_pr__res_high_po w=2 l=143  $ divider unit, equal to XRD1: vp = vctl/3
* --- op-amp: vp on its non-inverting input, the offset node ioff on its inverting input ---
XOA  vdd vss vp ioff oa ibias opamp
* loop probe: 0 V source from the op-amp output to the pass gate, where benches/vi_loop.sp injects
Vpg  oa pg dc 0
* --- offset and converter resistors: three equal units; R_off is one, R_vi two in series ---
XROF ioff rt  vss sky130_fd_pr__res_high_po w=8 l=25.8  $ R_off unit, 1.1 kohm: I_off (R_off + R_vi) = 33 mV; w=8 (206 um2, head 41 ohm) keeps a unit's sigma near 0.17 %
XRV1 rt   rv  vss sky130_fd_pr__res_high_po w=8 l=25.8  $ R_vi first unit, matched to XROF (same width, same orientation)
XRV2 rv   vss vss sky130_fd_pr__res_high_po w=8 l=25.8  $ R_vi second unit: R_vi = 2.2 kohm
* --- pass device ---
XMP  vd pg rt vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=6 as=6.9 pd=45 ps=52  $ source follower into R_vi; LVT and W/L=80 keep its gate 0.25 V below the op-amp's top at 240 uA, ss_cold
* --- output mirror: wide-swing cascode, 1:5 (iout = 5 I_vi) ---
XMD  dm vd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=3 nf=16 ad=24 as=27.6 pd=180 ps=208  $ diode leg at I_vi (gate at the cascode's drain vd); W/L=53 (60 before the 1:5 step): moderate inversion at the bottom and V_SG about 1.0 V at 240 uA, so the pass device keeps its V_DS at 1.62 V; 480 um2 (sigma 0.50 mV) with XMO's 2400 (0.22 mV): 0.55 mV sigma of the pair's difference (0.50 mV at 1:1, W=240 L=4 each), and 2880 um2 of gate on vd (1.5 x the 1:1 mirror's, the line that sets the time after a control step: failure notes 44, 51)
XMDC vd vcg dm vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16 ad=24 as=27.6 pd=180 ps=208  $ diode-leg cascode at I_vi, one fifth of XMOC at one fifth of its current (equal density): sets XMD's V_SD to that of XMO; L=1 for low DIBL
XMO  om vd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=800 L=3 nf=80 ad=120 as=138 pd=900 ps=1040  $ output mirror device, 5 x XMD (the 1:5 step, design review R17): sources 5 I_vi into bias's full-size tail master, so the master's mismatch is a tail's (W=80 L=0.3, 0.80 mV) and not a fifth's (1.83 mV)
XMOC iout vcg om vdd sky130_fd_pr__pfet_01v8_lvt W=800 L=1 nf=80 ad=120 as=138 pd=900 ps=1040  $ output cascode, 5 x XMDC: iout does not follow vdd; W/L=800 at 5 I_vi keeps the density of the 1:1 design (W/L=160 at I_vi): V_SDsat ~0.1 V above the 0.86 V pin at 1.2 mA, 1.62 V
* --- cascode gate: vcg = vdd - V_SG(XMRB) at I_vi / 8, so XMD/XMO's V_SD = V_SG(XMRB) - V_SG(XMDC) ---
XMRC rc vd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=3 nf=2 ad=3 as=3.45 pd=22.5 ps=26  $ 1/8 copy of I_vi (1/8 of XMD at its length) for the replica sink
XNRD rc rc vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1  $ NMOS diode of the replica current
XNRS vcg rc vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1  $ sinks I_vi / 8 through XMRB; its V_DS (vcg) stays >= 0.35 V
XMRB vcg vcg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1  $ dense diode (W/L=2 at I_vi/8 against the cascodes' 160 at I_vi): XMD/XMO's V_SD is 0.17 V at the bottom to 0.45 V at the top, between their V_SDsat and V_SG(XMD) - V_SDsat(XMDC); a native follower between this diode and the cascode gates (to speed vcg after a step) moved that V_SD by its V_GS and bent I_vi at the bottom of the band by 1 % at ss_hot (failure note 48): not kept
.ends vi
