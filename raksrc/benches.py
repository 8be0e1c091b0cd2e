"""Post steps of the benches: read the raw files a deck wrote in its run folder, print figures.

Command entry: ``python3 -m raksrc.benches BENCH`` in the run folder's environment (signoff's post
step sets SIGNOFF_DIR); the measurement library raksrc.measure does not import this module.

Each function names exactly the files its deck writes; a missing file, an unreadable one or a
waveform that measure.py does not trust raises MeasureError, except in startup, where the
specification counts a missing, truncated or unverified run as a stuck one.
"""

from __future__ import annotations

import os
import re
import sys

import numpy as np

from raksrc import measure as m

# Control points of the tuning bench, 0.2 to 1.4 V by 0.1 V, as the deck names its files.
TUNE_CONTROLS = [round(0.2 + 0.1 * i, 1) for i in range(13)]
# Window of the tuning runs: from here to the end of each run (the deck's tstop follows control).
# At the bottom of the band (0.2 to 0.4 V) the V-I loop is slowest (unity gain near 8 MHz at
# ss_hot) and the frequency settles from the enable edge with a time constant near 15 ns, so
# those runs go to 150 ns and are measured from 60 ns; the others run to 85 ns, also from 60 ns:
# after the line filters' start-up sequence (lfilt: C_f back on vbn and vbl 15 to 27 ns after the
# edge, their bypass open 6 ns later, vbp's C_f back and its bypass open by 52 ns, ss_hot the
# latest; design failure notes 28 and 40).
LOW_CONTROL_MAX = 0.4
LOW_T_FROM = 60e-9
HIGH_T_FROM = 60e-9


def t_from(vctl: float) -> float:
    """Start of the measuring window of a run at this control voltage."""
    return LOW_T_FROM if vctl <= LOW_CONTROL_MAX + 1e-9 else HIGH_T_FROM


STARTUP_CONTROLS = [0.2, 1.4]
STARTUP_EDGE = 1e-9            # en starts rising here in every start-up run (EN_EDGE below)
STARTUP_RELEASE = 31e-9        # end of the 1 ns latch-state kicks
STARTUP_RUNS = ["en", "enslow"] + [f"s{b:03b}" for b in range(8)]
BIAS_NODE = "v(xdut.xring.gc1)"     # stage 1's switched cascode gate, saved by the startup deck
TAIL_CURRENT = "i(vtail)"            # stage 1's tail current, from the startup deck's ammeter copy

PUSH_POINTS = ["lo", "mid", "hi"]
PUSH_CONTROLS = [0.8, 0.2, 1.4]      # 0.8 V is the specification's row; 0.2 and 1.4 V: review R6
PUSH_DV = 0.18

VI_CONTROLS = [0.2, 0.8, 1.4]
REPLICA_CONTROLS = [0.2, 1.4]
MISMATCH_T_FROM = 60e-9


def tag(v: float) -> str:
    """0.2 -> '0.2', as the decks' foreach loops name their raw files."""
    return f"{v:.1f}"


def _path(d: str, name: str) -> str:
    return os.path.join(d, name)


def _average(t: np.ndarray, y: np.ndarray) -> float:
    """Time average of y over the samples t (uneven time steps)."""
    area = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))
    return area / float(t[-1] - t[0])


def _diff(p: m.Plot) -> np.ndarray:
    return (p.vec("v(outp)") - p.vec("v(outn)")).real


EN_EDGE = 1e-9        # every deck holds en low from t = 0 and starts raising it here


def settled_tone(p: m.Plot, t0: float, what: str) -> tuple[m.Tone, float]:
    """Frequency at the load over [t0, end], counted only on settled lines: the disabled state
    the run starts from (0 to the enable edge) and the measuring window must both hold every
    line within 0.5 mV across its filter resistor (measure.check_settled). Returns the tone and
    the largest line offset (V) over the window."""
    m.check_settled(p, 0.0, EN_EDGE, f"{what}, disabled state before the enable edge")
    offsets = m.check_settled(p, t0, None, f"{what}, measuring window")
    t = p.vec("time").real
    return m.tone(t, _diff(p), t0), max(abs(v) for v in offsets.values())


# ---------------------------------------------------------------------------------------------

def tune_table(d: str) -> list[dict]:
    """One row per control point: frequency, swing, power, duty, third harmonic."""
    rows = []
    for v in TUNE_CONTROLS:
        p = m.transient(_path(d, f"tune_{tag(v)}.raw"))
        t = p.vec("time").real
        vd = _diff(p)
        tn, line = settled_tone(p, t_from(v), f"tune_{tag(v)}.raw")
        sel = t >= t_from(v)
        vdd = p.vec("v(vdd)").real[sel]
        isup = -p.vec("i(vsup)").real[sel]
        power = _average(t[sel], vdd * isup)
        row = {"vctl": v, "f_ghz": tn.f_hz / 1e9, "swing_mvpp": tn.vpp * 1e3,
               "p_mw": power * 1e3, "duty_pct": tn.duty * 100,
               "hd3_dbc": m.harmonic_dbc(t, vd, t_from(v), 3, tn), "line_mv": line * 1e3}
        # the tail nodes xd1.tn..xd3.tn, by the extracted ring's flat names
        row["tail_v_min_mv"] = 1e3 * min(float(np.min(p.vec(f"v(xdut.xring.xd{i}_tn)").real[sel]))
                                         for i in (1, 2, 3))
        rows.append(row)
    return rows


def tune_rows_for_cli(argv: list[str], usage: str, n_args: int) -> list[dict]:
    """The tune rows of the run folder argv[1], for the command-line readers (raksrc.table,
    raksrc.plots), which take n_args arguments. Exits 2 on a wrong call and 1 when a point
    cannot be measured."""
    if len(argv) != n_args + 1:
        print(f"usage: {usage}", file=sys.stderr)
        raise SystemExit(2)
    try:
        return tune_table(argv[1])
    except m.MeasureError as exc:
        print(f"measure error: {exc}", file=sys.stderr)
        raise SystemExit(1)


def post_tune(d: str) -> None:
    rows = tune_table(d)
    f = [r["f_ghz"] for r in rows]
    steps = [100.0 * (b / a - 1.0) for a, b in zip(f[:-1], f[1:])]
    for r in rows:
        print(f"# vctl {r['vctl']:.1f} V: f {r['f_ghz']:.4f} GHz, swing {r['swing_mvpp']:.1f} mVpp, "
              f"power {r['p_mw']:.2f} mW, duty {r['duty_pct']:.2f} %, "
              f"third harmonic {r['hd3_dbc']:.1f} dBc", flush=True)
    m.emit("f_lo_ghz", f[0])
    m.emit("f_hi_ghz", f[-1])
    m.emit("step_min_pct", m.worst_min(steps))
    m.emit("step_max_pct", m.worst_max(steps))
    m.emit("swing_min_mvpp", m.worst_min([r["swing_mvpp"] for r in rows]))
    m.emit("p_top_mw", rows[-1]["p_mw"])
    # Diagnostic of the second review's case 2 (third harmonic at the load, from the transistor
    # runs); the specification's row is the model's hd3_dbc.
    m.emit("hd3_tran_max_dbc", m.worst_max([r["hd3_dbc"] for r in rows]))
    m.emit("tail_vds_min_mv", m.worst_min([r["tail_v_min_mv"] for r in rows]))
    # the settling rule's margin: largest average across a line-filter resistor in any window
    m.emit("line_offset_max_mv", m.worst_max([r["line_mv"] for r in rows]))


# ---------------------------------------------------------------------------------------------

def _settled_end(p: m.Plot, name: str) -> tuple[np.ndarray, np.ndarray, np.ndarray, float]:
    """Time, the differential output, the last quarter's mask and its settled peak-to-peak of one
    start-up run; raises MeasureError when the end holds no settled oscillation (stuck)."""
    t = p.vec("time").real
    diff = _diff(p)
    tail = t >= t[-1] - 0.25 * (t[-1] - t[0])
    xs = m.rising_crossings(t[tail], diff[tail])
    if len(xs) < 4:
        raise m.MeasureError(f"{name}: no settled oscillation at the end: stuck")
    return t, diff, tail, float(np.mean(m.cycle_pp(t[tail], diff[tail], xs)))


def _stage(p: m.Plot, i: int) -> np.ndarray:
    return (p.vec(f"v(xdut.o{i}p)") - p.vec(f"v(xdut.o{i}n)")).real


def kick_hold(p: m.Plot, t: np.ndarray, tail: np.ndarray) -> tuple[float, float, float]:
    """Stage 1's hold in an enable run (design reviews DR9 and R4): |o1p - o1n| at the enable
    edge and when stage 1's tail current (the deck's ammeter copy) first reaches half its final
    value (its mean over the last quarter, mask tail), and that time."""
    s1 = _stage(p, 1)
    itail = p.vec(TAIL_CURRENT).real
    t_half = m.first_reach(t, itail, 0.5 * float(np.mean(itail[tail])), STARTUP_EDGE)
    return (abs(float(np.interp(STARTUP_EDGE, t, s1))), abs(float(np.interp(t_half, t, s1))), t_half)


def enable_run(p: m.Plot, name: str) -> float:
    """Start-up time (s) of one enable run, judged as design reviews DR9 and R4 ask: stage 1 at
    least KICK_APART_MIN_V apart at the edge and at half tail current, then full swing; raises
    MeasureError for a stuck or unverified run."""
    t, diff, tail, settled_pp = _settled_end(p, name)
    edge_v, half_v, t_half = kick_hold(p, t, tail)
    misses = [f"|o1p - o1n| = {v:.3f} V {what}" for v, what in
              ((edge_v, "at the enable edge"),
               (half_v, f"at half tail current ({(t_half - STARTUP_EDGE) * 1e9:.2f} ns after the edge)"))
              if v < m.KICK_APART_MIN_V]
    if misses:
        raise m.MeasureError(f"{name}: " + "; ".join(misses)
                             + f", below {m.KICK_APART_MIN_V} V: unverified")
    return m.time_to_full_swing(t, diff, STARTUP_EDGE, settled_pp)


def startup_run(path: str, kind: str, vctl: float) -> float:
    """Start-up time (s) of one run; raises MeasureError for a stuck or unverified run."""
    p = m.transient(path)
    name = os.path.basename(path)
    m.check_settled(p, 0.0, EN_EDGE, f"{name}, disabled state before the enable edge")
    if kind.startswith("en"):
        return enable_run(p, name)
    t, diff, _, settled_pp = _settled_end(p, name)
    # The forced state must be there at release, on every stage.
    want = [int(b) for b in kind[1:]]
    at = STARTUP_RELEASE - 20e-12
    for i, w in enumerate(want, start=1):
        got = float(np.interp(at, t, _stage(p, i)))
        if (got > 0) != bool(w) or abs(got) < 0.05:
            raise m.MeasureError(f"{name}: stage {i} reads {got:+.3f} V at "
                                 f"release, not the forced state {kind}: unverified")
    return m.time_to_full_swing(t, diff, STARTUP_RELEASE, settled_pp)


def post_startup(d: str) -> None:
    times, stuck = [], 0
    for v in STARTUP_CONTROLS:
        for kind in STARTUP_RUNS:
            name = f"startup_{tag(v)}_{kind}.raw"
            try:
                ts = startup_run(_path(d, name), kind, v)
            except m.MeasureError as exc:
                stuck += 1
                print(f"# {name}: counted stuck: {exc}", flush=True)
                continue
            times.append(ts)
            print(f"# {name}: full swing after {ts * 1e9:.2f} ns", flush=True)
    expected = len(STARTUP_CONTROLS) * len(STARTUP_RUNS)
    print(f"# {expected - stuck} of {expected} runs reached full swing", flush=True)
    m.emit("stuck_runs", stuck)
    if times:
        m.emit("t_start_ns", 1e9 * m.worst_max(times))
    bias = _bias_settle(d)
    if bias is not None:
        m.emit("t_bias_ns", bias * 1e9)


# The kick bench (design review R15): the startup bench's enable runs alone, at both control ends.
KICK_CONTROLS = [1.4, 0.2]
KICK_RUNS = ["en", "enslow"]
KICK_F_LO_CONTROL = 0.2          # the kick run whose window gives f_lo (row f_lo_mm)
KICK_GATE = "v(xdut.xring.kg)"       # the kick's switch-cascode gate: high holds, low lets go
CASCODE_LINE = "v(xdut.vbnc)"        # the ring's cascode-gate line, which the edge dips


def kick_figures(p: m.Plot, name: str) -> dict[str, float]:
    """Figures of one kick run beside its verdict: stage 1's hold at the edge and at half tail
    current (V), the tail current when the kick gate falls through half its disabled level (a
    share of the final current), and vbnc's dip below its disabled level after the edge (V)."""
    t, _, tail, _ = _settled_end(p, name)
    edge_v, half_v, _ = kick_hold(p, t, tail)
    itail = p.vec(TAIL_CURRENT).real
    kg = p.vec(KICK_GATE).real
    kg0 = float(np.interp(STARTUP_EDGE, t, kg))
    t_rel = m.first_reach(t, -kg, -0.5 * kg0, STARTUP_EDGE)
    vbnc = p.vec(CASCODE_LINE).real
    before = float(np.interp(STARTUP_EDGE, t, vbnc))
    return {"edge_v": edge_v, "half_v": half_v,
            "release": float(np.interp(t_rel, t, itail)) / float(np.mean(itail[tail])),
            "t_release": t_rel - STARTUP_EDGE,
            "dip_v": before - float(np.min(vbnc[t >= STARTUP_EDGE]))}


def post_kick(d: str) -> None:
    """Every run judged by enable_run (as the startup bench's enable runs); a missing, truncated
    or unverified run counts as stuck. The other figures come from the runs that could be read."""
    times, stuck, figs = [], 0, []
    expected = len(KICK_CONTROLS) * len(KICK_RUNS)
    for v in KICK_CONTROLS:
        for kind in KICK_RUNS:
            name = f"kick_{tag(v)}_{kind}.raw"
            try:
                p = m.transient(_path(d, name))
                m.check_settled(p, 0.0, EN_EDGE, f"{name}, disabled state before the enable edge")
                f = kick_figures(p, name)
                figs.append(f)
                print(f"# {name}: stage 1 {f['edge_v'] * 1e3:.0f} mV apart at the edge, "
                      f"{f['half_v'] * 1e3:.0f} mV at half tail current; kick let go "
                      f"{f['t_release'] * 1e9:.2f} ns after the edge at {100 * f['release']:.1f} % "
                      f"of the tail's final current; vbnc dipped {f['dip_v'] * 1e3:.1f} mV", flush=True)
                ts = enable_run(p, name)
            except m.MeasureError as exc:
                stuck += 1
                print(f"# {name}: counted stuck: {exc}", flush=True)
                continue
            times.append(ts)
            print(f"# {name}: full swing after {ts * 1e9:.2f} ns", flush=True)
    print(f"# {expected - stuck} of {expected} runs reached full swing", flush=True)
    m.emit("stuck_runs", stuck)
    if times:
        m.emit("t_start_ns", 1e9 * m.worst_max(times))
    if figs:
        m.emit("apart_min_mv", 1e3 * m.worst_min([min(f["edge_v"], f["half_v"]) for f in figs]))
        m.emit("release_pct", 100 * m.worst_min([f["release"] for f in figs]))
        m.emit("vbnc_dip_mv", 1e3 * m.worst_max([f["dip_v"] for f in figs]))
    # The bottom of the band (row f_lo_mm) from the 0.2 V run with the fast edge, over the tune
    # bench's window with its settling checks; a run that cannot give it prints no f_lo_ghz, and
    # the row then fails for want of its figure.
    name = f"kick_{tag(KICK_F_LO_CONTROL)}_en.raw"
    try:
        tn = settled_tone(m.transient(_path(d, name)), t_from(KICK_F_LO_CONTROL), name)[0]
    except m.MeasureError as exc:
        print(f"# {name}: no f_lo: {exc}", flush=True)
    else:
        m.emit("f_lo_ghz", tn.f_hz / 1e9)
        m.emit("swing_lo_mvpp", tn.vpp * 1e3)


def _bias_settle(d: str) -> float | None:
    """Time from the enable edge until the switched cascode gate of stage 1 (the gate that turns
    its tail and latch currents on) is within 10 % of its settled value, at 0.2 V control."""
    path = _path(d, "startup_0.2_en.raw")
    if not os.path.exists(path):
        return None
    p = m.transient(path)
    if BIAS_NODE not in p.names:
        return None
    t = p.vec("time").real
    g = p.vec(BIAS_NODE).real
    final = float(np.mean(g[t >= t[-1] - 5e-9]))
    off = np.abs(g - final) > 0.1 * abs(final)
    after = np.nonzero(off & (t >= STARTUP_EDGE))[0]
    last = t[after[-1]] if len(after) else STARTUP_EDGE
    return float(last - STARTUP_EDGE)


# ---------------------------------------------------------------------------------------------

def _push_slope(d: str, vctl: float) -> tuple[float, float, list[float], list[float]]:
    """Largest |df/dvdd| / f (%/V) over the two halves of the three supply runs at one control
    voltage, the same for I_vi, and the frequencies and supplies."""
    f, vdd, ivi = [], [], []
    for point in PUSH_POINTS:
        p = m.transient(_path(d, f"push_{tag(vctl)}_{point}.raw"))
        t = p.vec("time").real
        f.append(settled_tone(p, t_from(vctl), f"push_{tag(vctl)}_{point}.raw")[0].f_hz)
        sel = t >= t_from(vctl)
        vdd.append(_average(t[sel], p.vec("v(vdd)").real[sel]))
        ivi.append(_average(t[sel], p.vec("i(v.xdut.vsense_ivi)").real[sel]))
    slopes = [100.0 * (f[i + 1] - f[i]) / (vdd[i + 1] - vdd[i]) / f[1] for i in (0, 1)]
    islopes = [100.0 * (ivi[i + 1] - ivi[i]) / (vdd[i + 1] - vdd[i]) / ivi[1] for i in (0, 1)]
    return abs(m.worst_abs(slopes)), abs(m.worst_abs(islopes)), f, vdd


def post_push(d: str) -> None:
    for v in PUSH_CONTROLS:
        push, ipush, f, vdd = _push_slope(d, v)
        print(f"# vctl {v:.1f} V, f at {vdd[0]:.3f} / {vdd[1]:.3f} / {vdd[2]:.3f} V: "
              + " / ".join(f"{x / 1e9:.5f}" for x in f) + " GHz", flush=True)
        if v == 0.8:
            m.emit("pushing_pct_per_v", push)
            m.emit("ivi_pct_per_v", ipush)
        else:
            m.emit(f"pushing_{tag(v).replace('.', 'p')}_pct_per_v", push)


# ---------------------------------------------------------------------------------------------

def _loop_margins(d: str, files: list[tuple[str, str]], what: str) -> None:
    """Phase margin of a loop-gain bench: (raw file, label) pairs, each file with one plot holding
    'loopgain'; prints the least margin (pm_deg) and the unity-gain frequency where it occurs
    (ugf_mhz)."""
    margins = []
    for name, label in files:
        plots = m.read_raw(_path(d, name))
        if len(plots) != 1:
            raise m.MeasureError(f"{name}: {len(plots)} plots, expected one")
        mg = m.phase_margin(plots[0].vec("frequency").real, plots[0].vec("loopgain"))
        print(f"# {label}: {what} phase margin {mg.pm_deg:.1f} deg at "
              f"{mg.ugf_hz / 1e6:.2f} MHz", flush=True)
        margins.append(mg)
    worst = min(margins, key=lambda g: g.pm_deg)
    m.emit("pm_deg", m.worst_min([g.pm_deg for g in margins]))
    m.emit("ugf_mhz", worst.ugf_hz / 1e6)


def post_vi_loop(d: str) -> None:
    _loop_margins(d, [(f"vi_loop_{tag(v).replace('.', 'p')}.raw", f"vctl {v:.1f} V")
                      for v in VI_CONTROLS], "V-I loop")
    log = open(_path(d, "run.log"), encoding="latin-1").read()
    voff = {}
    for key in ("0p2", "0p8"):
        found = re.findall(rf"^voff_mv_{key}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise m.MeasureError(f"run.log: {len(found)} lines 'voff_mv_{key} = number'")
        voff[key] = float(found[0])
    m.emit("voff_mv", voff["0p2"])
    m.emit("voff_diff_pct", 100.0 * abs(voff["0p2"] - voff["0p8"]) / abs(voff["0p8"]))


# ---------------------------------------------------------------------------------------------

def post_replica_loop(d: str) -> None:
    _loop_margins(d, [(f"replica_loop_{state}_{tag(v).replace('.', 'p')}.raw",
                       f"{'running' if state else 'disabled'}, vctl {v:.1f} V")
                      for state in (0, 1) for v in REPLICA_CONTROLS], "replica loop")


# ---------------------------------------------------------------------------------------------

def post_mismatch(d: str) -> None:
    p = m.transient(_path(d, "mismatch.raw"))
    tn = settled_tone(p, MISMATCH_T_FROM, "mismatch.raw")[0]
    m.emit("f_mid_ghz", tn.f_hz / 1e9)
    m.emit("duty_err_pct", abs(100.0 * tn.duty - 50.0))


def _post_one_point(d: str, name: str, vctl: float) -> None:
    """The band-end mismatch benches (mm_lo, mm_hi): one control point, frequency and swing at
    the load (design review R11: the swing over mismatch, printed; no row reads it)."""
    p = m.transient(_path(d, name))
    tn = settled_tone(p, t_from(vctl), name)[0]
    m.emit("f_ghz", tn.f_hz / 1e9)
    m.emit("swing_mvpp", tn.vpp * 1e3)


# ---------------------------------------------------------------------------------------------

# The swing_iref deck: the band's two ends and 0.4 V control (the least swing with the poly low) at
# iref 0.95 x and 1.05 x 20 uA, as it names its files.
SWING_IREF_UA = [19, 21]
SWING_IREF_CONTROLS = [0.2, 0.4, 1.4]


def post_swing_iref(d: str) -> None:
    """Swing at the load at the band's two ends and 0.4 V control over iref's tolerance (design
    review R11), and the band's two ends over that tolerance (design review R17): the highest
    frequency at the bottom (0.2 V) and the lowest at the top (1.4 V), from the same runs."""
    swings, f_lo, f_hi = [], [], []
    for ua in SWING_IREF_UA:
        for v in SWING_IREF_CONTROLS:
            name = f"swing_iref_{ua}_{tag(v)}.raw"
            tn = settled_tone(m.transient(_path(d, name)), t_from(v), name)[0]
            swings.append(tn.vpp * 1e3)
            if v == SWING_IREF_CONTROLS[0]:
                f_lo.append(tn.f_hz / 1e9)
            if v == SWING_IREF_CONTROLS[-1]:
                f_hi.append(tn.f_hz / 1e9)
            print(f"# iref {ua} uA, vctl {v:.1f} V: f {tn.f_hz / 1e9:.4f} GHz, "
                  f"swing {tn.vpp * 1e3:.1f} mVpp", flush=True)
    m.emit("swing_min_mvpp", m.worst_min(swings))
    m.emit("f_lo_iref_ghz", m.worst_max(f_lo))
    m.emit("f_hi_iref_ghz", m.worst_min(f_hi))


POSTS = {
    "tune": post_tune,
    "startup": post_startup,
    "kick": post_kick,
    "push": post_push,
    "vi_loop": post_vi_loop,
    "replica_loop": post_replica_loop,
    "mismatch": post_mismatch,
    "mm_lo": lambda d: _post_one_point(d, "mm_lo.raw", 0.2),
    "mm_hi": lambda d: _post_one_point(d, "mm_hi.raw", 1.4),
    "swing_iref": post_swing_iref,
}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m raksrc.benches {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    return m.run_step(lambda: POSTS[argv[1]](m.run_dir()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
