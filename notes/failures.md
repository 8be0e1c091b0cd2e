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

## Corners and mismatch (issue 6)

11. **The ring's swing was set by timing, not by dV, at the bottom of the band.** Scratch runs
    of the whole VCO (signoff's header and mode) at the lock's five corners, first cut: at
    ss_cold_rclow, 0.2 V control, f_lo 0.579 GHz and 150 mVpp at the load; the ring nodes fell only
    0.19 V below vdd against the replica's dV of 0.42 V, and at every corner only 0.28 to 0.36 V of
    0.5. Cause: the standard-Vt PMOS loads sit near or below threshold at the bottom of the band
    (vbp 0.88 V at tt, |Vt| about 1 V), where they are stiff current sources: the replica holds
    their current at dV, but in the ring each load passes half that on average, so the nodes hover
    near vdd and the depth of each dip is set by the ring's timing, which moves with every corner.
    Tried and not kept (same scratch runs, f_hi at ss_hot against f_lo at ss_cold_rclow, and the
    first step at ss_cold): LVT loads W=24 L=0.35 (1.432 / 0.511 GHz: the top fails), latch
    current 0.2 or 0.6 I_T (ratio 2.79, 2.90), dV 0.4 V (2.70), loads W=40 (3.09), a replica at
    half current that sets the nodes' mean (the swing grew to the rails and the runs did not settle).
    Fix: a poly resistor beside each PMOS load (and in the replica), which gives every node a
    definite low level where the PMOS is a current source; 4.5 kohm gave ratio 3.84, 3.6 kohm 3.91,
    with the largest first step 80 % at five corners (it was 96 % at ss_cold). This is attempt 2 on
    the largest-step row (attempt 1 is entry 10), and it meets it on the schematic.

12. **The replica loop rang after its OTA was sized for matching.** Scratch tune runs at five
    corners: frequencies drifted 0.3 to 1 % between the window's halves (vbp ringing with a period
    near 35 ns after enable); the new replica-loop bench gave 39.5 to 47 deg at 0.2 V control.
    Cause: OTA mirror devices at L=2 (W=4) put the mirror poles near 80 to 110 MHz, close to the
    loop's 30 MHz unity gain. Fix: the mirrors at L=1 (the input pair keeps W=8 L=2 for its
    offset): 59 to 65 deg at 0.2 V, 74 deg or more at 1.4 V, and every tune point settles.

13. **vi's output mirror was off by 8 % and followed the supply.** vi_loop and scratch runs: at
    tt, 0.2 V control, I_vi out of the mirror was 8 % above the pass device's current and moved 6 to
    9 %/V with vdd; the output cascode was at the edge of triode at ss_cold_rclow, 1.4 V. Cause: the
    cascode gate came from a replica whose current copy (L=0.5, its V_SD following vdd) carried 1.8
    times its intended share, so the output device's V_SD sat 75 mV from the diode's, in deep weak
    inversion. Fix: a wide-swing cascode with both legs built alike under one cascode gate and
    mirror devices at L=4: 0.4 %/V at 0.8 V control, output equal to the pass current within 0.8 %.

14. **A large op-amp second stage cost the V-I loop its margin.** vi_loop at ss_cold_rclow: 46 deg
    at 0.8 V with the second stage at W=80 L=4. Cause: its gate (about 2 pF) pulled the output pole
    near 30 MHz. Fix: W=40 L=4 at twice the load's current, Cc 24 x 24 um, Rz l=6: 62.8 deg or more.
    A short second stage (L=1) broke the n1 = n2 balance instead (1.5 to 2 mV systematic offset).

15. **The buffer's tails starved at ss_hot.** A buffer-alone bench at ss_hot: the enable switches
    dropped 0.24 V (output stage, W=16) and 0.2 V (pre-driver, W=6); the output tail sat at
    V_DS 0.20 V against its V_DSsat of 0.30 V and the buffer drew 5.25 of its 7 mA. Cause: the LVT
    output pair's V_GS at ss_hot (0.88 V with body effect) under the pre-driver's outputs left no
    room for the switch drop. Fix: switches W=64 and W=24, pair W=64.

16. **The buffer's vbb kick capacitor over-cancelled.** Scratch start-up runs at tt and ss_hot, 0.8 V
    control: vbb sat 48 to 56 mV low 2 ns after enable. Cause: XK m=23 was too large for the
    tail-drain kick it cancels. Fix: m=17, which keeps vbb within 8 mV after 1 ns.

17. **The band's bottom does not hold over mismatch at ss_cold_rclow.** signoff sim mm_lo at
    ss_cold_rclow, 20 samples (seeds 1 to 20), after entries 11 to 13 and the larger bias copies:
    0.30 to 0.49 GHz, sigma/mean 8.6 %, one sample above 0.45 GHz (the first cut: 19.3 % at
    ff_cold in the review's 40 samples). Cause: at 0.2 V control the tail mirrors run in weak
    inversion (gm/I near 25 /V), so the tail master's threshold mismatch (W=16 L=0.3, 1.5 mV) and
    the near-threshold PMOS loads and replica (3.1 mV each) move f by 1 to 2.4 % per mV (the
    mismatch budget in the review table). Open: pending, with the budget naming the next repairs.

18. **The kick's release detector let go up to 9 ns late at ff_cold.** signoff sim mm_lo at
    ff_cold, 20 samples: sample 10 ran slow for 40 ns after enable and failed the settling check;
    scratch start-up runs gave a release 8.5 to 9.1 ns after the edge at ff_cold (1.5 to 3 ns
    elsewhere). Cause: the first detector inverter's threshold (a long, weak NMOS against a
    stronger PMOS) sat close to gc1's final level (vbnc, lowest at ff_cold) and the 1.98 V supply
    made its PMOS stronger still. Fix: a strong short NMOS against a weak long PMOS: release 0.6 to
    1.6 ns after the edge at five corners, always after stage 1's tail current has passed half its
    final value, with stage 1 still 0.30 V or more apart then.

19. **Wiring on the drawn ring was eight times its budget.** signoff run of the ring alone
    (ring_alone bench, tt): about 85 fF of extracted wiring a ring node against the 10 fF wire
    loads of the schematic, and 1.49 GHz fell to 1.13 GHz at the same bias. Cause: the node
    verticals span the stage column, the node tracks cross four device rows, and the six trunks are
    all as long as the closing wire (equal lengths for symmetry). Fix: the delay capacitors, the
    knob kept for this, from 7.5 x 7.5 um (115 fF) to 4.3 x 4.3 um (about 40 fF).

20. **The extracted ring made the benches eight times slower.** signoff sim tune at tt with the
    extracted ring: about 3 minutes a 130 ns control point (24 minutes a corner), too slow for CI.
    Cause: 493 devices in the extracted ring (every finger one device) against about 60 in the
    schematic, and a 5 ps largest time step. Fix: a 10 ps largest step in every transient bench
    (a 55 ns point at 0.8 V control: 1.43975 GHz at 5 ps, 1.43923 at 10 ps, 0.04 % apart; 1.43720
    at 20 ps), which halves the time.

21. **The planted no-kick fault stopped reaching the simulated ring once it was drawn.** CI run of
    6024b90 (fresh clone, empty HOME): the faults check failed: in the patched copy every startup
    run lost its operating point ("timestep too small"). Cause: the patch changed only the ring's
    schematic; the layout still held the kick, so LVS failed, the extracted netlist kept the
    layout's anonymous net names, and the startup bench's probe of stage 1's tail node met a
    floating node. Even with LVS passing, a schematic-only patch would not change the extracted
    ring that the benches simulate. Fix: the patch removes the kick's current sink from both views
    (the layout draws it as a shorted dummy, as in stages 2 and 3) and the fault's build redraws
    the ring (make layout); LVS matches and the extracted ring has no kick.

22. **The replica loop is open at the top of the band at ss_cold_rclow.** CI run of 6024b90:
    replica_loop at ss_cold_rclow, 1.4 V control: no unity-gain crossing (the loop gain stays below
    one); 64.9 to 75.8 deg at every other corner and control end. Cause: with the poly low the swing
    reference gives dV = 0.42 V while the tail current is highest (about 1.2 mA, 1.7 mA with the
    latch through one load); the standard-Vt PMOS loads, |Vt| near 1.1 V at -20 C, cannot carry
    that at 0.42 V even with vbp at 0 V, so the OTA rests at its lower rail and the loop has no
    gain. The ring then runs with a swing above dV at that point; the tune rows hold there
    (step_min 2.66 %). Open (pending): wider loads and replica, re-centred with the delay
    capacitors, or a swing reference that does not follow the poly (design review R2).

23. **Plain RC filters on the bias lines left the frequency drifting for microseconds after
    enable.** Scratch tune runs at tt (schematic ring) with R_f 160 to 320 kohm and C_f about 5 to
    10 pF on vbn, vbl and vbp, lines live while disabled: from the enable edge to 100 ns the average
    across the filter resistors stayed at -2.4 mV (vbn), -3.0 mV (vbl) and -11 mV (vbp), against the
    settling rule's 0.5 mV, and it decays with R_f C_f (microseconds). Cause: starting the ring moves
    the average gate charge of its tails, latches and loads (their drains leave the disabled levels)
    by 10 to 50 fC a line, and that charge lands on C_f. A bypass switch across R_f alone (closed for
    40 ns) left 1 to 3 mV: the master then recharges C_f with C_f/g_m (up to about 90 ns at the
    bottom of the band), and the switch's charge injection adds a step when it opens. Fix (cell
    lfilt): at the enable edge C_f is disconnected (it keeps the settled value) while the bypass
    carries the ring's charge to the master with the line's own small time constant; T_b (about
    20 ns) later C_f is reconnected and the bypass opens, with antiphase dummies on the switches and
    C_f about 18 pF, so the injection leaves about 0.2 mV (tt, both control ends).

24. **The first line filters failed the settling rule at the top of the band at three corners.**
    make sweep on 68e844f (extracted ring, 121 points a corner): the post step stopped at ss_cold
    (18 points unsettled, worst -0.87 mV on vbn at 1.4 V), ff_cold (16, worst -0.92 mV on vbp) and
    ss_cold_rclow (48, worst -2.7 mV on vbn at 1.4 V); tt and ss_hot held (worst 0.32 mV). Causes,
    from scratch runs of two control points at four corners: (a) the C_f switch (W=4) has about
    1 kohm at ss_cold, where the line sits at 0.88 V against a 1.62 V gate, so line and C_f took
    R_on C_f = 17 ns to agree after reconnection, and the weak bypass left the line 10 mV off its
    master at T_b; (b) the switches' dummies sat on C_f's side, where they cancel themselves over a
    disconnect-reconnect cycle, so every cycle left +q/2 + C_ov V of the switch on the line (a
    steady -0.2 mV at tt, -0.5 mV with a wider switch); (c) the bypass's injection into the load
    replica's loop node, which recovers slowly where that loop rests at its rail (ss_cold_rclow,
    top of the band, design failure note 22). Fix: bypass and C_f switches W=12 on vbn and vbl,
    half-size dummies on the side that keeps the charge (the line; vbp's loop node for its
    bypass), a smaller vbp bypass, a stronger NAND. Scratch runs (schematic ring, 0.9 and 1.4 V,
    window from 35 ns): worst 0.30 mV (vbp, ss_cold), vbn and vbl within 0.25 mV at tt, ss_cold,
    ff_cold and ss_cold_rclow.

25. **The phase-noise estimate misses the stretch row.** Model bench runs (extracted ring, the
    filters of failure note 23): -83.1 dBc/Hz at tt, -81.6 at ff_cold, -82.2 at ss_cold, -84.3 at
    ss_hot, -82.3 at ss_cold_rclow, against -85 at 1 MHz from 1 GHz. Cause: the delay cells alone
    give -82.8 to -85.8 dBc/Hz against the architecture's -88 budget; 49 to 65 % of that is flicker
    noise of the latch tails' bottom devices (dcell XMl, W=32 L=0.3), which moves the latch current
    and so f (-0.9 % per mV of vbl at tt), referred to the gate 13 nV/sqrt(Hz) at 1 MHz; then the
    tail bottom's, the pair's and the loads' thermal noise. The independent-node form of Hajimiri
    and Lee's sum gives -87.6 dBc/Hz at tt: a pair or latch device takes from one node what it
    gives the other, so the estimate keeps each generator's correlation between a stage's nodes.
    The bias chain adds -86.3 to -89.4 dBc/Hz, mostly the vbl and vbp filter resistors' own noise
    (without the filters: -69.4 at tt). Not fixed (stretch row, listed): the latch tail and its
    master need larger area and longer L, a change to the drawn ring.

26. **The model's first delay law missed the band's ends.** Model bench at tt, extracted ring,
    six tail currents: t_d = C dV / I_T + t_0 was off by -2.9 to +2.1 % (up to 7 % without the
    swing term). Cause: the edge is driven by the load's current (1 + beta) I_T, with beta moving
    from 0.41 to 0.52 over the band, and the node's capacitance depends on how far it swings.
    Fix: t_d = (C_0 dV + C_1 dV^2) / I_S + t_0 with I_S = I_T + I_L and the swing read from the
    ring's runs; within 0.13 to 0.63 % at the five corners.

27. **The model bench's ring runs failed the settling rule, and one supply step left the range.**
    Model bench runs with the first line filters: ff_cold 1.4 V (vbp 0.92 mV), ss_cold_rclow 1.4 V
    (vbn 0.80 mV over 60 to 90 ns), and a supply run at ss_hot stepped to 1.44 V, below the 1.62 V
    floor (vbn 1.67 mV). Causes: the filters' start-up residue (note 24); a supply step taken
    from the corner's vdd without regard to the range's edge. Fix: the model's block run of the
    ring takes its lines straight from bias (the filters pass DC; the whole-VCO run keeps them
    and the settling rule); supply steps stay within 1.62 to 1.98 V (at a corner on the edge, one
    of the two steps is the corner's vdd itself).

28. **The tune bench failed the settling rule at ss_hot with windows from 35 ns.** CI run of
    df201bf (stopped once the failure showed, the other tune corners holding within 0.36 mV):
    tune at ss_hot, 0.5 V control: +0.577 mV across vbp's filter resistor over 35 to 60 ns.
    Cause: while the bypass is closed and C_f is off, the loads' start-up gate charge lands on
    the load replica's loop node (2.5 pF), which it pulls 12 mV (50 mV at 0.2 V control) off;
    the loop recovers with an overshoot (+6 mV at 30 to 35 ns) that outlasts T_b, so the line,
    frozen at T_b, and its master disagree until about 45 ns. Fix: every frequency window starts
    at 60 ns (runs above 0.4 V control go to 85 ns): in that run the master is within 0.1 mV of its
    final value from 45 ns at every control point. The design settles its frequency in 60 ns
    from enable, not 35 (datasheet).

29. **The second line filters broke the start-up row.** CI run of df201bf (stopped): startup
    t_start 24.5 ns at tt, 29.7 at ss_hot, 26.6 at ss_cold, 25.1 at ss_cold_rclow against 20 ns;
    the limits bench's restarts at tt 21.2 ns. Cause: byp came from one minimum inverter on the
    slow R_d C_d node and, with the W=12 bypass switches of note 24 as its load, fell over about
    5 ns; while the bypass opened slowly and C_f was still off, the ring's gate current made vbl
    sag 16 mV and vbn 5 mV, then C_f's return jumped them back, and the ring lost swing for a
    cycle at T_b, so full swing counted only after T_b (about 20 ns). Fix: three inverters from
    the R_d C_d node to byp (the last W=4/2), so the bypass opens in about 0.1 ns and C_f follows
    one gate later.

30. **The mismatch budget left out the latch line's copy chain, and the band's bottom rests on
    its channel-length modulation.** Scratch runs (not kept in the design): signoff's own decks
    and netlists of the mm_lo bench from the CI run of 4b3a456 (extracted ring, the same 20 seeds,
    signoff's ngspice mode), with the ring's supply current and I_vi probed, 0.2 V control.
    Taking the spread apart at ff_cold (sigma/mean of f 8.8 %): I_vi 2.5 %, ring current against
    I_vi 5.4 %, f against ring current 11.4 % (anticorrelated with the ring current, -0.68); f
    goes about as the ring current to the 0.29 and the stage swing to the -1.35, and the ring
    current follows vbl (correlation 0.88): the latch current moves both. The budget's table
    names the latch master but not the copy chain that feeds it (bias XMq W=4 L=0.3 at I_T/20,
    the PMOS mirror XMpl/XMpl2 W=8 L=0.5 LVT in weak inversion at 5 to 60 uA), whose threshold
    mismatch moves the latch current by several per cent a device; vbl spreads over 26 mV in the
    20 samples. Tried in the scratch copies: (a) the chain at the tail master's density (XMq,
    XMqc W=16 nf=4 at I_T/5, the PMOS mirror W=32 L=2, the latch master W=16 nf=4): sigma/mean
    6.3 %, but the mean of f at ff_cold rose from 0.374 to 0.413 GHz (one sample of 20 at
    0.495), and so did (b) the PMOS mirror alone at L=2 (7.1 %, mean 0.413): the L=0.5 mirror's
    channel-length modulation (the diode at its own V_SG, the copy at vdd - vbl, about 1.3 V at
    ff_cold) raises the latch current, a large part of why beta is 0.52 to 0.57 at the bottom of
    the band (model bench fits) rather than the designed 0.4, and the bottom's frequency leans on
    it; (c) as (a) with the latch master at W=12 nf=3, beta re-centred:
    ff_cold 0.335 to 0.467 GHz, sigma/mean 7.0 %; ss_cold_rclow 0.337 to 0.500 GHz, 8.3 % (8.7 %
    before): one sample above 0.45 GHz at each still. With the chain mended, the stage swing
    carries most of what is left at ss_cold_rclow (sigma 6.7 %, correlated 0.72 with vbp: the
    replica against the six ring loads, all near threshold), then the ring current (4.5 %, the
    tail master in weak inversion). Not kept: no variant meets the row, and each moves the
    tuning curve, so it needs the whole CI and the fine sweep again. Next, together: the latch
    chain as in (c) with beta set by ratio, not by channel-length modulation; loads and replica
    at lower gm/I; a larger tail master at equal current density.

## The whole range (issue 12)

Entries 31 to 37 carry a letter for the part of the issue they belong to: A the lines' readiness
(design review R9), B the bottom of the band over mismatch and the replica loop (R10, R12), C the
output swing (R11). The branches' commits named here are in the project's history (merged into
main); what main kept of each is said at the end of this section.

### Output swing over the operating range (design review R11)

31C. **The first cut's buffer lost its swing at hot, slow corners with the poly low, and
    capacitive degeneration of its output stage did not bring it back.** Scratch runs through
    `signoff sim` on a configuration that includes the project's and adds corners of the
    operating range (extracted ring, iref 19 uA, control 1.4 V, scratch deck: the swing_iref
    deck's one point): at ss, 1.62 V, 85 C, poly and MIM low 168.3 mVpp at 2.41 GHz, with the
    third stage swinging 488 mV pp differential (0.24 V single-ended: at the top of the band the
    ring does not reach its dV). Cause: the chain gave only 0.35 of its input there: the
    pre-driver 0.76 (its pole on the output pair's W=64 gates) and the output stage 0.46 (its
    gain is the load's 60 ohm differential against 2/gm + R_deg, about 91 + 30 ohm hot and slow),
    so the chain sat far below the output pair's limit and the swing followed the poly (ring dV,
    pre-driver load, output load) and iref (dV, the pair's gm) at once. Tried: R_deg 60 ohm with
    2.2 pF across it (zero 1.2 GHz), on a scratch bench of the buffer alone from sine inputs at
    the same corner: 171.5 to 195.4 mVpp at 2.4 GHz (0.244 V single-ended inputs); even with
    R_deg shorted the output stage's gain is bounded near 0.65 by its 1/gm. Fix: a gain stage
    between pre-driver and output pair (entry 32C).

32C. **A gain stage with too much peaking took the bottom of the band below its top.** The
    gain stage (LVT W=16 pair, 2 x 1 mA, 350 ohm loads) first had R_s = 200 ohm with 0.8 pF
    across it (zero 1.0 GHz). Scratch runs as in 31C, ss, 1.62 V, 85 C, poly and MIM low,
    iref 19 uA: 253.8 mVpp at 1.4 V control but 232.2 mVpp at 0.2 V (0.37 GHz); at tt (tune,
    schematic buffer, extracted ring) 397.7 to 439.6 mVpp, third harmonic -27.1 dBc worst,
    power 31.56 mW. Cause: below the zero the stage's gain is R_5 / (1/gm + R_s/2), and with
    200 ohm that left the chain's low-frequency gain under the first cut's. Fix: R_s 120 ohm
    with 1.35 pF (the same 1.0 GHz zero): 260.7 mVpp at 0.2 V and 262.6 mVpp at 1.4 V control at
    that corner (same scratch runs).
### Lines ready at enable (design review R9)

31A. **The lines were stale at enable after power-up and after a control step made while
    disabled.** Wake bench (benches/wake.sp, commit f04ed6f) at tt on the circuits of b7d9e25:
    all six runs failed the settling rule from 60 ns after enable (up to 774 mV across a filter
    resistor, the vbp master still moving 373 mV over the window), four were counted stuck, and
    stage 1 was 0.1 mV apart at the edge of the runs enabled 100 ns after power-up. Scratch runs
    at tt with en low throughout (masters within 0.5 mV of their final values): vbpm 1.66 to
    2.76 us after the event, vblm 0.35 to 1.95 us, vbnm 0.23 to 0.63 us. Cause: while en is low
    C_f (18 pF) hangs on each master through the bypass, C_f is frozen at en's rising edge and
    returns to the line at T_b, and each master moves it with little current or gm: the replica
    OTA's 10 uA tail (0.5 V/us), with vbp's W=1 bypass switch (several kohm near vbp = 1 V) making
    C_f trail the loop node by about 0.3 us; the latch master at I_T/20 (2 to 15 uA at the bottom
    of the band); the tail master at I_T/5, C_f/gm about 50 ns at 0.2 V control; and power-up
    runs in order, vbn first, then vbl (copied from vbn), then vbp (whose replica copies both).
    Fix, partial: a dead-band slew boost on the replica OTA and the latch line's chain at I_T/5
    (same beta); vbp's bypass at W=4 was tried and taken out again (note 33A). Least en-low
    times from the wake bench: see the datasheet and the pending rows `raksrc:spec:wake_*`; they
    stay above the review's 100 to 300 ns. What is left: the tail master's C_f/gm, the replica
    loop's bandwidth with C_f on it (0.8 to 2.3 MHz, replica_loop bench, disabled) and the
    power-up order.

32A. **The OTA's slew boost first cost the loop its margin, then made it oscillate.** replica_loop
    bench at tt (scratch runs on this branch): with comparator copies at the OTA's own size
    (W=4 L=1 PMOS, W=2 L=1 NMOS) the running loop at 0.2 V control fell from 65.1 to 56.8 deg
    (the copies doubled the gate load on the OTA's mirror nodes); with short copies (L=0.35
    PMOS, L=0.25 NMOS, same W/L) the comparators were on at balance and the loop had -96 deg at
    162 MHz. Cause: the mirror poles sit near the loop's unity gain; short-channel copies do not
    keep the long mirrors' ratios, so the dead band (3 uA) was used up at balance. Fix:
    quarter-size copies at the OTA's own lengths (W=1 L=1 PMOS, W=0.5 L=1 NMOS) and a 1 uA dead
    band on their scale: replica_loop bench on 7058c74, 63.4 deg at tt, least 60.2 deg over the
    four corners where the loop closes (ff_cold; 62.2 in the CI run of 4b3a456), ss_cold_rclow
    still open at 1.4 V control as before.

33A. **vbp's wider bypass broke the settling rule at 0 V control.** Limits bench at tt on dd50e1a
    (vbp's bypass halves at W=4, dummies W=2): -0.517 mV across vbp's filter resistor over 60 to
    180 ns at 0 V control, against +0.060 mV in a scratch run of the same case with the W=1
    bypass of b7d9e25 (vbn and vbl equal in both). It had cut the time for C_f to follow the loop
    node while en is low by 15 to 25 % (scratch runs at tt). Cause: the bypass's channel charge on
    the line's side at T_b grows with its width, and vbp's bypass has no dummy on that side (its
    two halves cancel only in part). Fix: back to W=1 (dummies W=0.5); a wider bypass needs a
    line-side dummy first.
### The bottom of the band over mismatch and the replica loop (design review R10, R12)

31B. **The latch line tied to the tail master narrowed the spread but raised the bottom of the
    band.** signoff sim mm_lo, 20 samples, extracted ring of b7d9e25, with bias's latch copy chain
    (XMq, XMqc, the PMOS mirror XMpl/XMpl2, the latch master XMl/XMlc) removed and vbl taken from
    the tail master's gate (the ring's latch bottoms W=32 L=0.3 then mirror the master W=16 L=0.3
    directly: beta = 0.4 by drawn ratio): ff_cold 0.383 to 0.470 GHz, mean 0.4125, sigma/mean
    5.3 % (8.8 % in the CI run of 4b3a456); ss_cold_rclow 0.380 to 0.492 GHz, mean 0.4200, 6.8 %
    (8.7 %); row f_lo_mm still missed (one sample above 0.45 GHz at ff_cold, three at
    ss_cold_rclow, the highest seed 17 at both). Cause: the mean rose by about 10 % because beta
    fell from the 0.52 to 0.57 that the old mirror's channel-length modulation gave at the bottom
    of the band to the drawn 0.4 (note 30), and the spread that is left follows vbn (the fastest
    samples have vbn 5 to 7 mV above the slowest at ss_cold_rclow, and the least vbp): the tail
    master W=16 L=0.3 in weak inversion, and the loads near threshold. Next (kept as one step):
    the tail master and the ring's tail and latch bottoms at four times the area, the loads wider
    for the top (note 22), and the bottom re-centred with the load resistors.

32B. **Tail and latch bottoms at four times the area broke the settling rule.** Scratch signoff
    sim mm_lo at ss_cold_rclow, 20 samples, ring redrawn and extracted, on 31B's bias: ring tail
    bottoms W=160 L=0.6, latch bottoms W=64 L=0.6, tail master W=32 L=0.6 (the same W/L, four
    times the area), loads and replica PMOS W=40 L=0.2, load resistors 4.0 kohm, MIM 4.0 x 4.0 um.
    Every sample stopped on the settling rule: vbn -0.83 to -0.95 mV across its filter resistor
    over 60 to 150 ns (limit 0.5 mV; -0.04 to -0.11 mV in 31B's run), vbp +0.62 to +0.89 mV.
    Cause: the ring's start-up gate charge grows with the gate area on a line (four times on vbn
    and vbl, 2.2 times on vbp), and lfilt's bypass leaves it to the master within T_b: the residue
    grew about nine times for four times the area. The frequencies read from the same runs
    (not a pass) fell about 7 % against 31B (0.380 to 0.414 GHz in the first five samples against
    0.409 to 0.450). The replica loop bench at ss_cold_rclow with those loads: 62.4 deg, but vbp
    at 0.094 V at 1.4 V control with the replica node 21 mV below the reference: the OTA at its
    edge. Fix: bottoms at two times the area at most (next entry), loads and replica W=48 L=0.15
    (vbp 0.28 V at 1.4 V, the replica node within 7 mV, 57.2 deg; ss_hot 57.7 deg).

33B. **Loads W=48 L=0.15 and 4.0 kohm resistors left the bottom of the band too high; the top
    rose instead.** Scratch signoff sim runs (ring redrawn and extracted), stopped early once the
    mean showed: on 31B's bias, loads and replica PMOS W=48 L=0.15, load resistors 4.0 kohm
    (l=17.5), MIM 3.8 x 3.8 um (to pay for the loads' drain capacitance), mm_lo at ss_cold_rclow:
    (a) tail and latch bottoms and master as before (W=80/32/16, L=0.3): samples 1 to 4 at 0.400,
    0.428, 0.434, 0.420 GHz (31B: 0.409, 0.438, 0.450, 0.437); (b) bottoms and master at twice the
    area, same W/L (W=112/44.8/22.4, L=0.42): samples 1 to 7 at 0.387, 0.412, 0.429, 0.417,
    0.413, 0.375, 0.424 GHz (31B: 0.409 to 0.460; the sample with the highest vbn, 7, fell most,
    8 %), every sample within the settling rule; mm_hi at ss_hot with (b): samples 1 to 4 at
    1.745 to 1.791 GHz (1.550 GHz least of 20 in the CI run of 4b3a456). Cause: the wider loads
    and the smaller MIM moved the whole band up, and the 11 % more resistance lowered the bottom
    only about 4 %; the bottom is set by the loads' R C with the near-threshold PMOS beside it.
    Fix (next run): (b) with 4.6 kohm (l=20.1) and the MIM back at 4.6 x 4.6 um, spending the top's
    new margin on the bottom.

34B. **Closing the replica loop at ss_cold_rclow cost the output swing there.** signoff sim tune
    at ss_cold_rclow on 023d380 (extracted ring): swing into the load 271.9 mVpp at 0.2 V control,
    193.0 at 0.5 V and 158.5 at 1.4 V (row swing, 200 mVpp, missed); f 0.3830 to 2.8300 GHz,
    steps 4.8 to 74.7 %, 25.9 mW. make sweep on 9c2a089 gave 206.6 mVpp least there (0.5 V) and
    227.1 at 1.4 V, with f 2.647 GHz. Cause: the old loop rested at its rail at the top of the
    band at that corner, so the ring swung more than dV and ran slower; with loads that carry
    (1+beta) I_T at dV, the swing is the replica's dV = 20 uA x R_dv, 0.40 V with the poly low
    (design review R11: the swing follows the poly), and the buffer's output falls with
    frequency. Open: a swing that holds over the poly corner (R11), or dV raised with the load
    resistors and the delay capacitors rescaled together (the band's ratio stays).

35B. **Wider loads left vbp unsettled at the bottom of the band at ss_hot.** signoff sim tune at
    ss_hot on 023d380: the 0.2 V point stopped on the settling rule, vbp +0.810 mV across its
    filter resistor over 60 to 150 ns (+0.796 over 100 to 150 ns: a frozen offset, not a slow
    tail), 0.229 mV at 0.3 V, 0.087 at 0.4 V; mm_lo at ss_cold_rclow held it with +0.38 to
    +0.42 mV. Cause: the loads' gate area doubled (W=48 L=0.15 against W=24), so their start-up
    charge on vbp doubled, and at the bottom of the band at ss_hot the load PMOS carries only
    1.4 I_T - dV/R, about 16 uA with 4.6 kohm, so the replica loop has little gain to bring its
    node back before lfilt reconnects C_f (T_b). Tried next: entry 36B.

36B. **More load resistance gave the replica loop gain at the bottom but took its margin.**
    Scratch signoff sim runs on 023d380 with only the load resistors (ring and replica) and the
    loads changed, ring redrawn and extracted: (a) 5.5 kohm (l=24), loads W=48: tune at ss_hot,
    vbp +0.519 mV over 60 to 150 ns at 0.2 V control (limit 0.5; +0.810 with 4.6 kohm), 0.201 at
    0.3 V; (b) 6.5 kohm (l=28.4), loads and replica W=40 L=0.15: replica loop 43.4 deg at ss_hot
    (row replica_pm, 45, missed; 57.6 with 4.6 kohm and W=48) and 46.6 deg at ss_cold_rclow
    (vbp 0.205 V at 1.4 V). Cause: the PMOS's share at the bottom of the band, 1.4 I_T - dV/R,
    sets both the loop's gain there (its recovery from the loads' start-up charge before T_b)
    and its unity-gain frequency against the replica node's pole, which the OTA's low tail
    current (bias XMn3) was sized to stay below (failure note 12); the loads' gate area sets the
    charge. The two ask for opposite shares with the loop's dominant pole (XMcp) and OTA as
    they are.

37B. **A larger replica-loop capacitor bought phase margin but not the settling, and narrower
    loads raised the bottom again.** Scratch signoff sim runs on 023d380 with loads and replica
    W=40 L=0.15, load resistors 5.5 kohm (l=24), ring redrawn and extracted: (a) with XMcp as it
    is (2.5 pF): tune at ss_hot, vbp +0.432 mV at 0.2 V (met), but replica loop 43.5 deg at
    ss_cold and 46.0 at tt (row replica_pm missed at ss_cold); (b) with XMcp W=48 L=10 nf=3
    (about 4 pF): replica loop 57.3 (ss_cold) to 64.9 deg (ss_hot) at the five corners, but tune
    at ss_hot vbp +0.562 mV at 0.2 V (settling rule missed), and mm_lo at ss_cold_rclow 0.366 to
    0.456 GHz over 20 samples (seed 17 above 0.45; 023d380 gave 0.353 to 0.423). Cause: the
    narrower loads took out drain capacitance (the band rose about 5 %), and the larger loop
    capacitor slows the recovery as much as it shrinks the dip. Not kept. Open: the loop node's
    recovery at the bottom of the band wants a replica OTA with more gain or current there
    (bias XMn3, another brief's part) or lfilt holding C_f off until the loop node has settled.

### What main kept (merge of the three branches)

- C (output swing): kept whole: cmlbuf with its gain stage, the swing_iref bench and row.
- A (lines' readiness): the wake bench, its rows and cases kept; its circuit changes (the replica
  OTA's slew boost and the latch chain at I_T/5, commit dd50e1a) not kept: the wake rows are
  missed with or without them, and they had not run with the other branches' changes. The rows
  stay pending.
- B (mismatch and replica loop): not kept. Its last commit (023d380) meets f_lo_mm, f_hi_mm and
  replica_pm in its own runs but leaves the tune bench at ss_hot without a figure (vbp unsettled
  at 0.2 V control, entry 35B) and the swing at ss_cold_rclow below 200 mVpp with the former
  buffer (entry 34B), and none of its variants (36B, 37B) met both the settling rule and the loop
  margin. Main keeps the ring, dcell and bias of before the branch; f_lo_mm and replica_pm stay
  pending with these entries as their attempts. Its next step, together with C's buffer (which
  answers 34B): lfilt holding C_f off until the replica loop's node has settled, or more replica
  OTA current with its pole re-placed (entries 35B to 37B).

### The operating-range grid (make corners, issue 12 part 7)

38. **Start-up took 21 ns at ff, 1.98 V, 85 C, poly and MIM low.** make corners on the cells of
    62af179 (extracted ring, joined fingers): startup at that point gives 21.05 ns for the 5 ns
    enable edge at 1.4 V control and 18.55 ns for the fast edge (row: 20 ns); every forced-state
    run and every 0.2 V run is under 4 ns. The lock's ff_cold (-20 C) gives 7.61 ns in the CI
    run. Cause (not isolated; from the run's figures): the slow runs at the top of the band are
    the ones that wait for the line filters' start-up sequence (C_f back on the lines at T_b,
    15 to 27 ns by corner), as ff_cold's 17.6 ns did before the buffer's gain stage (design
    review, lesser points: t_start set by the bypass opening); hot and poly low move T_b and the
    lines' step at T_b. Fix not made in this stop: the ring's swing must not depend on the
    sequence's end (the lines' readiness at enable, design review R9, is the same cause's
    other face). Pending row `corners`.
39. **The tune bench has no figure at ss, 1.98 V, 85 C, poly and MIM low, nor at sf, 1.62 V, 85 C,
    high.** make corners, same run: at the first, at 1.4 V control, vbp sits -0.706 mV across its
    filter resistor over 60 to 85 ns (rule 0.5 mV); at the second, at 0.2 V control, +0.880 mV over
    60 to 150 ns; so the post step stops and f_lo, the steps, the swing and power are not measured
    there. Cause: the load replica's line is the slowest to settle (as at ss_hot, 0.2 V: 0.44 mV
    in the CI run, and in the swing_iref row at 21 uA); with the supply high and the poly low the
    loads' start-up charge on vbp is larger. Fix not made in this stop: the same as the pending
    rows f_lo_mm and swing_iref (lfilt holding C_f off until the replica loop's node has
    settled). Pending row `corners`.

### The bias lines' start-up sequence (issue 12, second stop)

40. **vbp stayed 0.4 to 0.9 mV across its filter resistor at the band's ends, and start-up took
    21 ns at ff, 1.98 V, 85 C, poly low (notes 38, 39, 35B).** Scratch ngspice runs of the whole
    block on the cells of fe8fe24 (extracted ring, joined fingers; the tune bench's deck at one
    control point, at ss_hot, ss_cold_rclow, ff_cold, tt and three points of make corners' grid)
    reproduced the tune figures (ss_hot, 0.2 V: +0.441 mV; sf, 1.62 V, 85 C, high, 0.2 V: +0.880;
    ss, 1.98 V, 85 C, low, 1.4 V: -0.706). Cause, from the saved lines: the load replica's node
    vbpm follows the tail and latch masters, and each master is kicked twice, by the ring's
    bottoms' gate charge at enable (5 to 30 mV) and by its bypass opening at T_b (10 to 100 mV,
    the switch's charge on the master's light node); at the bottom of the band the replica's
    near-threshold load PMOS turns 1 mV on a master into up to 25 mV on vbpm (50 to 80 mV dips
    and overshoots), and at the top at 1.98 V and 85 C the load PMOS is in triode and the loop
    (10 uA OTA) came back with about 40 ns. vbp's C_f was reconnected at T_b while vbpm and the
    line were still 20 to 35 mV off, and the line's gates carried that into C_f. At the top of
    the band the bypass opening before C_f's reconnection dipped vbn and vbl 10 to 25 mV for a
    cycle: a half cycle below 90 % of the swing after T_b set t_start (note 38).
    Tried, in scratch runs: (a) the replica's tail and latch copies on C_f's plates instead of
    the masters: vbpm still at enable, but C_f's own 0.1 to 0.2 mV errors on vbn and vbl came back
    as 0.3 to 0.6 mV on vbp (the same gain at the bottom); (b) the OTA and its capacitor at four
    times the current and size (the loop's dynamics unchanged): worse; (c) a slow bypass edge
    (10 uA OTA doubled too): every line within 0.16 mV, but ff_cold's start-up at 1.4 V took
    20.8 ns (C_f came back while the bypass was half on); (d) bypass and C_f reordered and vbp
    given its own later step: kept, with (e) the OTA at 20 uA.
    Fix (lfilt, bias): at T_b C_f of vbn and vbl is connected first, the bypass opens T_o (about
    6 ns) later onto the line with C_f on it, with dummies on both sides sized to the charge's
    split (0.54 to the line, W=13; 0.46 to the master, W=11; W=12 and W=16 on the line side
    bracketed it at +0.1 to +0.2 and -0.2 to -0.3 mV), bypasses of vbn and vbl at W=24 (W=12 left
    0.2 mV at ss_cold_rclow, 1.4 V, and 0.4 mV with note 41's larger bottoms); vbp's C_f comes back at T_p (30 to 50 ns after en rises, ss_hot
    and poly high the latest) and its bypass opens about 2 ns after; the replica OTA's tail at
    20 uA with its mirrors doubled. R_p first at 100 kohm put T_p at 61 ns and vbp's bypass
    opening at 64 ns at ss_hot, inside the measuring windows (across a closed bypass the rule
    reads nothing), so it is 62 kohm: T_p 30.6 (ff_cold) to 49.6 ns (ss_hot). Scratch runs of that
    design at the nine points: every line within 0.28 mV over 60 ns to the end (vbp within 0.28
    at sf, 1.62 V, 85 C, high, was 0.88; 0.056 at ss_hot, 0.2 V, was 0.44); start-up at 1.4 V 4.2 to
    11.3 ns over ff_cold, ss_hot, ss_cold_rclow and ff 1.98 V 85 C low (6.7 and 9.9 ns there,
    was 18.6 and 21.1); replica loop 50.6 deg least (ff_cold, replica_loop bench with the OTA at
    20 uA). Their signoff runs are in the datasheet.

41. **The tail and latch bottoms at twice the area with wider loads (023d380's sizing) slow the
    start-up.** Scratch runs of 023d380's ring and bias (bottoms and tail master W=112/44.8/22.4
    L=0.42, latch line on the tail master, loads and replica W=48, 4.6 kohm; ring redrawn and
    extracted) with note 40's lfilt: vbp within 0.08 mV and vbn within 0.23 at the nine points,
    replica loop met at the five corners (50.9 to 57.6 deg, signoff sim replica_loop), the bottom
    of the band at 0.375 (ff_cold) and 0.382 GHz (ss_cold_rclow); but start-up at 1.4 V took
    21.9 ns at tt (signoff sim startup), 15 to 27 ns at ss_hot, ss_cold_rclow and ff 1.98 V 85 C
    low in scratch runs, and stage 1 was 0.195 V apart at ff_cold's enable edge (0.2 V needed; the
    W=48 loads carry the start kick with less drop). With the loads back at W=24 and the larger
    bottoms, ff_cold still took 15.5 ns. Cause: the bottoms' 1.7 pF of gates hang on the one
    master during T_b; its step at enable is larger and slower, the replica follows it and vbp
    sags up to 10 mV at the top of the band, so the ring reaches full swing only when the
    sequence ends. Not kept; the rows f_lo_mm and replica_pm stay pending with this as an attempt.
    Next: the bottoms' area without their gate charge on the master during the sequence (a
    buffered master for the lines, or a larger share of the master's current), and the kick
    sized for wider loads.

42. **Start-up took 23.5 ns at ss_cold_rclow with the fast enable edge.** CI run of 0a8132f (note
    40's design; fresh clone, empty HOME): startup at ss_cold_rclow, 1.4 V control, 50 ps enable
    edge: 23.46 ns (row 20 ns; 10.94 before note 40), so the spec check failed on a binding row.
    Note 40's scratch start-up runs there had used only the 5 ns edge (11.3 ns). Cause, from the
    run's saved lines: at T_b + T_o the bypass of vbn and vbl (W=24 since note 40, twice the
    charge) turns off in about 0.1 ns, while the gate of its dummies (bypn, from a W=2/1 inverter
    loaded by 48 um of gate) rises a fraction of a ns later; in that gap the switches' charge
    sits on the lines (vbl 21 mV and vbn 7 mV low for under a nanosecond, before C_f takes it
    through its switch), and one half cycle of the ring at 2.6 GHz fell to 329 mVpp against 90 %
    of 368. Tried: a slow bypass edge (its driver's NMOS W=0.42 L=2): 7.6 ns there, but the
    charge's split moved toward the line (vbl +0.37 mV at ff_cold, 0.2 V; vbp +0.89 at sf,
    1.62 V, 85 C, high), and with the dummies resized for it (15 and 9) vbp was still +0.50 there.
    Fix: the complement's inverter at W=8/4, so the dummies turn on with the switches: scratch
    runs give start-up 7.58 ns at ss_cold_rclow, 1.4 V, fast edge, the other start-up runs
    unchanged (4.2 to 11.3 ns), and every line within 0.26 mV at the ten points.

### Lines ready at enable, second attempt (design review R9, issue 12, third stop)

43. **The masters' side of the lines was slowed by the whole bias chain, not only by C_f on the
    masters.** En-low scratch runs of the wake bench's four events at tt (cells of 5a92025 with
    buffered tail and latch masters only): vbnm still within 0.25 mV only 416 ns after power-up
    at 0.2 V control and 233 to 300 ns after a step, though the buffered loops had 28 MHz and more
    of unity gain with C_f. Cause, from the saved nodes: after power-up the PMOS master's gate
    line (about 7 pF of L=4 copies on a 20 uA diode, C/gm about 58 ns) comes up first, the op-amp's
    bias and I_off wait for it (vbnci -730 mV until 120 ns), then vi's output mirror gate vd
    (about 7 pF) slews on the pass device's 25 uA, then vi's cascode gate vcg (2 pF) on I_vi/8
    (2 uA at the bottom of the band); after a control step vi's divider (3 x 93 kohm with the
    op-amp's input on vp) gave vp a 34 ns time constant. Fix, partial: the PMOS master buffered
    like the line masters, the divider at a quarter of its resistance (same area), vcg from a
    native follower: after a step at tt vbnm within 0.25 mV 83 to 197 ns after the step (wake
    bench, signoff sim at tt on the attempt's cells), after power-up 195 to 300 ns. Left: vd (note 44) and the order of
    the chain after power-up. The vcg follower was taken out again before the merge (note 48).

44. **A buffered diode on vi's output mirror gate (vd) was unstable at the top of the band.**
    Scratch AC loop runs at tt (native follower W=20 L=0.5 at 60 uA from the cascode drain to the
    7 pF gate line, R_z C_z on the drain node): R_z 6 kohm, C_z 1.9 pF: 64.9 deg at 0.2 V control,
    -12.7 deg at 1.4 V; R_z 1.6 to 3 kohm: 42 to 86 deg at 0.2 V, 15 to 21 deg at 1.4 V; with the
    sink partly proportional to I_vi (I_vi + 40 uA), R_z 1 kohm, C_z about 3.4 pF: 62 deg and 38 deg,
    and in the en-low runs vbnm overshot by 51 mV after the step down (vbpm by 500 mV). Cause: the
    mirror's gm moves ten times over the band (0.19 to about 2 mS) while the follower's pole on the
    line stays where it is, and the cascode-gate path (XMRC, XNRS, XMRB) adds a low pole at the
    bottom; one compensation does not serve both ends. Not kept: vd stays a plain diode (about 25
    ns at tt and 0.2 V, longer at ss_hot), and it now sets the step-down time.

45. **A start-up pull-down on vd gained 18 ns after power-up and cost 40 ns after each step.**
    Scratch en-low runs at tt: a detector copy of XMRC into about 1 Mohm and a PMOS pulling vd down
    while that copy carries nothing: vbpm within 0.25 mV 399 ns after power-up at 0.2 V (417
    without), but 203 ns after the step up (162) and 372 after the step down (327). Cause: the
    copy's W=30 L=4 gate adds to the vd line and its detector node (about 35 ns) moves at each step.
    Not kept.

46. **The replica OTA at four times its current, with its capacitor at four times, left the
    running loop at 42 to 43 deg.** replica_loop at tt (signoff sim): running, 0.2 V: 42.4 deg at
    33.4 MHz with the slew boost's copies at a quarter, 43.1 with them at an eighth (53.4 deg
    before). Cause: the loop node's other capacitance (the bypass, the OTA's drains, the lines'
    switches) does not scale with the capacitor, so the unity gain rose toward the replica node's
    pole. Fix: the OTA at six times and its capacitor at nine (22 pF): 48.9 deg at tt, 48.0 at
    ff_cold, 48.1 at ss_cold, 57.6 at ss_hot (ss_cold_rclow no crossing, as before).

47. **vbn's and vbl's C_f lagged their masters at the top of the band at ss_cold.** Wake bench
    at ss_cold (signoff sim on a scratch clone): with en low the ring side of vbn sat 9.9 mV below its master
    100 ns after the step up and 0.9 mV at the enable edge (time constant about 45 ns, about 2.5
    kohm in series with C_f), and 2.2 mV stayed across R_f after enable. Cause: the bypass (LVT
    NMOS) has V_GS 0.77 V with its source at 0.85 V at 1.62 V supply; in series with the C_f switch
    it is kohms, not the 150 ohm its comment gives. Fix: a transmission gate from each master
    straight to its C_f while en is low, opening at the enable edge with the C_f switches (half-size
    dummies on C_f's side): +0.057 mV after the step up at ss_cold (signoff sim of the wake bench); tune's
    line offsets 0.11 to 0.22 mV at the five corners.

48. **The native follower on vi's cascode gate bent I_vi at the bottom of the band.** The second
    attempt's cells failed the model bench at ss_hot (signoff sim): "V-I sweep departs from a
    line in the band by more than 1 %". Scratch DC sweeps of vi with bias (the model bench's
    vi.sp at ss_hot): largest departure from the fitted line over 0.2 to 1.4 V 0.67 % at 1.62 V
    and 1.01 % at 1.80 V with the follower, 0.13 and 0.21 % with the plain diode and the
    quarter-resistance divider, 0.20 and 0.12 % with main's vi and bias before the attempt.
    Cause: the follower's V_GS (native device, about -0.1 to +0.1 V over the corners) moves the
    cascode gate vcg away from the dense diode's level, and with it the V_SD of the output
    mirror XMD/XMO, which is only 0.17 V at the bottom of the band: the mirror leaves saturation
    there and its ratio bends. Fix: the follower taken out (vcg is the plain diode again, as in
    the design before the attempt); the divider change kept. Cost: the wake bench at tt gives a
    least en-low time of 602 ns after power-up against 389 ns with the follower (348 against
    328 ns after a step); ss_hot 814 against 536 ns (530 against 531).

49. **The second R9 attempt met none of the wake rows.** CI run of 7ad8798, wake bench at the
    five corners: wake_settle_fault 4 / 4 / 6 / 5 / 3 of six runs, wake_stuck 2 / 2 / 3 / 1 / 2,
    wake_apart 33.7 / 1.3 / 0.16 / 33.7 / 5.7 mV (tt / ss_hot / ss_cold / ff_cold /
    ss_cold_rclow); the en-low reference runs put every master within 0.25 mV 453 to 815 ns after
    power-up and 199 to 530 ns after a full-range step (1.74 to more than 4 us and 1.16 to 2.42 us
    before). Runs within the settling rule: the step up and the power-up at 1.4 V control enabled
    300 ns after the ramp at tt, ss_hot and ss_cold_rclow (lines within 0.38 mV), the step down
    at ff_cold and ss_cold_rclow; none at ss_cold. What fails, and why: (a) the
    power-ups enabled 100 ns after the ramp, at every corner: the bias chain is not up then (the
    masters reach their values 200 to 500 ns after the ramp, note 43), so the lines are tens to
    hundreds of mV off and stage 1 is not held apart (the kick sinks nothing while vbn is low);
    (b) vbp at the top of the band at ss_cold and ff_cold, 0.6 to 2.0 mV across its R_f in the
    step-up and 300 ns power-up runs: the replica loop with C_f on it still moves 1 to 2 mV at the
    edge (it comes within 0.25 mV 239 to 251 ns after the step there, against the 200 ns the row
    gives); (c) vbp after the step down at tt, ss_hot and ss_cold (1.7, 29.2 and 1.2 mV): vi's mirror gate
    vd, a plain diode on I_vi, sets that step's time (note 44), and the replica turns each mV on
    vbn into up to 25 mV on vbpm at the bottom of the band. Kept, since every other row stays met
    and the least en-low time is a third to a fifth of what it was; costs in the pending row
    `budgets` (standby +0.5 mA, control input 70 kohm) and in replica_pm (48.0 deg least).

### Standby current (design review R13, issue 12, third stop)

50. **A quarter-size replica and a half-size start kick left standby at 2.5 mA and stage 1 too
    close at the edge.** Scratch ngspice runs (signoff's model header and ngspice mode, cells of
    7ad8798 with the ring as its schematic, so frequencies are the schematic's): the load replica
    at a quarter (PMOS W=6, resistor 14.4 kohm, tail and latch copies W=20 and W=8) and the kick's
    sink and switch at half (W=40). Standby with en low at tt: 4.23 to 2.47 mA at 1.4 V control,
    1.29 to 1.08 mA at 0.2 V; at ff_cold 5.03 to 2.85 and 1.42 to 1.15 mA. Stage 1 at the enable
    edge: 142 to 169 mV apart (347 to 369 mV with the full kick), below the 200 mV of design reviews
    DR9 and R4; f moved +1.2 % at 1.4 V (tt) and -0.6 % at 0.2 V. A supply split of the same block
    at tt, 1.4 V control, en low (CI run's cells): V-I converter 0.54 mA, bias 2.43 mA (of it the
    replica about (1 + beta) I_T, 1.5 mA), ring 1.24 mA (the kick), line filters and buffer
    nothing. Cause: every current of the bias chain scales with I_T, and R9 needs the chain live
    while en is low, so even with no kick and no replica the V-I converter and bias's masters,
    followers and OTA draw about 1.5 mA at 1.4 V control; the kick must sink about I_T to hold
    stage 1 0.2 V apart against the loads at vbp. Not kept. Next: standby as a mode of its own
    that parks the lines on their C_f with the chain at a fraction of its current (which then
    needs the wake-up time of issue 13's power-down, not the 20 ns restart), or a kick that pulls
    stage 1 apart against loads parked off while disabled.

### Lines ready at enable, third attempt (design review R9, issue 12, third stop; scratch, not merged)

51. **A buffered diode on vi's output mirror gate (vd) with its follower's sink scaled with I_vi
    was no faster than the plain diode wherever it was stable.** Scratch AC loop runs of vi with
    bias at tt (native follower from the pass device's drain vdx to the 7 pF line vd, sink a fixed
    60 uA plus k I_vi copied from the replica diode XNRD, R_z C_z on vdx): follower W=40, k=2,
    R_z about 1 kohm, C_z about 2 pF: 58.6 deg at 0.2 V control, 3.4 at 0.8 V, -66.3 at 1.4 V
    (ff_cold -88.4, ss_hot -23.1 at 1.4 V); with R_z of 0.5 kohm or more and followers of W=80 to
    120 at k=2 to 4 the loop gain stays above 1 beyond the zero at 0.8 and 1.4 V (no single
    unity-gain crossing); the configurations with 43 to 49 deg at 1.4 V (C_z about 3.4 pF) cross
    at 7.6 to 8.6 MHz at 0.2 V, about the plain diode's own settling there (time constant 21 to
    28 ns in the en-low runs), and in en-low scratch runs of the wake events they were slower
    (power-up at 0.2 V 441 and 885 ns, step down 254 and 718 ns, against 384 and 331 with the
    plain diode). Cause: the loop's gain is XMD's gm, which moves about ten times over the band;
    to beat the diode at the bottom C_z must be well below the line's capacitance, which puts the
    top's unity gain above the follower's pole on that line even with 1 to 2 mA in the follower,
    and R_z stops helping once gm R_z exceeds 1 at the top. Not kept: vd stays a plain diode and,
    with vcg buffered (kept), it sets the time after power-up and after a step down at the bottom
    of the band (note 44 had the fixed-sink version).

52. **A start-up pull-down on vd, gated by a current comparator on vi's replica diode, gained 7
    to 13 ns after power-up.** En-low scratch runs at tt (a copy of XNRD against a 0.3 uA copy of
    the op-amp's bias; the pull-down on vd on while I_vi/8 is below it, which never happens after
    a control step): vbpm within 0.25 mV 358 ns (pull-down W=1 L=1) and 364 ns (W=0.42 L=2) after
    power-up at 0.2 V control against 371, steps unchanged. Cause: the pull-down stops only once
    XMRC conducts, while the cascode gate vcg is still high and XMD cannot yet pull vd back, so vd
    undershoots by 161 and 45 mV and recovers with the diode's own time constant. Not kept.

53. **A stronger sink on the PMOS master's follower did not bring the bias chain up sooner.**
    En-low scratch run at tt with XMgs at 240 uA (120 before): 374 ns after power-up at 0.2 V
    against 371. Cause: the reference line (every iref copy's gate, about 3.5 pF on the 20 uA
    diode) was still 300 mV low at the end of the supply ramp (time constant about 25 ns), and
    XMgs's own gate added to it. Fix: the reference diode buffered (native follower from the pin
    to the line, diode-connected sink): after power-up the op-amp's bias is up about 50 ns sooner,
    and the wake bench's least en-low time after power-up is 299 ns at tt against 371.

54. **The third R9 attempt met none of the wake rows either, and was not merged in this stop.**
    Kept on the branch r9-attempt3 (its cells as of commit aa97d46; three changes on the cells of
    921830c; its notes there are numbered 49 to 51, here 51 to 53): vi's cascode gate vcg as a
    buffered diode (a native follower inside a loop around XMRB, so its V_GS moves only XMRB's
    drain, not vcg: note 48's bend does not come back, vi's largest departure from a line 0.05
    to 0.32 % at the five corners, scratch DC sweeps); a 5 uA bleed into the replica OTA's pull-up
    boost diode (a 0.3 mV tail on vbpm after a step down); the iref reference diode buffered (note
    53). Wake bench (signoff sim; settle_fault / stuck / apart mV / least en-low time after
    power-up / after a step, ns): tt 4 / 1 / 222.8 / 299 / 260, ss_hot 4 / 3 / 47.6 / 473 / 397,
    ss_cold 5 / 2 / 27.5 / 467 / 260, ff_cold 3 / 1 / 319.8 / 295 / 246 (main: tt 4 / 2 / 33.7 /
    602 / 349, ss_hot 4 / 2 / 1.3 / 815 / 530, ss_cold 6 / 3 / 0.16 / 705 / 346, ff_cold 5 / 1 /
    33.7 / 470 / 251); stage 1 held 200 mV apart at tt and ff_cold, less at ss_hot (47.6 mV, 170.9
    with the vcg change alone). Other checks run: vi_loop unchanged at the five corners; the
    model bench at ss_hot passes its V-I fit; tune at tt meets every row (f_lo 0.2497, f_hi
    2.1897 GHz, power 32.65 mW); replica_pm 47.4 to 56.3 deg at four corners (no crossing at
    ss_cold_rclow, as before). Not run on it: startup, limits, swing_iref, the mismatch benches,
    the grid and the sweep, and ss_cold_rclow's wake; so it was not merged into the design that
    this stop's CI run, grid and sweep measure. Cause of what is left (its en-low scratch runs at
    tt): after power-up the chain is up in 80 to 90 ns, then vd slews down from about +0.54 V at
    I_vi/C (about 3 mV/ns at 0.2 V control) and settles with the plain diode's 21 to 28 ns; after
    a step down vd's time constant at the bottom of the band sets the time; and vbpm trails vbnm
    by 70 to 90 ns, since at the bottom of the band 1 mV on a master is about 25 mV on vbpm. Next:
    these three changes through the whole check, less capacitance on vd without losing its
    matching area, and a replica less steep at the bottom of the band.

### The operating-range grid on the second R9 attempt (issue 12, third stop)

55. **One start-up run at one grid point lost stage 1's hold at half tail current.** make corners
    on 921830c (cells of the CI run of 7ad8798), point sf, 1.62 V, -20 C, poly and MIM low, 1.4 V
    control, the 50 ps enable edge: stage 1 0.016 V apart when stage 1's tail current reached
    half its final value, 2.02 ns after the edge (the startup bench counts the run stuck, as
    design review R4 asks; the ring then started, and the other 19 runs there and all 39 other
    points met every binding row). The same point met in the grid of 8e2abc3 (t_start 9.40 ns,
    none stuck). Seen in the run's saved nodes: stage 1 held 342 to 385 mV apart up to 1.5 ns after
    the edge, then 36 mV at 2.0 ns, while the tail current rose slowly (56 uA at 0.2 ns, 226 uA at
    1.0 ns, 614 uA at 2.0 ns of about 1.2 mA) and vbn dipped 19 mV at 2.0 ns (0.815 against
    0.832 V): the kick let go before the tail current was at half. Cause not established in this
    stop: the second attempt changed the tail master into a buffered diode and added precharge
    gates on vbn's C_f, both of which move vbn's response to the ring's gate charge at the edge;
    no run at this point compared the two designs' vbn and kick release. Not fixed; pending row
    `corners`. Next: that comparison at this point, then the kick's release detector (it follows
    gc1, not the tail current) or vbn's drive at the edge.

### Loads and replica with headroom cold (design review R16, issue 18 part 3)

56L. **Wider standard-Vt replicas alone cost the replica loop its margin at the bottom of the
    band at ff_cold.** signoff sim replica_loop at the five lock corners on scratch copies of
    e919712 with only bias's replica PMOS XMrp widened (the ring's loads, behind R_f while
    running, unchanged): at ff_cold, 0.2 V control, running, 48.0 deg at 27.6 MHz with W=24,
    45.8 deg at 31.5 MHz with W=36 (nf=12; nf=8 is kept), 45.1 with W=40 and 44.6 with W=48 (row replica_pm, 45 deg,
    missed); tt 47.0 / 46.5 / 45.9 deg. Each one closed the loop at ss_cold_rclow, 1.4 V control
    (vbpm 0.180 / 0.218 / 0.272 V, W=24 rests at 19 mV). Cause: at the bottom of the band the
    replica carries the same current in a wider device, deeper in weak inversion, so its gm and
    the loop's unity gain rise towards the OTA's mirror poles and the replica node's pole. Fix
    (kept, commit 1eabdc1): the loop's dominant capacitor XMcp at 330/270 of its width (about
    27 pF), which with W=36 gives 48.3 deg at ff_cold (27.6 MHz) and 49.6 at tt; 300/270 gave
    47.1 deg at ff_cold. W=36 was chosen over W=40 and W=48 for the smaller gate charge on vbp and
    the smaller loss of the kick's drop at the edge (note 41), its vbpm margin cold being enough
    (185 mV at ss_cold_rclow, 1.4 V).

57L. **The W=36 loads reach full swing later after enable at the top of the band.** signoff sim
    startup on 2de18aa (W=36 loads and replica, MIM 4.9 um): t_start 10.04 ns at tt (8.31 in the
    CI run of 7ad8798; 8.31 again on e919712, run beside it), 8.89 ns at ff_cold (7.89), 13.13 ns
    at ss_cold_rclow (11.55); every one the 1.4 V run with the 5 ns enable edge, within the 20 ns
    row, no run stuck at the lock corners. Cause, from the two tt runs' saved nodes (1.4 V, slow
    edge): stage 1's tail current rises slowly after enable on both (74 % of final 1.8 ns after the
    edge, 90 % at 5 ns: design review R15's crawl), vbp stays within 5 mV; with W=24 the output
    swing reached 90 % of its final value when the tail current did, with W=36 only at 93 % of the
    tail current. The wider load carries the same current at dV with less overdrive, closer to a
    current source, so at part of the tail current it drops less than that part of dV (the effect
    that held stage 1 only 0.195 V apart with W=48 at ff_cold, note 41; with W=36 stage 1 is
    0.303 V apart at ff_cold's edge and 0.320 V at tt's, 0.346 V with W=24). Kept: the row holds,
    and the tail current's own rise (R15) is the larger term. Not fixed here.

58L. **A larger replica-loop capacitor does not bring the loop to 45 deg at fs, 1.98 V, poly
    high.** signoff sim replica_loop at the 40 points of the grid (signoff/corners.toml) on
    2de18aa: a unity-gain crossing at every point and both control ends, least vbpm at 1.4 V
    control 173 mV (sf, 1.62 V, -20 C, low), but 43.6 deg at fs, 1.98 V, 85 C, high and 44.3 deg
    at fs, 1.98 V, -20 C, high (0.2 V control, running); e919712 gave 43.9 and 44.1 deg there, so
    the wider replica did not cause it (the lock's row replica_pm names the five lock corners,
    where the least is 48.3 deg). Tried on scratch copies of 2de18aa: XMcp W=390 (about 32 pF)
    44.0 and 45.2 deg, W=450 44.1 and 45.8 deg: the unity gain fell from 18 to 14 MHz with no
    gain in margin, so the phase lost there is not the capacitor's pole against a fixed second
    pole. Not kept (W=330 stays). Open: which pole of the OTA or replica node sets it there.

### Sign-off time (design review R18, issue 18)

56T. **The step pacer made the limits bench slower.** ngspice holds one maximum step for a whole
    run, so the wake bench's en-low stretches (160 to 360 ns before each edge) went at 10 ps. A
    100 ps maximum step with a 14 GHz sine gated by en into its own RC (the pacer) holds the solver
    near 10 ps only while en is high: the wake bench at tt took 206 s of CPU against 310 s with
    every verdict and settled figure equal (commit 2483822 names the comparison); kept there. The
    same change to the limits bench (signoff sim limits at tt, cells of 4f990c8) gave every figure
    within 0.1 % but took 338 s against 231 s: its runs are enabled for all but about 190 of 1723
    ns, and while en is high the pacer's sine costs more solver work per nanosecond than the fixed
    10 ps step (more rejected steps). Not kept on the limits bench.

### The start kick released by the tail current, vbnc stiff (design review R15, issue 18, parts 1 and 2)

56K. **The first netlist of the current-referenced release never let go.** signoff sim of a
     scratch copy of the kick deck on the schematics (`--schematic`), ss_cold_rclow and ff_cold,
     cells of c3fd50f before its last edit: all four runs counted stuck (no settled oscillation at
     the end), kg at vdd throughout, the sense copy's source node at 0 V. Cause: the sense cascode's
     drain was written on a net of its own (ds) in place of the comparison node kc, so nothing
     pulled kc down. Fixed in c3fd50f (drain on kc). The kick bench's stuck count is what showed it:
     a release that never comes is a stuck run.

57K. **The kick and startup decks do not run on the schematic ring.** The same scratch run before
     the renaming: "Transient op failed, timestep too small", singular matrix at vtail. Cause: both
     decks' ammeter copy of stage 1's tail reads xdut.xring.xd1_tn, the extracted ring's name of
     the node; the schematic names it xdut.xring.xd1.tn, so the copy's drain source is left
     undefined. Not fixed (every bench simulates the extracted ring); a scratch copy of the deck
     with the schematic's name served for the schematic runs.

58K. **Standby rose by the release detector's reference leg instead of falling by about I_T.**
     signoff sim limits at tt on a7629f8: standby 5.459 mA (vdd control; 4.441 mA at 1.4 V) against
     5.206 and 4.232 mA in the same bench on e919712's cells. Cause: the reference copy (5/8 of a quarter tail
     copy, about 0.16 I_T) is on while en is low, as it must be to compare at the edge; and the kick
     still sinks I_T for the whole disabled time, because DR9 and R4 ask stage 1 at least 0.2 V
     apart at the edge, which en's edge gives no warning of, and against the loads at vbp a hold of
     0.2 V costs most of I_T (note 50: a half kick gave 142 to 169 mV). Kept (the release is the
     point of R15); R13's 1 mA target stays open. Next: loads parked off while en is low (vbp to
     vdd in the ring, outside this part's files), so that a small kick holds stage 1 apart; a
     detector at N = 8 would halve the reference leg's share (0.08 I_T) at a slower release at the
     bottom of the band.

### The bottom of the band over iref and mismatch (design review R17, issue 18 part 4)

56M. **The latch line tied to the full-size tail master left the load replica short of current
    at ss_hot, 0.2 V.** signoff sim tune at ss_hot on the cells of d5aca94 with the working
    tree's tail master W=80 L=0.3 (the 1:5 step in vi's mirror) and bias's latch chain taken out
    (the latch line was the master's line through a 0 V source: beta = 32/80 = 0.4 by drawn
    ratio): tune_0.2.raw failed the settling rule, vbp +1.465 mV across its filter resistor.
    Seen in a scratch run of that point with more nodes saved: vbpm 1.414 V (0.966 V on e919712),
    the replica node 12.5 mV above its reference (4.0 mV on e919712, the OTA's offset), so the
    replica loop sat at its rail and vbpm drifted 8 mV over 150 ns. Cause: the replica must carry
    dV / R_load, about 140 uA at every poly corner (both high-resistance poly); at ss_hot, 0.2 V
    I_T is 90.3 uA (vi_loop at ss_hot: 5 I_vi = 55.3 uA, plus the 35 uA floor), so (1 + 0.4) I_T
    is 126 uA; the old chain's channel-length modulation had given beta 0.52 to 0.57 there (note
    31B), enough to regulate. At ss_cold (96.6 uA) the margin was 3 %. Fix kept: a latch line of
    its own again, with four times the old chain's devices at four times its current (I_T/5
    copied from the full-size master) and a latch floor of 30 uA a ring latch from iref, so that
    the replica carries (1 + 0.4) I_T + 30 uA, about 10 % above dV / R_load where I_T is least.

57M. **An N+ diffusion swing reference would not have narrowed the band.** Scratch operating
    points of 25 kohm resistors at the five corners with the kit's models as signoff includes them
    (libs.tech/combined, continuous models, ngbehavior=hsa): R at ss_hot / R at ss_cold_rclow, the
    two corners that bind the band's ends, is 1.407 for res_high_po (w=0.35, 1.41 and 2.85 alike),
    1.418 for res_generic_nd (w=1, 2 and 4 alike), 1.45 for res_generic_po and 1.57 for
    res_generic_pd. Cause: in those models res_generic_nd's sheet resistance is 120 +-12 ohm/sq
    (+-10 %; the kit's older r+c model file has 128.4 / 111.6) and its tc1 of +1.42e-3/K adds to
    the corner at both ends (hot with high, cold with low); res_xhigh_po gave 1.35 only because
    ngspice drops its temperature coefficient (tool notes). Not made: R_dv stays res_high_po.

58M. **The full-size tail master and the larger latch chain cut the bottom's sigma/mean to 4.7 to
    5.0 %, not to 4 %.** signoff sim mm_lo, 20 samples, on 176695a (extracted ring): ss_cold_rclow
    0.3299 to 0.4048 GHz, mean 0.3723, sigma/mean 4.95 % (n - 1); ff_cold 0.3197 to 0.3867 GHz,
    mean 0.3573, 4.68 % (6.8 to 7.2 % before, design review R17). Every sample meets f_lo_mm. Cause
    not established by a budget run in this stop: the budget of 8e2abc3 without the master's and
    the old chain's shares leaves about 3.0 % in the other devices (op-amp input pair 1.34, replica
    PMOS 1.14, loads 1.06, iref diode 1.05, ring latch tails 0.82 ...), and the new chain (I_T/5
    copies at 1.8 mV, estimated 1.6 %) and master (0.8 mV, about 1.6 %) put the estimate near
    3.8 %; the latch floor added at the same time (note 56M) slows the bottom by about 9 % and may
    raise every device's share, and 20 samples leave about +-16 % on a sigma. Not fixed: `make
    mmbudget` on these cells is the next step, then the largest shares by area.

59M. **A cascoded latch-chain mirror took the pushing at 0.2 V to 0.37 %/V but raised it at 0.8 V
    to 5.65 %/V.** The push bench at tt on 176695a gives 4.02 %/V at 0.8 V (the row), 4.78 at 0.2 V
    and 4.86 at 1.4 V (0.22, 11.67 and 1.87 on the cells of the CI run of 7ad8798); the model
    bench's bias fixture at tt on the same cells shows I_T +2.8 %/V and I_L +14.8 %/V at a fixed
    I_vi (559.2 / 564.9 uA and 249.4 / 262.7 uA at 1.62 / 1.98 V): the latch chain's PMOS copy
    XMpl2 (L=1) is not cascoded, so its V_SD follows vdd. With both legs cascoded from vbpc (a
    wide-swing cascode, W=64 L=0.5 each, as vi's output mirror) the push bench at tt gave 5.65 /
    0.37 / 5.86 %/V at 0.8 / 0.2 / 1.4 V: the latch current's rise had been cancelling another
    rising term at 0.8 and 1.4 V (the bias's tails and the ring's own, not separated in this stop).
    Not kept: the row is met either way (limit 12 %/V at 0.8 V) and 0.8 V is the row's point.

57T. **At the top of the band, two of 20 mismatch samples reach full swing only after the lines'
    start-up sequence.** signoff sim kick at ss_cold_rclow with its 20 samples, merged cells of
    d80e29e (kick release, W=36 loads, full tail master, delay MIM 3.5 um): no run stuck, stage 1
    211.8 mV or more apart, but the 1.4 V runs of samples 2 and 6 reach full swing 23.5 and 26.8 ns
    after the edge (nominal 4.2 ns; the lock's t_start row is nominal and met). Cause, from the
    saved lines: when vbn's and vbl's bypass opens (T_b + T_o, about 24 ns there) vbl steps by
    about 30 mV and one cycle of the output falls to 90 to 91 % of the settled swing in the nominal
    run too; in those two samples it falls just below 90 %, so full swing counts from after it.
    The kick bench first ran 40 ns at 1.4 V, whose last quarter (the settled swing it judges
    against) held that dip, and read 21 to 23 ns in two other samples too; it now runs 60 ns, as
    the startup bench does. Not fixed in this stop: the bypass dummies of vbl were sized for the
    latch master's former node (failure note 40); with the latch chain of note 56M the split of
    the switch's charge has moved. Pending row `startup-mm`.

58T. **The kick released by the tail current did not re-arm within a 5 ns drop of en at the bottom
    of the band, and the 0 V control window held too few cycles.** CI run of c0f2ebd (fresh clone,
    empty HOME): the limits bench gave no figures at ss_hot and ss_cold: the restart after the
    5 ns drop at 0.2 V control found stage 1 0.001 V apart at the edge (counted stuck), and the
    0 V control window (60 to 180 ns) held 8 and 9 cycles against the 10 the measurement needs.
    Causes: (a) when en falls, the comparison node kc is pulled back up only by the reference
    copy's current, k I_T / 4 (about 14 uA at 0.2 V control, ss_hot) into about 0.1 pF, while gc1
    discharges through the minimum XMoff: about 6 to 10 ns before kg rises and the kick sinks
    again; (b) the latch floor of note 56M slows the ring at 0 V control (0.093 GHz at tt against
    0.145 before). Fix: (a) a PMOS XMka pulls kc to vdd while en is low, so the kick re-arms as
    en falls and the release stays the comparator's while en is high (drawn in the release
    block, LVS and DRC pass); (b) the 0 V window runs to 240 ns (ten cycles at 0.067 GHz).

59T. **The re-centred band's bottom at ss_hot (0.152 GHz) outgrew two windows sized for 0.18 GHz.**
    CI run of 6f28487: the model bench stopped at ss_hot ("9 cycles in the window, need 10": its
    ring runs at the bottom of the band were measured over 50 to 120 ns), so model_f_mid had no
    figure there; the wake bench's 0.2 V runs (window 60 to 120 ns) had the same shortfall there
    (those rows are pending anyway). Cause: issue 18's changes lowered f at 0.2 V control at
    ss_hot from 0.175 to 0.152 GHz, below the 0.18 GHz those windows were sized for. Fix: both
    windows 90 ns (13.7 cycles at 0.152 GHz), as the tune bench's; the other benches' windows at
    0.2 V control already hold ten cycles there (tune, swing_iref, startup: 90 ns or more).

## The start-up measurement (issue 23)

60. **The start-up measurement dated full swing from the buffer's turn-on, not from the ring's
    start.** Issue 23, on the enable runs of the startup, kick and limits benches: while en is low
    the buffer is off and outp - outn rests at 0 V; at the edge the buffer turns on onto the third
    stage's held state (the kick holds stage 1 apart), so the output steps to about +-235 mV and
    holds there until the ring's first transition, 7 to 15 ns later at 0.2 V control. Cause:
    `measure.time_to_full_swing` cut the output into cycles at rising zero crossings, so a step up
    to a positive held level was a crossing, and the held level together with the ring's first
    half swing made one cycle at full peak-to-peak: in the issue's case (tt, 0.2 V) 0.45 ns, where
    the same waveform with its polarity swapped read 8.73 ns. The datasheet's t_start (3.48 to 8.06 ns) and t_restart
    (0.40 to 0.78 ns) were read so; the pytest cases had a growing sine and a flat line, never a
    held level. Fix: transitions with hysteresis (a quarter of the full-swing peak-to-peak either
    side of zero; the first excursion only sets the state, so a held level of either sign is no
    transition), and periods from the ring's first transition on (every second transition), each
    held to 90 % of the settled swing and 200 mVpp as before; pytest case of a held level in both
    polarities. signoff sim of the startup, kick and limits benches at the five corners on 63093a9:
    t_start 11.85 / 14.17 / 14.51 / 9.86 / 11.13 ns (tt / ss_hot / ss_cold / ff_cold /
    ss_cold_rclow; the 0.2 V run with the 5 ns edge each time), t_restart 8.68 / 10.70 / 10.84 /
    6.89 / 7.44 ns, the kick bench's 20 samples a corner 8.90 to 17.21 ns (ss_cold the latest), no
    run stuck: the row holds. Read from the first transition, the two samples of note 57T at
    ss_cold_rclow (1.4 V) reach full swing 2.45 ns after the edge: the period that holds the
    lines' bypass opening reads 91.6 and 92.3 % of the settled swing from falling to falling
    transition (their first is falling), where rising-to-rising periods read 89.9 and 90.1 %. The
    dip itself (vbl's step at the bypass opening) is not answered; its margin is about two points
    of the 90 %. make corners on bebd20e (the same cells): every one of the 40 points meets every
    binding row, the latest start-up 15.11 ns at ss, 1.98 V, 85 C, poly high, and the kick bench's
    20 samples there 13.84 to 17.43 ns (three sigma above the mean 18.1 ns).

## How full swing is read (issue 24)

61. **The datasheet did not say how full swing is read.** Issue 24: the rows table gave "start-up
    to full swing" and the start-up paragraph "90 % of its settled swing", but not over what. Read
    from each half cycle's peak, the nominal run at ss_cold_rclow, 1.4 V control, reaches full swing
    only about 25 ns after the edge, because one half cycle falls just below 90 % when vbn's and
    vbl's bypass opens; read as the measurement reads it (each period's peak-to-peak), it holds from
    2.48 ns (50 ps edge) and 6.11 ns (5 ns edge; startup bench, signoff sim on 63093a9). Fix: the
    start-up paragraph states the rule as the measurement applies it since issue 23 (from the
    ring's first transition, each period's peak-to-peak, 90 % of the settled value and 200 mVpp,
    the transition's hysteresis). Documents only.
