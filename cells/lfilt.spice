* lfilt: low-pass filters on the ring's bias lines vbn, vbl and vbp, after the last mirror (design
* review DR5), with a start-up sequence so that enabling the ring does not leave the lines
* unsettled for the filters' time constant.
*
* Ports
*   vdd, vss          supply
*   en                CMOS enable of the block (high = running)
*   vbnm, vblm, vbpm  the masters' side: bias's tail master gate, latch master gate and the load
*                     replica loop's node (low impedance within each loop's bandwidth)
*   vbn, vbl, vbp     the ring's side: the gates of the ring's tails, latch tails and loads
*
* Each line: R_f (res_high_po, 160 kohm at tt) from the master to the ring, C_f (MOS, 15 to 18 pF
* on vbn and vbl over their 0.45 to 0.85 V, 11 to 18 pF on vbp, tt) from the ring side to the line's
* reference (vss for the NMOS gates, vdd for the PMOS loads, so the loads' V_SG follows supply
* steps): corner about 60 kHz (55 to 95 kHz). Noise of the masters and of the
* V-I converter above the corner is divided by f/f_c; R_f's own noise at 1 MHz on the line is
* sqrt(4kT R_f) f_c/f, about 3 nV/sqrt(Hz) (51 nV/sqrt(Hz) x 60 kHz / 1 MHz).
*
* Why a sequence: when the ring starts, the average gate charge of its tails, latches and loads
* changes (their drains leave the disabled levels), by 10 to 50 fC a line. Into C_f alone that is
* 0.5 to 3 mV, which R_f C_f (3 us) would take 10 us to drain below 0.5 mV, so the frequency would
* drift long after enable. So while en is low the bypass switch shorts R_f and C_f hangs on the
* line (C_f holds the line's settled value); at the rising edge of en, C_f is disconnected (it
* keeps that value) and the ring's charge goes to the master through the bypass, settling with
* the master's own time constant. Then, in this order:
*   T_b (15 to 27 ns)   C_f of vbn and vbl connected again, the bypass still closed: the line and
*                       C_f agree within the bypass's R_on C_f (about 5 ns);
*   T_b + T_o (+6 ns)   the bypass of vbn and vbl opens onto the line with C_f on it, so its
*                       injection lands on 18 pF, not on the ring's 0.6 pF of gates (failure note
*                       40: opening it first dipped the lines 10 to 25 mV for a cycle, the ring lost
*                       its swing at the top of the band and start-up took 21 ns at ff, 1.98 V,
*                       85 C, poly low); a dummy on each side of the switch takes back the share
*                       of its channel charge that goes there (about 0.54 to the line, 0.46 to the
*                       master, from the runs of failure note 40);
*   T_p (30 to 50 ns)   C_f of vbp connected again, the bypass still closed, then its bypass opens
*                       T_o' (about 2 ns) later. vbp waits longer because the load replica's node
*                       follows the masters: each master's steps at enable and at T_b + T_o move
*                       the replica's tail and latch copies, and at the bottom of the band the
*                       replica's near-threshold load PMOS turns 1 mV there into 25 mV on vbpm,
*                       which has to be back before vbp's C_f takes the line over (failure note 40:
*                       with one T_b for all three lines vbp kept 0.4 to 0.9 mV across its R_f at
*                       ss_hot, 0.2 V and at two points of make corners' grid).
* Every event lies before the 60 ns from which the benches measure. Falling en connects every C_f
* at once and closes every bypass at once (each delay node is reset), so a short drop of en
* restarts the whole sequence.
*   cdisb  low: C_f of vbn and vbl disconnected (en high, before T_b)
*   byp    high: bypass of vbn and vbl closed (en low, and until T_b + T_o after en rises)
*   cdisbp low: C_f of vbp disconnected (en high, before T_p)
*   bypp   high: bypass of vbp closed (en low, and until T_p + T_o' after en rises)
* Precharge (design review R9): while en is low a transmission gate on each line also joins the
* master straight to its C_f (the bypass and the C_f switch in series were kohms at the top of the
* band at ss_cold, and several kohm on vbp), so C_f follows its master after power-up or a control
* step; the gates open at en's rising edge together with the C_f switches.

.subckt lfilt vdd vss en vbnm vblm vbpm vbn vbl vbp

* ---- sequence: enb, enbuf, the T_b delay (R_d C_d), byp and its complement, cdisb and its complement
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; input inverter: the pin sees one small gate pair
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMi2p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; drives R_d
XMi2n enbuf enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XRd enbuf rd vss sky130_fd_pr__res_high_po w=0.35 l=72 ; R_d about 72 kohm: with C_d, T_b = 0.69 R_d C_d about 25 ns
XCd vss rd vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ; C_d about 0.5 pF (MOS, inverted above 0.5 V)
XMrs rd enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; resets the delay at once when en falls: the bypass closes within a fraction of a ns, so an enable dropped for less than T_b still restarts through the whole sequence
XMi3p x1 rd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; first of three inverters from the slow R_d C_d node to byp = not(delayed en); its slow input costs only a short crowbar current per edge
XMi3n x1 rd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMi6p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; second inverter: sharpens the edge
XMi6n x2 x1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; second inverter
XRd2 x2 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=24 ; R_o about 24 kohm: with C_o, T_o about 6 ns from C_f's reconnection to the bypass opening, several R_on C_f of the bypass (about 1 ns) so the line and C_f agree first
XCd2 vss rd2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=6 nf=1 ; C_o about 0.3 pF (MOS)
XMrs2 rd2 enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; resets the T_o delay at once when en falls, as XMrs
XMi8p x3 rd2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; inverter on the slow R_o C_o node, as XMi3
XMi8n x3 rd2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMi9p x4 x3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; sharpens the edge, as XMi6
XMi9n x4 x3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; sharpens the edge
XMi7p byp x4 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; drives the two bypass switches (48 um of gate, about 0.1 pF) and the complement's inverter in about 0.1 ns: a bypass opening over 5 ns (one minimum inverter) let the lines sag 16 mV before C_f came back, and the ring lost swing for a cycle at T_b (design failure note 29)
XMi7n byp x4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; drives the bypass switches
XMi4p bypn byp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ; complement: the gates of vbn's and vbl's bypass dummies (48 um of gate), as fast as byp itself: at W=2 the dummies turned on a fraction of a ns after the switches turned off, and that glitch on the lines cost a half cycle of swing at ss_cold_rclow, 1.4 V (start-up 23.5 ns; failure note 42)
XMi4n bypn byp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ; pull-down of the complement
* cdisb = nand(en, x1): C_f of vbn and vbl back at T_b, T_o before the bypass opens
XMn1p cdisb en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; NAND pull-up on en; sized up with the stack so the C_f switches' gates move in about 0.1 ns
XMn2p cdisb x1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; NAND pull-up on x1 (the delayed enable, inverted)
XMn1n cdisb en nx vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ; NAND stack
XMn2n nx x1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ; NAND stack
XMi5p cdis cdisb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; complement: the gates of vbn's and vbl's C_f switch dummies
XMi5n cdis cdisb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; pull-down of the complement

* ---- vbp's own sequence: T_p after en rises (from x2, the sharpened T_b edge), C_f of vbp back;
*      T_o' later its bypass opens. Reset at once by enb like the rest.
XRdp x2 rdp vss sky130_fd_pr__res_high_po w=0.35 l=62 ; R_p about 62 kohm: with C_p, T_p - T_b about 14 to 23 ns, so T_p is 30 to 50 ns after en rises and vbp's bypass opens by 52 ns (ss_hot, slow inverters and poly high, the latest; 100 kohm put it at 64 ns, inside the measuring windows), before the 60 ns windows
XCdp vss rdp vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ; C_p about 0.5 pF (MOS), as C_d
XMrsp rdp enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; resets the T_p delay at once when en falls
XMp1p x1p rdp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; inverter on the slow R_p C_p node
XMp1n x1p rdp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMq1p cdisbp en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; cdisbp = nand(en, x1p): vbp's C_f switch control (about 10 fF of gates)
XMq2p cdisbp x1p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; NAND pull-up on x1p
XMq1n cdisbp en nxp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; NAND stack
XMq2n nxp x1p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; NAND stack
XMq5p cdisp cdisbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; complement: the PMOS half of vbp's C_f switch and its dummies
XMq5n cdisp cdisbp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; pull-down of the complement
XMp2p x2p x1p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; sharpens the edge before T_o'
XMp2n x2p x1p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; sharpens the edge
XRgp x2p x3i vss sky130_fd_pr__res_high_po w=0.35 l=24 ; with C_o', T_o' about 2 ns: vbp's bypass opens after C_f is back on the line
XCgp vss x3i vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ; C_o' about 0.1 pF (MOS)
XMp5p x3q x3i vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; inverter on the slow node
XMp5n x3q x3i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMp6p x3p x3q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; second inverter
XMp6n x3p x3q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum device
XMp3p bypp x3p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; bypp: vbp's bypass (NMOS half) and dummy gates, about 5 fF
XMp3n bypp x3p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; drives bypp
XMp4p bypnp bypp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ; complement: vbp's bypass (PMOS half) and its dummy
XMp4n bypnp bypp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ; pull-down of the complement

* ---- vbn: tails' gate line (0.5 to 0.9 V)
XRfn vbnm vbn vss sky130_fd_pr__res_high_po w=0.35 l=160 ; R_f about 160 kohm (w=0.35: high sheet resistance, least area)
XSbn vbnm byp vbn vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ; bypass: about 150 ohm at ss_cold (V_GS 0.74 V), so the ring's start-up gate current leaves little across it when C_f comes back at T_b (W=12 left the line 0.2 mV off at ss_cold_rclow, 1.4 V, and 0.4 mV with the larger bottoms of failure note 41)
XDbn vbn bypn vbn vss sky130_fd_pr__nfet_01v8_lvt W=13 L=0.15 nf=2 ; dummy on the line's side, gate in antiphase: as the bypass opens onto the line with C_f on it, about 0.54 of its channel charge goes there and the dummy, turning on, takes it back (W=12 left +0.1 to +0.2 mV on the line, W=16 -0.2 to -0.3: failure note 40)
XDbnm vbnm bypn vbnm vss sky130_fd_pr__nfet_01v8_lvt W=11 L=0.15 nf=2 ; dummy on the master's side: takes back the other 0.46, which kicked the master 10 to 60 mV and, through the load replica's copies, vbpm by tens of mV (failure note 40)
XScn vbn cdisb cfn vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ; C_f switch: about 300 ohm at ss_cold, so the line and C_f agree within ns of reconnection (R_on C_f ~5 ns; W=4 gave 17 ns, failing the settling rule at the top of the band); its noise in series with C_f reaches the line undivided, 2.2 nV/sqrt(Hz), below R_f's filtered noise
XDcn vbn cdis vbn vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ; half-size dummy on the line's side, gate in antiphase: over one disconnect-reconnect cycle the switch leaves +q/2 + C_ov V on C_f and the line (the other half went to the bypassed line at disconnect); the dummy's turn-off at reconnection takes that back (a dummy on C_f's side would cancel itself over the cycle)
XPnn vbnm enb cfn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ; precharge of vbn's C_f while en is low (design review R9), NMOS half, gate enb: from the master straight to C_f; the bypass and C_f switch in series reach about 2.5 kohm at ss_cold at the top of the band (bypass V_GS 0.77 V with its source at 0.85 V), so C_f lagged the master by about 45 ns (wake bench, ss_cold: 2.2 mV across R_f after a step); opens at en's rising edge, when C_f is disconnected anyway
XPnp vbnm enbuf cfn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ; precharge, PMOS half (gate enbuf): carries the line near its top (0.85 V at 1.62 V supply), where the NMOS half is weak
XQnn cfn enbuf cfn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; half-size dummy on C_f's side, gate in antiphase, for the NMOS half's channel charge at the edge
XQnp cfn enb cfn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; half-size dummy on C_f's side for the PMOS half
XCfn vss cfn vss vss sky130_fd_pr__nfet_01v8_lvt W=240 L=10 nf=24 ; C_f about 18 pF: LVT so the gate (0.5 to 0.9 V) stays inverted; L=10 keeps the channel's own RC at a few ns; large so that a switch's fC of injection is a small offset

* ---- vbl: latch tails' gate line (0.5 to 0.9 V)
XRfl vblm vbl vss sky130_fd_pr__res_high_po w=0.35 l=160 ; R_f about 160 kohm
XSbl vblm byp vbl vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ; bypass, as vbn's
XDbl vbl bypn vbl vss sky130_fd_pr__nfet_01v8_lvt W=13 L=0.15 nf=2 ; dummy, as vbn's
XDblm vblm bypn vblm vss sky130_fd_pr__nfet_01v8_lvt W=11 L=0.15 nf=2 ; dummy on the master's side, as vbn's
XScl vbl cdisb cfl vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ; C_f switch, as vbn's
XDcl vbl cdis vbl vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ; dummy, as vbn's
XPln vblm enb cfl vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ; precharge of vbl's C_f while en is low, as XPnn
XPlp vblm enbuf cfl vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ; precharge, PMOS half, as XPnp
XQln cfl enbuf cfl vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; half-size dummy, as XQnn
XQlp cfl enb cfl vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; half-size dummy, as XQnp
XCfl vss cfl vss vss sky130_fd_pr__nfet_01v8_lvt W=240 L=10 nf=24 ; C_f about 18 pF

* ---- vbp: loads' gate line (0.1 to 1.1 V, referenced to vdd): transmission gates, C_f to vdd
XRfp vbpm vbp vss sky130_fd_pr__res_high_po w=0.35 l=160 ; R_f about 160 kohm
XSbpn vbpm bypp vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ; bypass, NMOS half (low vbp): small, because the loads' gates draw little start-up current and the loop node vbpm (2.5 pF) feels its injection
XSbpp vbpm bypnp vbp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ; bypass, PMOS half (high vbp); its gate edge is in antiphase with the NMOS half's, so their feedthroughs cancel in part
XDbpn vbpm bypnp vbpm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ; half-size dummy on the loop node's side: where the replica loop sits at its rail (ss_cold_rclow, top of the band) the loop node recovers slowly from the bypass's injection
XDbpp vbpm bypp vbpm vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ; the PMOS half's dummy, as XDbpn
XScpn vbp cdisbp cfp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ; C_f switch, NMOS half
XScpp vbp cdisp cfp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; C_f switch, PMOS half: carries the line near its top (vdd - 0.6 V); equal width to the NMOS half, so their gate feedthroughs, in antiphase, cancel
XDcpn vbp cdisp vbp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; half-size dummy on the line's side, as vbn's
XDcpp vbp cdisbp vbp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; half-size dummy on the line's side, PMOS half
XPcn vbpm enb cfp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ; precharge of vbp's C_f while en is low (design review R9), NMOS half, gate enb: straight from the loop node to C_f, beside the W=1 bypass and the C_f switch in series (several kohm, C_f trailed vbpm by about 0.3 us: failure note 31A); opens at en's rising edge, when C_f is disconnected anyway
XPcp vbpm enbuf cfp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; precharge, PMOS half (gate enbuf), equal width so the two halves' feedthroughs at the edge cancel in part
XPdn cfp enbuf cfp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; half-size dummy on C_f's side, gate in antiphase: takes back the share of the NMOS half's channel charge that goes to C_f at the edge
XPdp cfp enb cfp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; half-size dummy on C_f's side for the PMOS half
XCfp vdd cfp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=10 nf=24 ; C_f about 18 pF to vdd: LVT so V_SG 0.6 to 1.5 V keeps it inverted

.ends lfilt
