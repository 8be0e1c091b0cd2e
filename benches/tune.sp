* tune: raksrc at 13 control points, 0.2 to 1.4 V by 0.1 V, into 100 ohm differential and
* 200 fF per side. Each point starts with en low (a unique, kicked operating point), raises en
* at 1 ns and runs to tstop; the post step (python3 -m raksrc.benches tune) measures to the end:
* 0.2 to 0.4 V run to 150 ns and are measured from 60 ns (the V-I loop is slowest there and the
* frequency settles with a time constant near 15 ns; the 90 ns window holds at least 12 periods
* of the slowest corner, about 0.16 GHz), 0.5 to 1.4 V run to 85 ns from 60 ns; first and second
* halves of the window must agree within 0.3 % in frequency and 2 % in amplitude.
* Prints f_lo_ghz, f_hi_ghz, step_min_pct, step_max_pct, swing_min_mvpp, p_top_mw and
* tail_vds_min_mv (least drain voltage of the tail bottom devices over the band, at the
* crossings, from the saved tail nodes xd1_tn..xd3_tn: the extracted ring's flat names of xd1.tn..xd3.tn).
* Disabled state first: en is low from t = 0, so the operating point is the disabled block (bias
* lines and their filters live and settled, lfilt's bypass closed, the ring held apart by its
* start kick); the post step checks it rather than trusting the operating point: the average
* across each line-filter resistor from 0 to the enable edge at 1 ns must be below 0.5 mV, as
* in every measuring window (the settling rule, raksrc/measure.py).
.include $ROOT/cells/raksrc.spice
* KLU as the linear solver in place of Sparse 1.3: in signoff sim runs of this bench every
* figure came out equal to its printed digits, in about a tenth less time.
.option klu

vsup vdd 0 {vdd}
* Bench reference current: 20 uA from vdd into iref (its power counts in p_top_mw).
iref vdd iref 20u
vctl vctl 0 0.2
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
* The six-port input: 100 ohm differential, 200 fF per side.
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

.save v(outp) v(outn) v(vdd) i(vsup) v(xdut.xring.xd1_tn) v(xdut.xring.xd2_tn) v(xdut.xring.xd3_tn) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
foreach v 0.2 0.3 0.4
  alter vctl dc = $v
  tran 2p 150n 0 10p
  write tune_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.xring.xd1_tn) v(xdut.xring.xd2_tn) v(xdut.xring.xd3_tn) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write tune_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.xring.xd1_tn) v(xdut.xring.xd2_tn) v(xdut.xring.xd3_tn) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
.endc
.end
