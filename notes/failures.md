# Design failures met on the way

Each entry: what failed, its cause, its fix. Figures name the run that showed them.

## First cut (issue 2)

1. **The ring ran 3 to 4 times too fast.** Plain ngspice, tt, one control point each: 0.94 GHz at
   0.2 V and 6.2 GHz at 1.4 V control, against about 0.3 and 2.3 GHz planned; the output swing
   fell to 110 mVpp at the top because the buffer could not follow. Cause: the delay cell's own
   devices put only about 100 fF on each ring node, and the swing reached only 0.22 V of the
   planned 0.4 V in each half period. Fix: a 115 fF MIM delay capacitor on every cell output
   (left as the knob for extraction, when wiring adds to the node) and the swing reference
   raised to dV = 0.5 V (25 kohm at 20 uA), the most the headroom budget allows.

2. **The tune deck wrote no raw file.** signoff sim tune at tt: `write tune_$v.raw` stopped with
   "v.raw: no such variable". Cause: ngspice reads `$v.raw` as the variable `v.raw`. Fix:
   `tune_{$v}.raw`.

3. **Frequency still drifting 2 % after 80 ns at 0.2 V control.** Plain ngspice, tt. Causes: the
   enable edge dipped the cascode-gate line vbnc by 0.13 V (the three cells' switched cascode
   gates charge from it), and its 20 uA diode with a 3.4 pF bypass recovered with a 34 ns time
   constant; every cascode inside bias (tail master, copies, swing reference sink) shared that
   line. Fix: the vbnc diode at 100 uA with a 1.7 pF bypass, and a separate line vbnci, from a
   diode of the same density, for the cascodes inside bias, so the dip never reaches the master
   or the swing reference.

4. **The load replica's loop oscillated.** Plain ngspice, tt, 0.2 V control: vbp swung 0.5 V pp
   with a period near 50 ns once the replica OTA was made faster (100 uA, then 40 uA tail), and
   the ring's period wandered by 50 %. Cause: the loop's unity gain (about 180 MHz) lay above the
   pole of the replica node (about 130 MHz at 0.2 V control, where the triode replica is a
   25 kohm resistor). Fix: a 10 uA OTA with L = 1 devices and 2.5 pF on vbp, unity gain near
   25 MHz; the period then settles without ringing.

5. **The load switch kicked vbp at every enable.** Plain ngspice, tt: vbp dipped 0.1 V when en
   rose and took tens of ns to come back. Cause: the PMOS source switch of the loads moved the
   loads' sources from floating to vdd, coupling into their gates. Fix: the switch and the weak
   hold devices were removed; the loads stay biased (they carry no current while the tails are
   off, and hold both nodes at vdd), and the start kick became a switched copy of a tail.

6. **The start kick left stage 1 only 0.15 V apart.** Plain ngspice, tt, 0.2 V control, with a
   kick of 0.75 I_T, against the 0.2 V that design review DR9 asks at the enable edge. Cause: a
   triode load drops less than in proportion at a current below (1 + beta) I_T. Fix: the kick
   sinks a full I_T; stage 1 is 0.30 to 0.35 V apart at tt, ss_hot and ss_cold.

7. **Scratch runs and signoff disagreed by 17 % at 0.2 V control.** Plain ngspice gave 0.26 GHz
   where signoff sim tune at tt gave 0.31 GHz from the same netlist. Cause: signoff runs ngspice
   in its HSPICE compatibility mode (`ngbehavior=hsa`, "Compatibility modes selected: hs a" in
   its log); the plain run differed in that mode. Fix: scratch runs use the same mode, and the
   kick's copies on the ring nodes carry their junction areas explicitly.

8. **vi_loop printed nothing.** signoff sim vi_loop at tt: "&vc: no such variable" inside the
   foreach loop, and the offset used a resistor current the deck had not saved. Fix: three
   explicit blocks, one per control point; V_off from the pass device's current and R_vi =
   V(rt) / (I_vi + I_off).

9. **Enable took 25 ns at ss_cold.** signoff sim startup at ss_cold: t_start 25.2 ns, t_bias
   12.4 ns. Cause: the cascode-gate switch in each cell was a standard PMOS whose |Vt| (about
   1.1 V at ss_cold) left it nearly off with vbnc at 1.1 V, so the switched gates crawled up
   through the NMOS half. Fix: the PMOS half is an LVT device (W = 8, L = 0.35).

10. **The first tuning step broke +90 % at ss_cold.** signoff run of the first cut (CI):
    step_max 96.3 % at ss_cold, from 0.2 to 0.3 V control (0.229 to 0.449 GHz); 81.6 to 87.2 %
    at the other corners. Cause: at ss_cold the tail current at 0.2 V is about 97 uA, where the
    standard-Vt PMOS loads (|Vt| near 1 V at -20 C) sit near threshold and act more as current
    sources than as resistors, so f rises as I_T^1.26 over that step instead of about I_T^1.
    The floor cannot rise to shorten the step: f_lo at ff_cold (0.436 GHz in the same run) already sits near its
    0.45 GHz limit. Attempt 1 (signoff sim tune at tt, ss_cold, ss_hot, ff_cold, not kept): LVT
    loads, W = 24 L = 0.35, with the replica finger to match, which gives the loads more overdrive
    at the bottom. step_max fell to 63.6 % at ss_cold and 58.5 % at tt, but the band moved up at
    the bottom and down at the top (f_lo 0.487 GHz at ff_cold, against 0.45; f_hi 2.00 GHz at
    tt, 1.67 at ss_cold; at ss_hot the 0.9 V point drifted 0.3 % between the halves of its
    window and the bench failed). The ratio f(ss_hot, 1.4 V) / f(ff_cold, 0.2 V) must stay
    above 3.33; with the swing set by a poly resistor (dV follows rho) and the delay capacitors
    on the cap corner, the corners spread the band by about 1.4 x on top of the tail current's
    own spread. Open: on the pending list for the corners issue, with this attempt recorded.
