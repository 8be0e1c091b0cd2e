* kick: the start kick's hold at enable, alone (design reviews DR9, R4, R15). The enable runs of
* the startup bench, with no latch-state runs: en rises at 1 ns in 50 ps and in 5 ns, at 1.4 V
* control (the largest tail current against the kick, where the threshold release lost the hold:
* design failure note 55) and at 0.2 V (where the startup bench's runs at ss_cold_rclow show the
* least hold: 300 mV at the edge, 307 at half tail current, against 335 and 359 at 1.4 V). The
* post step (python3 -m raksrc.benches kick) judges each run as the startup bench judges its
* enable runs (stage 1 at least 0.2 V apart at the edge and when its tail current reaches half its
* final value, then full swing) and counts a missing, truncated or unverified run as stuck; it
* prints stuck_runs, t_start_ns, the least hold (apart_min_mv), the tail current when the kick
* lets go (release_pct, of its final value) and vbnc's dip at the edge (vbnc_dip_mv). The 0.2 V
* run with the 50 ps edge goes on to 150 ns and also gives the bottom of the band, f_lo_ghz (and
* swing_lo_mvpp), over 60 to 150 ns with the settling rule, as the tune bench's 0.2 V point: the
* row f_lo_mm reads it in the same 20 samples as stuck_mm, at the same two corners, so the
* band's bottom over mismatch costs no bench of its own (design review R18).
* Disabled state first: en low from t = 0 (the disabled block, lines settled, checked from 0 to
* the edge as in the startup bench).
.include $ROOT/cells/raksrc.spice
* KLU as in the startup bench.
.option klu

.param vc=1.4 tr_en=50p
vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 {vc}
ven en 0 pwl(0 0 1n 0 {1n+tr_en} {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* Ammeter copy of stage 1's tail bottom device, as in the startup bench (bench only; it loads no
* node of the ring): equal to XMt, at stage 1's own gate and drain voltages through unity VCVSs.
etn tnr 0 xdut.xring.xd1_tn 0 1
evb vbr 0 xdut.vbn 0 1
vtail tnr tnd 0
xmtail tnd vbr 0 0 sky130_fd_pr__nfet_01v8 W=80 L=0.3 nf=16

.save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) v(xdut.xring.kg) i(vtail) v(xdut.vbnc) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
* 1.4 V: 60 ns runs, as the startup bench's, so that the last quarter (45 to 60 ns), which sets
* the settled swing that full swing is judged against, comes after the lines' start-up sequence
* (vbn's and vbl's bypass opens 20 to 33 ns after the edge), not the sequence's one-cycle swing dip
* (design failure note 57T).
alterparam vc=1.4
alterparam tr_en=50p
reset
tran 2p 60n 0 10p
write kick_1.4_en.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) v(xdut.xring.kg) i(vtail) v(xdut.vbnc) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam tr_en=5n
reset
tran 2p 60n 0 10p
write kick_1.4_enslow.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) v(xdut.xring.kg) i(vtail) v(xdut.vbnc) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
* 0.2 V: 120 ns runs, so the last quarter holds four cycles at 0.16 GHz (below f_lo at ss_hot,
* 0.175 GHz) and ten full-swing cycles follow the start; the 50 ps run 150 ns, for f_lo (above).
alterparam vc=0.2
alterparam tr_en=50p
reset
tran 2p 150n 0 10p
write kick_0.2_en.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) v(xdut.xring.kg) i(vtail) v(xdut.vbnc) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
alterparam tr_en=5n
reset
tran 2p 120n 0 10p
write kick_0.2_enslow.raw v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.xring.gc1) v(xdut.xring.kg) i(vtail) v(xdut.vbnc) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
destroy all
.endc
.end
