* sweep: the fine tuning sweep (make sweep): raksrc at 121 control points, 0.20 to 1.40 V by
* 10 mV, into 100 ohm differential and 200 fF per side, the ring extracted from its layout, one
* corner a run (signoff/sweep.toml). Each point starts from the settled disabled state: en is low
* from t = 0 (the operating point has the bias lines and their filters settled, the ring held by
* its start kick; the post step checks that state before the edge by the settling rule), and en
* rises at 1 ns. Points up to 0.40 V run to 150 ns and are measured from 60 ns, the others run to
* 85 ns from 60 ns, as in benches/tune.sp; the post step (python -m raksrc.sweep post) applies the
* settling rule to each window and prints one line a point and the sweep's figures.
.include $ROOT/cells/raksrc.spice

vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctl 0 0.2
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xdut vdd 0 vctl iref en outp outn raksrc
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

.save v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)

.control
set num_threads=1
set filetype=binary
foreach v 0.20 0.21 0.22 0.23 0.24 0.25 0.26 0.27 0.28 0.29 0.30 0.31 0.32 0.33 0.34
  alter vctl dc = $v
  tran 2p 150n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 0.35 0.36 0.37 0.38 0.39 0.40
  alter vctl dc = $v
  tran 2p 150n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 0.41 0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.49 0.50 0.51 0.52 0.53 0.54 0.55
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 0.56 0.57 0.58 0.59 0.60 0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80 0.81 0.82 0.83 0.84 0.85
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 1.16 1.17 1.18 1.19 1.20 1.21 1.22 1.23 1.24 1.25 1.26 1.27 1.28 1.29 1.30
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
foreach v 1.31 1.32 1.33 1.34 1.35 1.36 1.37 1.38 1.39 1.40
  alter vctl dc = $v
  tran 2p 85n 0 10p
  write sweep_{$v}.raw v(outp) v(outn) v(vdd) i(vsup) v(xdut.vbnm) v(xdut.vbn) v(xdut.vblm) v(xdut.vbl) v(xdut.vbpm) v(xdut.vbp)
  destroy all
end
.endc
.end
