"""Post step of the limits-of-use bench (benches/limits.sp, issue 7 part 6).

Command entry: ``python3 -m raksrc.limits`` in the run folder's environment (signoff's post step
sets SIGNOFF_DIR). Every figure is measured here from the raw files the deck wrote; a missing or
truncated file, or a waveform that cannot be measured, raises MeasureError and the step exits 1,
except for the enable-drop runs, where a missing, truncated or unverified run counts its
restarts as stuck (restart_stuck is the figure), as the startup bench counts stuck runs.

What the deck runs and what is printed here:

- Control outside the range, then back (limits_ctl0.raw at 0 V, limits_ctlvdd.raw at vdd): en
  rises at 1 ns; in a window after the filters' start-up sequence the ring either rests
  (rests_ctl0 = 1) or oscillates (rests_ctl0 = 0), and then its frequency, swing and supply
  current are printed. The frequency counts only under the settling rule (measure.check_settled:
  every filter resistor below 0.5 mV on average over the window, and the disabled state before
  the enable edge checked); a window that fails the rule prints the frequency as
  f_ctl0_unsettled_ghz instead. Then the control returns to 0.8 V. The ring side of each line
  follows R_f C_f (microseconds), far beyond the run, so the return is judged by:
    * the masters' side (vbnm, vblm, vbpm) back at its value at 0.8 V (limits_ref.raw, a settled
      run at 0.8 V) within MASTER_TOL_SHARE of its excursion, or MASTER_TOL_MIN if larger, and
      staying there over the last END_WINDOW of the run at least;
    * the ring keeping its swing: every cycle from then on at least 90 % of the lesser of the
      swing it held before the return and its settled swing at 0.8 V (limits_ref.raw), and
      200 mVpp at least wherever that lesser swing is full (the measure's full-swing rule); a
      ring that rested must regain full swing by that rule;
    * the lines moving toward their new value: on every line still offset by 0.5 mV or more, the
      ring side moves toward the master (lines_away counts those that do not).
  recover_ctl0_ns is the time from the control's return (its first 1 % of the step) until both
  of the first two hold. line_offset_after_return_mv is the largest average across a filter
  resistor over the last END_WINDOW of either run: what the lines still have to travel, and
  line_tau_max_us the slowest line's time constant measured there (offset over the ring side's
  slope; the control bandwidth is 1 / (2 pi tau), printed as ctl_bw_khz).
- Enable dropped and raised while running (limits_en_0.2.raw, limits_en_1.4.raw): en rises at
  1 ns, drops for an off time shorter than the sequence's T_b, rises, and later drops for one
  longer than T_b and rises again. T_b is measured in each run from the bypass control
  (xdut.xlf.byp) and the off times are checked against it. Each restart must reach full swing
  (measure.time_to_full_swing, from the enable edge, against the settled swing at the end of its
  segment, which must also be at least 90 % of the swing before the first drop) with stage 1 held
  apart at the edge; t_restart_ns is the worst, restart_stuck counts those that do not.
  seq_faults counts restarts whose sequence does not run again in full: T_b after the restart
  more than SEQ_TOL away from T_b after the first start, or vbp's own later step not run again
  (its bypass control, xdut.xlf.bypp, must rise while en is low and stay high to the edge, then
  fall once before READY_AFTER, 60 ns, and stay low to the segment's end, its time within
  SEQ_TOL of the first start's). The first start must show the same step (bypp high from t = 0
  to the edge, low from before READY_AFTER to the first drop), or the run is unverified; t_p_ns
  is its latest time. Each restart's settled swing is taken over the last quarter of its
  segment, which must start READY_AFTER after the edge at least.
- Standby: the supply current with en low, from transients (never an .op), with the bias lines
  live: limits_sb_1.4.raw and limits_sb_vdd.raw hold en low throughout (control 1.4 V and vdd),
  and the long off time of each enable-drop run gives it after running. standby_ma is the worst;
  the bench reference current (20 uA) is included, as in the power figure.
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field

import numpy as np

from raksrc import measure as m
from raksrc.benches import EN_EDGE, tag

LINE_NAMES = [line for line, _, _ in m.FILTER_LINES]
MASTERS = {line: master for line, master, _ in m.FILTER_LINES}
RING_SIDE = {line: ring for line, _, ring in m.FILTER_LINES}

# Control outside the range and back.
RETURN_RUNS = ["ctl0", "ctlvdd"]
RETURN_CONTROL = 0.8           # V, where both runs return to; limits_ref.raw runs there
# Start of the window measured before the return (the deck returns at 240 and 150 ns): after the
# sequence (lfilt: vbn's and vbl's bypass open 20 to 33 ns after the 1 ns edge, vbp's by 52 ns).
# At vdd control the load replica's loop settles
# vbp with 15 to 35 ns after the sequence (ff_cold the slowest), so that window starts later.
WINDOW_FROM = {"ctl0": 60e-9, "ctlvdd": 130e-9}
REF_FILE = "limits_ref.raw"
REF_FROM = 40e-9
REST_PP_MAX = 0.020            # V: a ring whose output moves less than this over a window rests
STEP_SHARE = 0.01              # the control's return starts when it has moved 1 % of its step
MASTER_TOL_SHARE = 0.05        # masters back within 5 % of their excursion ...
MASTER_TOL_MIN = 5e-3          # ... or 5 mV, whichever is larger
MASTER_BIN = 2e-9              # masters averaged over 2 ns bins (their ripple is far below 1 mV)
END_WINDOW = 40e-9             # line offsets and slopes over the last 40 ns of a return run,
MASTER_HOLD = END_WINDOW       # throughout which the masters must be within tolerance

# Enable dropped and raised.
RESTART_CONTROLS = [0.2, 1.4]
BYPASS = "v(xdut.xlf.byp)"     # lfilt's bypass control of vbn and vbl: high from en low to T_b + T_o
                               # after en rises
BYPASS_P = "v(xdut.xlf.bypp)"  # vbp's own later step: high from en low to T_p + T_o' after en rises
SEQ_TOL = 0.10                 # T_b and T_p after a restart within 10 % of theirs after the first start
READY_AFTER = 60e-9            # the datasheet's time after enable: vbp's step must be over by then,
                               # and each restart's settled-swing window starts no earlier
EDGE_TOL = 10e-12              # slack on the window's start (edges read at half the supply)
PRE_FROM = 10e-9              # swing before the first drop: from 10 ns after the first edge
OFF_FROM = 20e-9               # standby after running: from 20 ns after en falls to the edge

# Standby runs (en low throughout).
STANDBY_RUNS = [("1.4 V", "limits_sb_1.4.raw"), ("vdd", "limits_sb_vdd.raw")]
STANDBY_FROM = 10e-9
STATIONARY_TOL = 0.01          # standby current: the two halves of its window within 1 %


# ---------------------------------------------------------------------------------------------
# Small readers
# ---------------------------------------------------------------------------------------------

def _diff(p: m.Plot) -> np.ndarray:
    return (p.vec("v(outp)") - p.vec("v(outn)")).real


def _average(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    """Time average of y over [t_from, t_to] (uneven steps); raises on a window with no span."""
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2 or t_to <= t_from:
        raise m.MeasureError(f"window {t_from:.3e}..{t_to:.3e} s holds fewer than two points")
    tw, yw = t[sel], y[sel]
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def _supply_ma(p: m.Plot, t_from: float, t_to: float) -> float:
    """Average current drawn from vsup (mA) over the window."""
    t = p.vec("time").real
    return -1e3 * _average(t, p.vec("i(vsup)").real, t_from, t_to)


def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling times of v through level."""
    rise = m.rising_crossings(t, v, level)
    fall = m.rising_crossings(t, -v, -level)
    return rise, fall


def enable_edges(p: m.Plot) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling edges of en at half the supply; the first must be the deck's edge at
    EN_EDGE, which the disabled-state check (0 to EN_EDGE) relies on."""
    t = p.vec("time").real
    half = 0.5 * float(np.mean(p.vec("v(vdd)").real))
    rise, fall = _crossings(t, p.vec("v(en)").real, half)
    if not len(rise) or not EN_EDGE < rise[0] < EN_EDGE + 0.5e-9:
        raise m.MeasureError(f"{p.name}: en does not rise just after {EN_EDGE * 1e9:.0f} ns "
                             f"(rising edges at {np.round(rise * 1e9, 2)} ns)")
    return rise, fall


def _disabled_state(p: m.Plot, what: str) -> None:
    m.check_settled(p, 0.0, EN_EDGE, f"{what}, disabled state before the enable edge")


def swing_kept(t: np.ndarray, v: np.ndarray, t_from: float, ref_pp: float) -> float:
    """Time from t_from until v holds at least FULL_SWING_SHARE of ref_pp in every period from
    then on (time_to_full_swing's rule without its 200 mVpp floor, for a ring that held less
    than full swing to begin with). Raises when it does not, or with too few periods to tell."""
    if not ref_pp > 0.0:
        raise m.MeasureError("no swing to keep")
    return m.time_to_swing(t, v, t_from, m.FULL_SWING_SHARE * ref_pp)


def runs_to_end(t: np.ndarray, v: np.ndarray, t_from: float, t_to: float) -> None:
    """Raises unless v keeps crossing zero up to t_to: its last rising crossing in
    [t_from, t_to] lies within two median periods of t_to. (The full-swing rule judges the cycles
    between crossings only, so a ring that stops leaves no cycle to fail.)"""
    sel = (t >= t_from) & (t <= t_to)
    xs = m.rising_crossings(t[sel], v[sel])
    if len(xs) < 3:
        raise m.MeasureError(f"no oscillation in {t_from * 1e9:.1f}..{t_to * 1e9:.1f} ns")
    period = float(np.median(np.diff(xs)))
    if t_to - xs[-1] > 2.0 * period:
        raise m.MeasureError(f"the ring stops at {xs[-1] * 1e9:.1f} ns, before "
                             f"{t_to * 1e9:.1f} ns")


def _settled_pp(t: np.ndarray, v: np.ndarray, t_from: float, t_to: float) -> float:
    """Mean peak-to-peak of the whole cycles in [t_from, t_to]; raises with fewer than four."""
    sel = (t >= t_from) & (t <= t_to)
    xs = m.rising_crossings(t[sel], v[sel])
    if len(xs) < 4:
        raise m.MeasureError(f"no oscillation in {t_from * 1e9:.1f}..{t_to * 1e9:.1f} ns")
    return float(np.mean(m.cycle_pp(t[sel], v[sel], xs)))


# ---------------------------------------------------------------------------------------------
# Control outside the range and back
# ---------------------------------------------------------------------------------------------

def reference(d: str) -> tuple[dict[str, float], float]:
    """The masters' values at RETURN_CONTROL, settled and running (limits_ref.raw), and the
    ring's settled swing there (mean cycle peak-to-peak at the load, V)."""
    p = m.transient(os.path.join(d, REF_FILE))
    t = p.vec("time").real
    enable_edges(p)
    vctl = p.vec("v(vctl)").real
    if np.max(np.abs(vctl - RETURN_CONTROL)) > 1e-3:
        raise m.MeasureError(f"{REF_FILE}: control is not held at {RETURN_CONTROL} V")
    _disabled_state(p, REF_FILE)
    m.check_settled(p, REF_FROM, None, f"{REF_FILE}, window")
    ref = {line: _average(t, p.vec(MASTERS[line]).real, REF_FROM, t[-1]) for line in LINE_NAMES}
    ref_pp = _settled_pp(t, _diff(p), REF_FROM, float(t[-1]))
    try:           # the frequency is context for the log only: no figure is taken from it
        ring = f"f {m.tone(t, _diff(p), REF_FROM).f_hz / 1e9:.4f} GHz"
    except m.MeasureError as exc:
        ring = f"f not measured ({exc})"
    print(f"# reference, control {RETURN_CONTROL} V: {ring}, swing {ref_pp * 1e3:.1f} mVpp; "
          f"masters " + ", ".join(f"{MASTERS[k]} {v:.4f} V" for k, v in ref.items()), flush=True)
    return ref, ref_pp


def control_return(p: m.Plot) -> tuple[float, float]:
    """Start of the control's return (when it has moved STEP_SHARE of its step) and the control
    before it; the run must end at RETURN_CONTROL."""
    t = p.vec("time").real
    vctl = p.vec("v(vctl)").real
    v0, v1 = float(vctl[0]), float(vctl[-1])
    if abs(v1 - RETURN_CONTROL) > 1e-3 or abs(v1 - v0) < 0.1:
        raise m.MeasureError(f"{p.name}: control goes from {v0:.3f} to {v1:.3f} V, not back to "
                             f"{RETURN_CONTROL} V")
    moved = np.nonzero(np.abs(vctl - v0) >= STEP_SHARE * abs(v1 - v0))[0]
    return float(t[moved[0]]), v0


@dataclass
class Return:
    name: str
    vctl: float                 # control before the return (V)
    rests: bool
    f_hz: float | None          # None when the ring rests
    settled: bool               # the settling rule held for the window (and the disabled state)
    unsettled_why: str
    swing_v: float              # least cycle peak-to-peak in the window (or peak-to-peak at rest)
    supply_ma: float
    recover_s: float
    t_masters_s: float          # masters back within tolerance, from the return
    t_swing_s: float            # swing kept (or regained), from the return
    swing_after_v: float        # least cycle peak-to-peak from the return to the end
    offsets: dict[str, float] = field(default_factory=dict)   # across R_f at the end (V)
    taus: dict[str, float] = field(default_factory=dict)      # s, lines still moving toward
    away: list[str] = field(default_factory=list)             # lines moving away


def return_run(d: str, name: str, ref: dict[str, float], ref_pp: float) -> Return:
    fname = f"limits_{name}.raw"
    p = m.transient(os.path.join(d, fname))
    t = p.vec("time").real
    vd = _diff(p)
    enable_edges(p)
    t_ret, vctl0 = control_return(p)
    t0 = WINDOW_FROM[name]
    if t_ret <= t0:
        raise m.MeasureError(f"{fname}: control returns at {t_ret * 1e9:.1f} ns, before the window "
                             f"from {t0 * 1e9:.0f} ns")
    # Before the return: rest or oscillation.
    late = (t >= 0.5 * (t0 + t_ret)) & (t <= t_ret)
    rests = float(np.ptp(vd[late])) < REST_PP_MAX
    f_hz, settled, why = None, False, ""
    if rests:
        swing = float(np.ptp(vd[(t >= t0) & (t <= t_ret)]))
    else:
        tn = m.tone(t, vd, t0, t_ret)
        f_hz, swing = tn.f_hz, tn.vpp
        try:
            _disabled_state(p, fname)
            m.check_settled(p, t0, t_ret, f"{fname}, window before the return")
            settled = True
        except m.MeasureError as exc:
            why = str(exc)
    supply = _supply_ma(p, t0, t_ret)

    # Masters' side: back at the reference within tolerance, to the end of the run.
    t_end = float(t[-1])
    edges = np.arange(t_ret, t_end + 1e-15, MASTER_BIN)
    if len(edges) < 2:
        raise m.MeasureError(f"{fname}: the run ends at the return")
    back = {}
    for line in LINE_NAMES:
        y = p.vec(MASTERS[line]).real
        pre = _average(t, y, t0, t_ret)
        tol = max(MASTER_TOL_MIN, MASTER_TOL_SHARE * abs(pre - ref[line]))
        back[line] = t_ret
        for a, b in zip(edges[:-1], edges[1:]):
            if abs(_average(t, y, a, b) - ref[line]) > tol:
                back[line] = float(b)
    last_out = max(back.values())
    print(f"# {fname}: masters back within tolerance of their {RETURN_CONTROL} V values, from the "
          f"return: " + ", ".join(f"{MASTERS[k]} {(v - t_ret) * 1e9:.0f} ns" for k, v in back.items()),
          flush=True)
    if t_end - last_out < MASTER_HOLD:
        raise m.MeasureError(f"{fname}: the masters' side is not back within tolerance of its "
                             f"{RETURN_CONTROL} V values for the last {MASTER_HOLD * 1e9:.0f} ns "
                             f"of the run (last out at {last_out * 1e9:.1f} ns)")
    t_masters = last_out - t_ret

    # The ring's swing after the return: a ring that rested must reach full swing (against the
    # swing at the end of the run); one that ran must hold, every cycle, 90 % of the lesser of
    # its swing before the return and its settled swing at RETURN_CONTROL (it may shrink toward
    # the latter), and 200 mVpp wherever that lesser swing is full.
    if rests:
        settled_pp = _settled_pp(t, vd, t_end - 0.25 * (t_end - t_ret), t_end)
        t_swing = m.time_to_full_swing(t, vd, t_ret, settled_pp)
    else:
        target = min(_settled_pp(t, vd, t0, t_ret), ref_pp)
        keep = m.time_to_full_swing if target >= m.FULL_SWING_MIN_V else swing_kept
        t_swing = keep(t, vd, t_ret, target)
    runs_to_end(t, vd, t_ret, t_end)
    after = t >= t_ret
    xs = m.rising_crossings(t[after], vd[after])
    swing_after = float(np.min(m.cycle_pp(t[after], vd[after], xs)))

    # Lines at the end: offset across each R_f, and where the ring side goes.
    w0 = t_end - END_WINDOW
    offsets = m.line_offsets(p, w0, None)
    taus, away = {}, []
    sel = t >= w0
    for line in LINE_NAMES:
        off = offsets[line]
        if abs(off) < m.SETTLE_MAX_V:
            continue
        slope = float(np.polyfit(t[sel] - w0, p.vec(RING_SIDE[line]).real[sel], 1)[0])
        if slope * off > 0:
            taus[line] = off / slope
        else:
            away.append(line)
    return Return(name, vctl0, rests, f_hz, settled, why, swing, supply, max(t_masters, t_swing),
                  t_masters, t_swing, swing_after, offsets, taus, away)


def _suffix(name: str) -> str:
    return name[3:]            # "ctl0" -> "0", "ctlvdd" -> "vdd"


def post_returns(d: str) -> list[Return]:
    ref, ref_pp = reference(d)
    runs = [return_run(d, name, ref, ref_pp) for name in RETURN_RUNS]
    for r in runs:
        s = _suffix(r.name)
        state = "rests" if r.rests else f"oscillates at {r.f_hz / 1e9:.4f} GHz"
        print(f"# control {r.vctl:.2f} V: {state}, swing {r.swing_v * 1e3:.1f} mVpp, supply "
              f"{r.supply_ma:.2f} mA; after the return to {RETURN_CONTROL} V: masters back in "
              f"{r.t_masters_s * 1e9:.1f} ns, swing kept from {r.t_swing_s * 1e9:.1f} ns, least "
              f"swing {r.swing_after_v * 1e3:.1f} mVpp; across R_f at the end: " + ", ".join(
                  f"{k} {v * 1e3:+.2f} mV" for k, v in r.offsets.items()), flush=True)
        m.emit(f"rests_ctl{s}", 1 if r.rests else 0)
        if not r.rests:
            if r.settled:
                m.emit(f"f_ctl{s}_ghz", r.f_hz / 1e9)
            else:
                print(f"# control {r.vctl:.2f} V: frequency not settled: {r.unsettled_why}", flush=True)
                m.emit(f"f_ctl{s}_unsettled_ghz", r.f_hz / 1e9)
        m.emit(f"swing_ctl{s}_mvpp", r.swing_v * 1e3)
        m.emit(f"swing_ret_ctl{s}_mvpp", r.swing_after_v * 1e3)
        m.emit(f"i_ctl{s}_ma", r.supply_ma)
        m.emit(f"recover_ctl{s}_ns", r.recover_s * 1e9)
    m.emit("line_offset_after_return_mv",
           1e3 * abs(m.worst_abs([v for r in runs for v in r.offsets.values()])))
    away = [f"{r.name}:{line}" for r in runs for line in r.away]
    if away:
        print("# lines moving away from their value: " + ", ".join(away), flush=True)
    m.emit("lines_away", len(away))
    taus = [v for r in runs for v in r.taus.values()]
    if taus:
        tau = m.worst_max(taus)
        m.emit("line_tau_max_us", tau * 1e6)
        m.emit("ctl_bw_khz", 1e-3 / (2.0 * np.pi * tau))
    return runs


# ---------------------------------------------------------------------------------------------
# Enable dropped and raised while running
# ---------------------------------------------------------------------------------------------

def bypass_time(p: m.Plot, rise: float, t_to: float) -> float:
    """T_b after the enable edge at rise: until lfilt's bypass control falls through half the
    supply (the filter capacitor reconnected, the bypass open); raises if it does not by t_to."""
    t = p.vec("time").real
    half = 0.5 * float(np.mean(p.vec("v(vdd)").real))
    _, fall = _crossings(t, p.vec(BYPASS).real, half)
    after = fall[(fall > rise) & (fall < t_to)]
    if not len(after):
        raise m.MeasureError(f"{p.name}: the bypass does not open between "
                             f"{rise * 1e9:.1f} and {t_to * 1e9:.1f} ns")
    return float(after[0] - rise)


def vbp_step(p: m.Plot, rise: float, t_to: float) -> float:
    """T_p + T_o' after the enable edge at rise, from vbp's bypass control bypp: high at the edge
    (reset while en was low), falling once after it, before READY_AFTER from the edge and before
    t_to, and low from then to t_to. Raises otherwise."""
    t = p.vec("time").real
    half = 0.5 * float(np.mean(p.vec("v(vdd)").real))
    bypp = p.vec(BYPASS_P).real
    if float(np.interp(rise, t, bypp)) < half:
        raise m.MeasureError(f"{p.name}: vbp's bypass control is low at the enable edge "
                             f"({rise * 1e9:.1f} ns): its step was not reset while en was low")
    up, down = _crossings(t, bypp, half)
    down = down[(down > rise) & (down < t_to)]
    if not len(down):
        raise m.MeasureError(f"{p.name}: vbp's bypass does not open between {rise * 1e9:.1f} and "
                             f"{t_to * 1e9:.1f} ns")
    if len(down) > 1 or np.any((up > down[0]) & (up < t_to)):
        raise m.MeasureError(f"{p.name}: vbp's bypass control moves again after it falls at "
                             f"{down[0] * 1e9:.1f} ns, before {t_to * 1e9:.1f} ns")
    t_p = float(down[0] - rise)
    if t_p >= READY_AFTER:
        raise m.MeasureError(f"{p.name}: vbp's bypass opens {t_p * 1e9:.1f} ns after the edge, not "
                             f"before {READY_AFTER * 1e9:.0f} ns")
    return t_p


def high_while_low(p: m.Plot, t_from: float, t_to: float, what: str) -> None:
    """vbp's bypass control must not fall while en is low (t_from to t_to, en's edges)."""
    t = p.vec("time").real
    half = 0.5 * float(np.mean(p.vec("v(vdd)").real))
    _, down = _crossings(t, p.vec(BYPASS_P).real, half)
    if np.any((down > t_from) & (down < t_to)):
        raise m.MeasureError(f"{p.name}: vbp's bypass control falls while en is low ({what})")


@dataclass
class Restarts:
    times: list[float] = field(default_factory=list)
    stuck: int = 0
    t_b: list[float] = field(default_factory=list)
    t_p: list[float] = field(default_factory=list)
    seq_faults: int = 0
    standby_ma: list[tuple[str, float]] = field(default_factory=list)


def restart_file(path: str, vctl: float, out: Restarts) -> None:
    """The two restarts of one enable-drop run; adds to out. File-level faults raise (the caller
    counts both restarts stuck); a restart that fails is counted here."""
    name = os.path.basename(path)
    p = m.transient(path)
    t = p.vec("time").real
    t_end = float(t[-1])
    rise, fall = enable_edges(p)
    if len(rise) != 3 or len(fall) != 2 or not (rise[0] < fall[0] < rise[1] < fall[1] < rise[2]):
        raise m.MeasureError(f"{name}: expected en up, down, up, down, up; rising "
                             f"{np.round(rise * 1e9, 2)} ns, falling {np.round(fall * 1e9, 2)} ns")
    _disabled_state(p, name)
    t_b0 = bypass_time(p, rise[0], fall[0])
    offs = [float(rise[k + 1] - fall[k]) for k in (0, 1)]
    if not offs[0] < t_b0 < offs[1]:
        raise m.MeasureError(f"{name}: off times {offs[0] * 1e9:.1f} and {offs[1] * 1e9:.1f} ns do "
                             f"not bracket T_b = {t_b0 * 1e9:.1f} ns: unverified")
    # vbp's step after the first start: bypp high from t = 0 (the disabled state) to the edge,
    # then over before READY_AFTER and before the first drop.
    high_while_low(p, 0.0, float(rise[0]), "before the first edge")
    t_p0 = vbp_step(p, float(rise[0]), float(fall[0]))
    out.t_b.append(t_b0)
    out.t_p.append(t_p0)
    diff = _diff(p)
    stage1 = (p.vec("v(xdut.o1p)") - p.vec("v(xdut.o1n)")).real
    pre_pp = _settled_pp(t, diff, rise[0] + PRE_FROM, fall[0])
    ends = [float(fall[1]), t_end]
    for k, label in ((0, "short"), (1, "long")):
        edge, seg_end = float(rise[k + 1]), ends[k]
        what = f"{name}, restart after the {label} drop ({offs[k] * 1e9:.1f} ns off)"
        try:
            apart = float(np.interp(edge, t, stage1))
            if abs(apart) < m.KICK_APART_MIN_V:
                raise m.MeasureError(f"|o1p - o1n| = {abs(apart):.3f} V at the edge, below "
                                     f"{m.KICK_APART_MIN_V} V: unverified")
            runs_to_end(t, diff, edge, seg_end)
            seg = t <= seg_end
            w_from = seg_end - 0.25 * (seg_end - edge)
            if w_from < edge + READY_AFTER - EDGE_TOL:
                raise m.MeasureError(f"the segment's settled-swing window starts "
                                     f"{(w_from - edge) * 1e9:.1f} ns after the edge, before "
                                     f"{READY_AFTER * 1e9:.0f} ns: unverified")
            settled_pp = _settled_pp(t, diff, w_from, seg_end)
            if settled_pp < m.FULL_SWING_SHARE * pre_pp:
                raise m.MeasureError(f"settles at {settled_pp * 1e3:.1f} mVpp against "
                                     f"{pre_pp * 1e3:.1f} mVpp before the drop")
            ts = m.time_to_full_swing(t[seg], diff[seg], edge, settled_pp)
        except m.MeasureError as exc:
            out.stuck += 1
            print(f"# {what}: counted stuck: {exc}", flush=True)
            continue
        out.times.append(ts)
        try:
            t_b = bypass_time(p, edge, seg_end)
            if abs(t_b - t_b0) > SEQ_TOL * t_b0:
                raise m.MeasureError(f"T_b {t_b * 1e9:.1f} ns against {t_b0 * 1e9:.1f} ns after "
                                     f"the first start")
            # vbp's step runs again: bypp rises while en is low and stays high to the edge,
            # then falls once, before READY_AFTER, as after the first start.
            high_while_low(p, float(fall[k]), edge, f"the {label} drop")
            t_p = vbp_step(p, edge, seg_end)
            if abs(t_p - t_p0) > SEQ_TOL * t_p0:
                raise m.MeasureError(f"vbp's T_p + T_o' {t_p * 1e9:.1f} ns against "
                                     f"{t_p0 * 1e9:.1f} ns after the first start")
        except m.MeasureError as exc:
            out.seq_faults += 1
            print(f"# {what}: sequence fault: {exc}", flush=True)
            t_b = t_p = float("nan")
        print(f"# {what}: full swing after {ts * 1e9:.2f} ns, T_b {t_b * 1e9:.1f} ns, vbp's "
              f"T_p + T_o' {t_p * 1e9:.1f} ns", flush=True)
    # Standby after running: the long off time, from OFF_FROM after en falls.
    a, b = float(fall[1]) + OFF_FROM, float(rise[2])
    out.standby_ma.append((f"after running, control {vctl:.1f} V", _stationary_ma(p, a, b, name)))


def _stationary_ma(p: m.Plot, a: float, b: float, what: str) -> float:
    """Average supply current (mA) over [a, b], whose halves must agree within STATIONARY_TOL."""
    mid = 0.5 * (a + b)
    i1, i2 = _supply_ma(p, a, mid), _supply_ma(p, mid, b)
    if abs(i2 - i1) > STATIONARY_TOL * max(abs(i1), abs(i2)):
        raise m.MeasureError(f"{what}: supply current with en low not stationary "
                             f"({i1:.4f} then {i2:.4f} mA)")
    return _supply_ma(p, a, b)


def post_restarts(d: str) -> Restarts:
    out = Restarts()
    for v in RESTART_CONTROLS:
        name = f"limits_en_{tag(v)}.raw"
        try:
            restart_file(os.path.join(d, name), v, out)
        except m.MeasureError as exc:
            out.stuck += 2
            print(f"# {name}: both restarts counted stuck: {exc}", flush=True)
    expected = 2 * len(RESTART_CONTROLS)
    print(f"# {expected - out.stuck} of {expected} restarts reached full swing", flush=True)
    m.emit("restart_stuck", out.stuck)
    if out.times:
        m.emit("t_restart_ns", 1e9 * m.worst_max(out.times))
    if out.t_b:
        m.emit("t_b_ns", 1e9 * m.worst_min(out.t_b))
    if out.t_p:
        m.emit("t_p_ns", 1e9 * m.worst_max(out.t_p))
    m.emit("seq_faults", out.seq_faults)
    return out


# ---------------------------------------------------------------------------------------------
# Standby
# ---------------------------------------------------------------------------------------------

def standby_run(d: str, name: str) -> float:
    p = m.transient(os.path.join(d, name))
    t = p.vec("time").real
    vdd = float(np.mean(p.vec("v(vdd)").real))
    if float(np.max(p.vec("v(en)").real)) > 0.1 * vdd:
        raise m.MeasureError(f"{name}: en is not held low")
    if t[-1] <= STANDBY_FROM:
        raise m.MeasureError(f"{name}: the run ends before {STANDBY_FROM * 1e9:.0f} ns")
    return _stationary_ma(p, STANDBY_FROM, float(t[-1]), name)


def post_standby(d: str, after_running: list[tuple[str, float]]) -> None:
    currents = [(f"en low throughout, control {what}", standby_run(d, name))
                for what, name in STANDBY_RUNS] + after_running
    for what, i in currents:
        print(f"# standby, {what}: {i:.3f} mA", flush=True)
    m.emit("standby_ma", m.worst_max([i for _, i in currents]))


# ---------------------------------------------------------------------------------------------

def post_limits(d: str) -> None:
    restarts = post_restarts(d)
    post_returns(d)
    post_standby(d, restarts.standby_ma)


def main(argv: list[str]) -> int:
    return m.post_main(argv, "raksrc.limits", post_limits)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
