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
* the master's own time constant (a few ns, the line's gates being about 0.6 pF); T_b (15 to 25 ns
* over the corners) after the edge the bypass opens and, one gate later, C_f is connected again.
* Every switch carries a half-size dummy, in antiphase, on the side that keeps the charge
* (design failure note 24): the lines sit within 0.3 mV of their masters from 35 ns on. Falling en connects C_f
* at once, and the bypass closes at once too (the delay is reset), so a short drop of en restarts
* the whole sequence.
*   byp   high: bypass closed (en low, and for T_b after en rises)
*   cdisb low: C_f disconnected (en high and byp high, i.e. during T_b only)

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
XMi7p byp x2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ; third inverter, drives the bypass switches (about 40 fF of gates) in about 0.1 ns: a bypass opening over 5 ns (one minimum inverter) let the lines sag 16 mV before C_f came back, and the ring lost swing for a cycle at T_b (design failure note 29)
XMi7n byp x2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ; third inverter
XMi4p bypn byp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; complement: the PMOS half of vbp's bypass and the bypass dummies
XMi4n bypn byp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; pull-down of the complement
* cdisb = nand(en, byp)
XMn1p cdisb en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; NAND pull-up on en; sized up with the stack so the C_f switches' gates move in about 0.1 ns
XMn2p cdisb byp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; NAND pull-up on byp
XMn1n cdisb en nx vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ; NAND stack
XMn2n nx byp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ; NAND stack
XMi5p cdis cdisb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ; complement: vbp's C_f switch (PMOS half) and the dummies' gates
XMi5n cdis cdisb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; pull-down of the complement

* ---- vbn: tails' gate line (0.5 to 0.9 V)
XRfn vbnm vbn vss sky130_fd_pr__res_high_po w=0.35 l=160 ; R_f about 160 kohm (w=0.35: high sheet resistance, least area)
XSbn vbnm byp vbn vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ; bypass: about 300 ohm at ss_cold (V_GS 0.74 V), so the ring's start-up gate current (up to ~10 uA at the top of the band) leaves under 3 mV across it at T_b, which C_f then dilutes 20-fold
XDbn vbn bypn vbn vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ; half-size dummy on the line's side, gate in antiphase: as the bypass opens, half its channel charge and its feedthrough go to the line; the dummy, turning on, takes them back
XScn vbn cdisb cfn vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ; C_f switch: about 300 ohm at ss_cold, so the line and C_f agree within ns of reconnection (R_on C_f ~5 ns; W=4 gave 17 ns, failing the settling rule at the top of the band); its noise in series with C_f reaches the line undivided, 2.2 nV/sqrt(Hz), below R_f's filtered noise
XDcn vbn cdis vbn vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ; half-size dummy on the line's side, gate in antiphase: over one disconnect-reconnect cycle the switch leaves +q/2 + C_ov V on C_f and the line (the other half went to the bypassed line at disconnect); the dummy's turn-off at reconnection takes that back (a dummy on C_f's side would cancel itself over the cycle)
XCfn vss cfn vss vss sky130_fd_pr__nfet_01v8_lvt W=240 L=10 nf=24 ; C_f about 18 pF: LVT so the gate (0.5 to 0.9 V) stays inverted; L=10 keeps the channel's own RC at a few ns; large so that a switch's fC of injection is a small offset

* ---- vbl: latch tails' gate line (0.5 to 0.9 V)
XRfl vblm vbl vss sky130_fd_pr__res_high_po w=0.35 l=160 ; R_f about 160 kohm
XSbl vblm byp vbl vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ; bypass, as vbn's
XDbl vbl bypn vbl vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ; dummy, as vbn's
XScl vbl cdisb cfl vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ; C_f switch, as vbn's
XDcl vbl cdis vbl vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ; dummy, as vbn's
XCfl vss cfl vss vss sky130_fd_pr__nfet_01v8_lvt W=240 L=10 nf=24 ; C_f about 18 pF

* ---- vbp: loads' gate line (0.1 to 1.1 V, referenced to vdd): transmission gates, C_f to vdd
XRfp vbpm vbp vss sky130_fd_pr__res_high_po w=0.35 l=160 ; R_f about 160 kohm
XSbpn vbpm byp vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ; bypass, NMOS half (low vbp): small, because the loads' gates draw little start-up current and the loop node vbpm (2.5 pF) feels its injection
XSbpp vbpm bypn vbp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ; bypass, PMOS half (high vbp); its gate edge is in antiphase with the NMOS half's, so their feedthroughs cancel in part
XDbpn vbpm bypn vbpm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ; half-size dummy on the loop node's side: where the replica loop sits at its rail (ss_cold_rclow, top of the band) the loop node recovers slowly from the bypass's injection
XDbpp vbpm byp vbpm vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ; the PMOS half's dummy, as XDbpn
XScpn vbp cdisb cfp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ; C_f switch, NMOS half
XScpp vbp cdis cfp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; C_f switch, PMOS half: carries the line near its top (vdd - 0.6 V); equal width to the NMOS half, so their gate feedthroughs, in antiphase, cancel
XDcpn vbp cdis vbp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; half-size dummy on the line's side, as vbn's
XDcpp vbp cdisb vbp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ; half-size dummy on the line's side, PMOS half
XCfp vdd cfp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=10 nf=24 ; C_f about 18 pF to vdd: LVT so V_SG 0.6 to 1.5 V keeps it inverted

.ends lfilt
