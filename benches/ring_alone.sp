* ring_alone: the ring core alone (the extracted layout under signoff/ring.toml), run from ideal bias
* lines at one operating point near mid-band: the levels that bias gives at tt, 1.8 V, 27 C,
* vctl = 0.8 V (read off the tune bench's tt run of the whole VCO, cells of d80e29e: vbn 0.770,
* vbl 0.784, vbp 0.726 V averaged over 60 to 85 ns; vbnc 1.082 V, its diode unchanged since commit
* 7da1b51; the W=36 loads need vbp 0.10 V higher than the W=24 loads did). The NMOS gate levels
* are applied as they are at every corner; vbp keeps its tt distance below vdd (1.074 V), as the
* load replica roughly does.
* Nothing tracks the corner, so the figures show the core's own spread. en rises at 1 ns; the
* window is 20 to 60 ns. Prints f_ghz (o1p - o1n, 5 periods from the first crossing after 20 ns)
* and swing_mvpp, the least differential peak-to-peak of the three stage outputs in the window.
* A ring that does not oscillate has no crossings there: the measure fails and the run is void.
.param v_bn=0.770 v_bnc=1.082 v_bl=0.784 v_sgp=1.074

vsup vdd 0 {vdd}
vbn vbn 0 {v_bn}
vbnc vbnc 0 {v_bnc}
vbl vbl 0 {v_bl}
vbp vbp 0 {vdd - v_sgp}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xring vdd 0 o1p o1n o2p o2n o3p o3n vbn vbnc vbl vbp en ring
* cmlbuf's input pair stands on o3 in the VCO; the ring carries equal copies on o1 and o2
* (XMd1p..XMd2n), so o3 gets the same gate load here
xl3p 0 o3p 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2
xl3n 0 o3n 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2

.save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n)
.control
set num_threads=1
tran 2p 60n 0 10p
meas tran t1 when v(o1p)=v(o1n) td=20n cross=1
meas tran t2 when v(o1p)=v(o1n) td=20n cross=11
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
let d3 = v(o3p) - v(o3n)
meas tran d1max max d1 from=20n to=60n
meas tran d1min min d1 from=20n to=60n
meas tran d2max max d2 from=20n to=60n
meas tran d2min min d2 from=20n to=60n
meas tran d3max max d3 from=20n to=60n
meas tran d3min min d3 from=20n to=60n
let f_ghz = 5 / (t2 - t1) / 1e9
let s1 = d1max - d1min
let s2 = d2max - d2min
let s3 = d3max - d3min
let m = s1
if s2 < m
  let m = s2
end
if s3 < m
  let m = s3
end
let swing_mvpp = 1000 * m
print f_ghz
print swing_mvpp
.endc
.end
