* vi: op-amp-forced resistor V-I converter of raksrc
* Ports: vdd vss vctl ioff iout ibias
*   vctl  : control voltage, 0.2 to 1.4 V (0 V to vdd is safe); loads it with about 300 kohm
*   ioff  : the op-amp's inverting-input node (rests at vctl/3); bias SOURCES I_off = 10 uA into it
*   iout  : I_vi, SOURCED by the cascoded PMOS output mirror into bias's NMOS diode (pin = vbn, 0.55 to 0.85 V)
*   ibias : the op-amp's bias diode; bias SINKS 20 uA out of it
* I_vi = (vctl/3 - I_off (R_off + R_vi)) / R_vi = vctl / (3 R_vi) - 15 uA with R_vi = 2.2 kohm, R_off = 1.1 kohm
* (15 / 106 / 197 uA at 0.2 / 0.8 / 1.4 V, tt). Always on (no enable).
* Supply current besides I_vi: op-amp 60 uA, divider <= 5 uA, cascode replica 2 x I_vi / 8.
.subckt vi vdd vss vctl ioff iout ibias
* --- divider vctl/3: three equal high-resistance poly units (the ratio comes from matching) ---
XRD1 vctl dv1 vss sky130_fd_pr__res_high_po w=0.35 l=100  $ divider unit, 100 kohm: draws <= 5 uA from vctl
XRD2 dv1  vp  vss sky130_fd_pr__res_high_po w=0.35 l=100  $ divider unit, equal to XRD1
XRD3 vp   vss vss sky130_fd_pr__res_high_po w=0.35 l=100  $ divider unit, equal to XRD1: vp = vctl/3
* --- op-amp: vp on its non-inverting input, the offset node ioff on its inverting input ---
XOA  vdd vss vp ioff oa ibias opamp
* loop probe: 0 V source from the op-amp output to the pass gate, where benches/vi_loop.sp injects
Vpg  oa pg dc 0
* --- offset and converter resistors: three equal units; R_off is one, R_vi two in series ---
XROF ioff rt  vss sky130_fd_pr__res_high_po w=4 l=12.3  $ R_off unit, 1.1 kohm: I_off (R_off + R_vi) = 33 mV; w=4 keeps the heads at 7 % so the unit follows the poly corner
XRV1 rt   rv  vss sky130_fd_pr__res_high_po w=4 l=12.3  $ R_vi first unit, matched to XROF
XRV2 rv   vss vss sky130_fd_pr__res_high_po w=4 l=12.3  $ R_vi second unit: R_vi = 2.2 kohm
* --- pass device ---
XMP  vd pg rt vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=6 as=6.9 pd=45 ps=52  $ source follower into R_vi; LVT and W/L=80 keep its gate below the op-amp's top at 240 uA, ss_cold
* --- PMOS diode (not cascoded: headroom at 1.62 V, 1.4 V control) ---
XMD  vd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=0.5 nf=32 ad=24 as=24.7 pd=173 ps=180  $ carries I_vi; W/L=320 keeps V_SG near 0.6 V at 200 uA for the cascoded output's headroom
* --- output leg: 1:1 mirror, cascoded ---
XMO  co vd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=0.5 nf=32 ad=24 as=24.7 pd=173 ps=180  $ output mirror, equal to XMD; the cascode holds its V_SD at XMD's V_SG
XMC  iout vcg co vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=0.5 nf=32 ad=24 as=24.7 pd=173 ps=180  $ output cascode: iout does not follow vdd (DR3); wide for a small V_SDsat
* --- cascode gate from a vdd-referenced replica at I_vi / 8 ---
XMRC rc vd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=3 as=3.6 pd=26 ps=33  $ 1/8 copy of I_vi for the replica sink
XNRD rc rc vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ NMOS diode of the replica current
XNRS vcg rc vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=14.6  $ sinks I_vi / 8 from the replica stack; wide for a low V_DSsat
XMRA ra ra vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=3 as=3.6 pd=26 ps=33  $ replica of XMD at 1/8 width and 1/8 current: drops XMD's V_SG
XMRB vcg vcg ra vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=3 as=3.6 pd=26 ps=33  $ replica of XMC at 1/8: vcg = vdd - V_SG(XMD) - V_SG(XMC), so XMO's V_SD = XMD's V_SG
.ends vi
