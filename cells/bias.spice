* bias: reference mirrors, tail/latch/load bias lines of the ring, buffer bias (no enable: always on).
* Everything here stays on while en is low (the lines are live, so start-up never waits for them).
*
* Ports
*   vdd, vss   supply
*   iref       20 uA flowing INTO the pin from the bench, sunk by an NMOS diode (pin about 1.0 V)
*   ivi        5 I_vi flowing INTO the pin from vi's cascoded 1:5 PMOS output mirror; sunk by the
*              tail master through its cascode (pin = vbn plus a native follower's V_GS, -0.11 to
*              0 V: 0.45 to 0.85 V). A 35 uA floor (iref/20 x 35) is added on the same node, so the
*              master, a full copy of a ring tail, carries I_T = 5 I_vi + 35 uA, and so does
*              each ring tail (1:1)
*   vbn        gate of the tail master W=80 L=0.3 at I_T (equal to a ring tail, design review R17);
*              in raksrc this port is vbnm, the master's side of lfilt's low-pass, which feeds the
*              ring's vbn
*   vbnc       cascode gate line of the ring, about 1.1 V from an NMOS diode at 100 uA (tracks Vtn)
*   vbl        gate of the latch master W=16 L=0.3 at I_T/5 + 15 uA (latch W=32 at 0.4 I_T + 30
*              uA); vblm in raksrc, filtered by lfilt into the ring's vbl
*   vbp        gate of the PMOS loads' replica (vbpm in raksrc, filtered by lfilt into the ring's
*              vbp), from the load replica loop: a copy of one whole load
*              (PMOS W=36 and its 3.6 kohm resistor) carrying (1+beta) I_T, held at vdd - dV by an
*              OTA; dV = 20 uA x 25 kohm (poly) = 0.5 V below vdd, so dV follows no rail
*   vbb        gate of an NMOS diode W=4 L=0.5 carrying 100 uA (buffer bias unit)
*   ibias_oa   20 uA SUNK out of vi's op-amp bias pin (cascoded NMOS copy of iref)
*   ioff       10 uA SOURCED into vi's ioff pin (cascoded PMOS copy of iref)

.subckt bias vdd vss iref ivi vbn vbnc vbl vbp vbb ibias_oa ioff

* ---- reference: iref NMOS diode and its NMOS copies (L=2 for output resistance)
XMr iref iref vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ; 20 uA diode, V_ov ~0.2 V so cascoded copies stay saturated; long L so copies match
XMn1 pmi iref vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ; 20 uA into the PMOS master's drain node pmi (uncascoded: no start-up loop through vbnc)
XMn2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ; 20 uA through the PMOS cascode-gate diode
XMn3 ot iref vss vss sky130_fd_pr__nfet_01v8 W=60 L=2 nf=12 ; replica OTA's tail at 120 uA (6 x iref): six times the design of failure note 40, with every OTA device six times as wide (same densities) and its capacitor nine times, so the running loop keeps most of its margin (48.9 deg at tt, 48.0 at ff_cold, 0.2 V, against 53.4 and 50.6) while the disabled loop, with vbp's C_f on it, moves about four times faster (design review R9)
XMn4c ibias_oa vbnci n4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ; cascode of the op-amp bias sink
XMn4 n4 iref vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ; 20 uA sunk from vi's ibias pin
XMn5c vrf vbnci n5 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ; cascode of the swing reference sink
XMn5 n5 iref vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ; 20 uA through R_dv: dV = 0.5 V

* ---- PMOS master (low-voltage cascode input) and its copies; LVT PMOS for headroom at 1.62 V
XMpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ; 1/4 density diode: vbpc = vdd - V_SG - V_ov for the cascodes
XMpm pmx pmg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ; PMOS master at 20 uA (1.25 uA/um); L=4 puts it and its copies in strong inversion (gm/I ~4 /V), so a copy's Vt mismatch (A_VT 10.9 mV um) moves its current little
XMpmc pmi vbpc pmx vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ; master cascode (low-voltage cascode input); its drain pmi is the buffered diode's summing node
Vlpg pmi pmgi dc 0 ; loop probe of the PMOS master's buffered diode (0 V; an AC bench injects here)
XMgf vdd pmgi pmg vss sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 nf=2 ; buffered diode (design review R9): native follower from pmi to the gate line pmg of the master and its five copies (about 7 pF of L=4 gates); the loop sets pmg where the master carries 20 uA whatever the follower's V_GS (-0.1 to +0.1 V: it moves only pmi); 1.1 mS at 60 uA against the diode's 0.1 mS, so the line no longer settles with its own C/gm (about 60 ns at power-up)
XMgs pmg iref vss vss sky130_fd_pr__nfet_01v8 W=60 L=2 nf=12 ; follower's sink, 6 x iref (120 uA): pulls pmg down at about 17 mV/ns, needed once at power-up
XRgz pmi gz vss sky130_fd_pr__res_high_po w=0.35 l=3 ; about 3 kohm in series with C_z: a zero that keeps the loop's margin with the follower's pole on the 7 pF line (62 to 69 deg at the five corners, scratch AC runs)
XCgz vss gz vss vss sky130_fd_pr__nfet_01v8 W=7 L=7 nf=1 ; C_z about 0.4 pF (MOS): the loop's dominant pole, unity gain 25 to 35 MHz
XMpo ioffx pmg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ; 10 uA = iref/2 sourced into ioff; enters I_vi x1.5, so 32 um2 (sigma_Vt ~1.9 mV, ~0.8 % of I_off)
XMpoc ioff vbpc ioffx vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ; cascode: ioff pin moves 67 to 467 mV
XMpf flx pmg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28 L=4 nf=4 ; 35 uA floor a stage (1.75 x XMpm's 20 uA at its density) into the full-size tail master; 112 um2 for matching
XMpfc ivi vbpc flx vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 nf=2 ; floor cascode, at XMpmc's density
XMpn cnx pmg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=8 ; 100 uA (5 x master) into the vbnc diode: its gm recovers the line from the enable edge in a few ns
XMpnc cnd vbpc cnx vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ; cascode, into the vbnc diode's drain node cnd
XMpb bbx pmg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=8 ; 100 uA = 5 x iref into the vbb diode
XMpbc vbb vbpc bbx vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ; cascode

* ---- cascode gate line vbnc: a buffered diode (design review R15, as the tail master's, R9), stiff
*      at the enable edge, when the three dcells' switched cascode gates (about 0.4 pF in all,
*      taken from a 184 mV dip on the 1.7 pF line at ss_cold_rclow) take their charge from it
*      within about 0.3 ns. The bypass holds the dip (charge sharing: 0.4 pF x 1 V over 10 pF,
*      about 40 mV); the native follower, not the diode's own gm, recovers it, and the loop sets
*      vbnc where XMbc carries its 100 uA whatever the follower's V_GS (it moves only cnd).
XMbc cnd vbnc vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=1 nf=1 ; V_GS ~1.1 V at 100 uA: leaves ~0.35 V V_DS on the tail bottoms at full current; gm ~0.6 mS; its drain cnd is the buffered diode's summing node (V_DS = vbnc plus the follower's V_GS)
Vlpc cnd cndg dc 0 ; loop probe of the vbnc buffered diode (0 V)
XMbf vdd cndg vbnc vss sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 nf=2 ; native follower from cnd to the line, as XMvf (about 1.1 mS at 60 uA): it sources the gate charge at the edge and brings the line back with C/gm of a few ns, where the diode alone (0.6 mS) took about 17 ns on 10 pF
XMbs vbnc iref vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=6 ; follower's sink, 3 x iref (60 uA), as XMvs
XRbz cnd bz vss sky130_fd_pr__res_high_po w=0.35 l=2.4 ; about 3.8 kohm (1112 ohm/um x 2.4 um + 2 x 590 ohm heads, the kit's w=0.35 model) in series with C_z: a zero near the follower's pole on the line (1.1 mS / 10 pF), so the loop is nearly one-pole, unity gain about gm(XMbc) / C_z = 0.6 mS / 2 pF (about 50 MHz)
XCbz vss bz vss vss sky130_fd_pr__nfet_01v8 W=15 L=15 nf=1 ; C_z about 2 pF (MOS, as XCvz): the loop's dominant pole
XMcbc vss vbnc vss vss sky130_fd_pr__nfet_01v8 W=300 L=4 nf=30 ; MOS bypass, 1200 um2 at 8.3 fF/um2 (the kit's toxe 4.148 nm): about 10 pF, so the gates' charge dips the line about 40 mV; L=4 keeps its channel resistance about 15 ohm (the former W=10 L=20, 1.7 pF, had about 1.5 kohm, a 2.6 ns time constant, slower than the edge)

* ---- internal cascode line vbnci: the same voltage as vbnc from a diode of the same density, for
*      the cascodes inside bias only, so the enable edge's dip on vbnc (the ring's switched
*      cascode gates charge from it) never reaches the master, the copies or the swing reference
XMpi cix pmg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=2 ; 20 uA into the vbnci diode (equal to the master)
XMpic vbnci vbpc cix vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ; cascode
XMbi vbnci vbnci vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=1 nf=1 ; 1/5 of XMbc at 1/5 of its current: vbnci = vbnc
XMcbi vss vbnci vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ; ~0.14 pF: holds the line against coupling from the copies

* ---- buffer bias diode (interface: W=4 L=0.5, 100 uA)
XMbb vbb vbb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ; buffer unit: cmlbuf copies this device

* ---- tail master: ivi pin, low-voltage cascode input, a full copy of a ring tail (1:1)
*      Buffered diode (design review R9): the input current meets the master's cascoded drain at ivi,
*      a native follower drives the gate line from ivi, and C_z (with R_z) on ivi is the loop's
*      dominant pole. The master carries its input current whatever the follower's V_GS, and the
*      line, with C_f on it while en is low, is driven by the follower, not by the master's gm.
XMvc ivi vbnci vm vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ; cascode, equal to the tail cascode (W=80)
XMv vm vbn vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16 ; master, equal to a ring tail bottom (W=80 L=0.3): carries 5 I_vi + 35 uA = I_T; 24 um2, sigma_Vt 0.80 mV against 1.83 at W=16 (design review R17: the largest single mismatch share at the bottom of the band); gate on the buffered line vbn
Vlpv ivi ivg dc 0 ; loop probe of the tail master's buffered diode
XMvf vdd ivg vbn vss sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 nf=2 ; buffered diode (design review R9): native follower from the master's drain node ivi to its gate line; while en is low the line carries C_f (18 pF) through lfilt's bypass, and the follower (1.1 mS at 60 uA) carries it instead of the master (0.2 mS at the bottom of the band); the loop sets vbn where the master carries its input current, whatever the follower's V_GS (-0.11 V at tt: it moves only ivi, the cascode's drain); output impedance of the line about 1 kohm at the enable edge
XMvs vbn iref vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=6 ; follower's sink, 3 x iref (60 uA): the line falls at 3 mV/ns with C_f on it
XRvz ivi vz vss sky130_fd_pr__res_high_po w=1.75 l=6 ; about 1.2 kohm in series with C_z: the master's gm is 5 x that of the W=16 master at 5 x the current, so R_z is a fifth and C_z 5 x (gm R_z and R_z C_z kept): the same loop as the 1/5 master's, which kept 54 to 59 deg running and 67 deg or more with C_f at the five corners (scratch AC runs at 0.2 and 1.4 V)
XCvz vss vz vss vss sky130_fd_pr__nfet_01v8 W=75 L=15 nf=5 ; C_z about 10 pF (MOS), 5 x the 1/5 master's: the loop's dominant pole stays where it was (gm/C_z kept)

* ---- latch line: a copy of I_T/5 from the full-size tail master through a PMOS mirror into the
*      latch master's drain node lin, with a latch floor from iref on the same node.
*      The latch master (W=16 L=0.3) drives the ring's latch tails (W=32 L=0.3): I_L = 2 x its
*      current = 0.4 I_T + 30 uA (beta = 0.4 by the ratio of matched devices, 16/80 x 32/16).
*      The floor keeps the load replica's current (1 + beta) I_T + 30 uA above dV / R_load (about
*      140 uA at every poly corner, both high-resistance poly) with about 10 % to spare where I_T
*      is least (ss_hot, 0.2 V: 90 uA): with the latch line tied to the tail master's (I_L = 0.4
*      I_T alone) the replica carried 126 uA there, its loop sat at its rail and vbp failed the
*      settling rule (failure note 56M). Devices at four times the old chain's area at four times
*      its current (the old chain copied I_T/20 through W=4 and W=8 devices: about 3.8 % of
*      sigma(f) at the bottom of the band, design review R17).
XMqc pl vbnci q1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ; cascode of the copy, at the tail cascode's density
XMq q1 vbn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=4 ; 1/5 of the tail master: I_T/5; 4.8 um2 (sigma_Vt 1.8 mV against 3.6 at W=4)
XMpl pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=8 ; PMOS diode at I_T/5 (18 to 240 uA, 3.75 uA/um at the top: V_SG about 0.9 V at 1.62 V keeps XMq's cascode saturated); 64 um2 (sigma_Vt 1.4 mV against 7.7 at W=8 L=0.5)
XMpl2 lin pl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=8 ; 1:1 copy into the latch master's drain node lin (lin sits at vbl plus the follower's V_GS, -0.11 to 0 V)
XMplf lfx pmg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=2 ; latch floor: 15 uA (XMpm's density) into lin, 30 uA in each ring latch tail; 48 um2 for matching
XMplfc lin vbpc lfx vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=1 ; floor cascode, at XMpmc's density
XMlc lin vbnci lm vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ; cascode, half the latch cascode (W=32)
XMl lm vbl vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=4 ; latch master, half a ring latch tail (W=32 L=0.3): I_T/5 + 15 uA; 4.8 um2 (sigma_Vt 1.8 mV against 3.6 at W=4); gate on the buffered line vbl
Vlpl lin ling dc 0 ; loop probe of the latch master's buffered diode
XMlf vdd ling vbl vss sky130_fd_pr__nfet_03v3_nvt W=20 L=0.5 nf=2 ; buffered diode, as XMvf: native follower from lin to the latch line, which carries C_f while en is low
XMls vbl iref vss vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=6 ; follower's sink, 3 x iref (60 uA)
XRlz lin lz vss sky130_fd_pr__res_high_po w=1.4 l=6 ; about 1.5 kohm: zero of the loop; the master's gm is 4 x the old W=4 master's at 4 x its current, so R_z is a quarter and C_z 4 x (gm R_z and R_z C_z kept; the old loop had 88 to 100 deg with C_f, 131 deg or more running)
XClz vss lz vss vss sky130_fd_pr__nfet_01v8 W=60 L=15 nf=4 ; C_z about 8 pF (MOS), 4 x the old loop's, as XRlz

* ---- load replica: one whole load (PMOS and its resistor) carrying (I_T + beta I_T), as the low
*      side of a stage does; full-size copies so its mismatch is that of a load, not of one finger
XMrp rr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=8 ; equal to a ring load (W=36 L=0.15 nf=8, dcell XMp1: its reason there)
XRrp vdd rr vss sky130_fd_pr__res_high_po w=1.41 l=15.6 ; equal to a ring load resistor (3.6 kohm)
XMrtc rr vbnci rt vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ; tail copy cascode, equal to the ring's
XMrt rt vbn vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16 ; tail copy, I_T (equal to a ring tail)
XMrlc rr vbnci rl vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ; latch copy cascode, equal to the ring's
XMrl rl vbl vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.3 nf=8 ; latch copy, 0.4 I_T + 30 uA (equal to a ring latch tail)

* ---- swing reference: vrf = vdd - 20 uA x R_dv
XRdv vdd vrf vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 25 kohm: dV = 0.5 V with 20 uA; high-resistance poly kept (design review R17, failure note 57M): in the kit's models as signoff simulates them R_dv spans 0.808 (ss_cold_rclow) to 1.137 (ss_hot) of its tt value, a ratio of 1.407 over the two binding corners, and res_generic_nd (120 +-12 ohm/sq, tc1 +1.42e-3/K) 0.832 to 1.180, 1.418, res_generic_po 1.45, res_generic_pd 1.57 (scratch operating points); in ngspice this device makes no thermal noise (isnoisy=0 in the kit's model): a noise bench adds 4kT/R

* ---- replica OTA (symmetric, three mirrors): vbp rises when rr rises above vrf
XMa da rr ot vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ; input on the replica node; 96 um2 (6 x note 40's, same density) for a small offset (it sets dV)
XMb db vrf ot vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ; input on the reference, matched to XMa
XMla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=12 ; LVT load at the pair's density (6 x note 40's W for 6 x the current): the pair keeps V_DS at vdd = 1.62 V; L=1 keeps the mirror pole well above the loop unity gain
XMlb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=12 ; matched load
XMlo vbpo da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=12 ; sources Ia into vbp
XMlm nb db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=12 ; copies Ib to the NMOS mirror
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=12 ; NMOS mirror diode
XMno vbpo nb vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=12 ; sinks Ib from vbp: output swings ~0.1 V to vdd - 0.2 V
XMac nac da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; slew boost (design review R9): Ia/12 copy at the OTA's own length, a twelfth of its mirror's area so the mirror pole barely moves
XMna nac nac vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; NMOS diode of Ia/12 (a twelfth of XMnb)
XMbd1 w1 db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; pull-down comparator: Ib/12 into w1
XMbd2 w1 nac vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; takes Ia/12 out of w1
XMbd3 w1 iref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ; dead band: 1 uA (iref's diode W=10 at 20 uA), about 20 % of the copies' 5 uA at balance, far above their mismatch: off near balance, so the small-signal loop is the OTA's alone
XMbd4 w1 w1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; diode that takes the excess (Ib - Ia)/12 - 1 uA; off (w1 near vss) near balance
XMbd5 vbpo w1 vss vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ; 32 x the excess out of the loop node: up to about 100 uA while the OTA is driven hard one way
XMbu1 w2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; pull-up comparator: Ia/12 into w2
XMbu2 w2 nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; takes Ib/12 out of w2 (a twelfth of XMno)
XMbu3 w2 iref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ; dead band: 1 uA, as XMbd3
XMbu4 w2 w2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; diode that takes the excess (Ia - Ib)/12 - 1 uA
XMbu5 pu w2 vss vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ; 32 x the excess out of the boost's PMOS diode
XMbu6 pu pu vdd vdd sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=32 ; PMOS diode of the pull-up boost
XMbu7 vbpo pu vdd vdd sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=32 ; 1:1 into the loop node: up to about 100 uA
* loop probe: 0 V source from the OTA output to the vbp line, where benches/replica_loop.sp injects
Vrlp vbpo vbp dc 0
XMcp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=330 L=10 nf=22 ; about 27 pF to vdd: dominant pole of the running replica loop, and vbp follows vdd steps. At W=270 (22 pF, 9 x note 40's 2.5 pF with the OTA at 6 x) the loop had 48.0 deg at ff_cold, 0.2 V control; the W=36 replica (design review R16) raised its gain there (unity gain 27.6 to 31.5 MHz, 45.8 deg), and the capacitor at 330/270 of it brings the unity gain back (27.6 MHz, 48.3 deg; replica_loop bench, failure note 56L)

* ---- wire loads on the bias line outputs
Cw1 vbn vss 20f ; wire load (comes out when drawn)
Cw2 vbnc vss 20f ; wire load (comes out when drawn)
Cw3 vbl vss 20f ; wire load (comes out when drawn)
Cw4 vbp vss 20f ; wire load (comes out when drawn)
Cw5 vbb vss 20f ; wire load (comes out when drawn)

.ends bias
