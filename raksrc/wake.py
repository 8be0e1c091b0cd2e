"""Post step of the wake bench (benches/wake.sp, design review R9): the bias lines ready at enable
from any prior state.

Command entry: ``python3 -m raksrc.wake`` in the run folder's environment (signoff's post step sets
SIGNOFF_DIR). Every figure is measured here from the raw files the deck wrote.

The deck's runs: four power-ups (supply and iref ramped from 0, en raised 100 or 300 ns after the
ramp, control 0.2 or 1.4 V) and two control steps made while disabled (0.2 to 1.4 V and back, en
raised 200 ns after the step). For each run:

- a power-up must start unpowered: every saved node within UNPOWERED_MAX_V of 0 at t = 0 (the
  operating point of the deck is the unpowered block, not a settled one);
- the settling rule (measure.line_offsets: every line-filter resistor below 0.5 mV on average)
  over the frequency window, from READY_AFTER after the enable edge (the time the datasheet
  states) to the end of the run; and, since a line whose bypass is still closed shows no voltage
  across its resistor however far its master has to go, every master's average over the second
  half of the window within 0.5 mV of its average over the first half (MASTER_DRIFT_MAX_V); a run
  that fails either counts in wake_settle_fault;
- stage 1 held apart (|o1p - o1n| >= measure.KICK_APART_MIN_V) at the enable edge and when its
  tail current (the ammeter copy, i(vtail)) first reaches half its final value; the least of
  these is wake_apart_mv; a run where it cannot be read counts in wake_stuck;
- the ring at full swing (measure.time_to_full_swing from the edge) and its frequency settled
  over the window (measure.tone: ten cycles, halves agreeing); a run that does not get there is
  stuck (wake_stuck).

Four more runs repeat the events with en low throughout (wake_rd_*): the masters' side of each
line, with C_f on it, must reach its final value (the average over the last END_WINDOW, whose
halves must agree within STATIONARY_TOL_V) to within READY_TOL_V; the time from the event (the
end of the supply ramp, or the control step) until it stays there is the least en-low time,
printed as wake_ready_pu_ns (power-up) and wake_ready_step_ns (control step), worst of the two.
READY_TOL_V is half the settling rule's 0.5 mV: the other half is left to the start-up sequence.
A reference run whose masters have not settled by its end gives no such figure (the post step
prints that, with the run, as 'not measured'); the rows, taken from the enabled runs, stand.

The runs that end at the same control (two power-ups and one step) must agree on the frequency:
wake_f_spread_pct is the largest spread, (max - min) / min, over the two control ends.
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass

import numpy as np

from raksrc import measure as m

READY_AFTER = 60e-9          # the datasheet's settling time after enable (every bench's window)
MASTER_DRIFT_MAX_V = m.SETTLE_MAX_V   # a master's halves over the window
UNPOWERED_MAX_V = 0.010      # every saved node at t = 0 of a power-up run
EN_HALF = 0.5                # share of the supply at which en counts as risen
# run name -> (final control V, power-up)
RUNS = {
    "pu_0.2_100": (0.2, True),
    "pu_0.2_300": (0.2, True),
    "pu_1.4_100": (1.4, True),
    "pu_1.4_300": (1.4, True),
    "st_up": (1.4, False),
    "st_dn": (0.2, False),
}
# en held low: event -> time at which the event ends (s)
READY_RUNS = {"rd_pu_0.2": 60e-9, "rd_pu_1.4": 60e-9, "rd_st_up": 21e-9, "rd_st_dn": 21e-9}
READY_TOL_V = 0.5 * m.SETTLE_MAX_V
END_WINDOW = 0.5e-6
STATIONARY_TOL_V = 0.05e-3
TAIL_CURRENT = "i(vtail)"
VOLTAGES = ["v(outp)", "v(outn)", "v(vdd)", "v(en)", "v(xdut.o1p)", "v(xdut.o1n)",
            "v(xdut.vbnm)", "v(xdut.vbn)", "v(xdut.vblm)", "v(xdut.vbl)", "v(xdut.vbpm)",
            "v(xdut.vbp)"]


def _diff(p: m.Plot) -> np.ndarray:
    return (p.vec("v(outp)") - p.vec("v(outn)")).real


def _mean(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Time average of y over [a, b] (trapezoids on the samples inside)."""
    sel = (t >= a) & (t <= b)
    if np.count_nonzero(sel) < 2:
        raise m.MeasureError(f"window {a:.3e}..{b:.3e} s holds fewer than two points")
    tw, yw = t[sel], y[sel]
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def enable_edge(p: m.Plot) -> float:
    """Time at which en rises through half the final supply; exactly one rising edge."""
    t = p.vec("time").real
    en = p.vec("v(en)").real
    half = EN_HALF * float(p.vec("v(vdd)").real[-1])
    xs = m.rising_crossings(t, en, half)
    if len(xs) != 1:
        raise m.MeasureError(f"{p.name}: {len(xs)} rising edges of en, expected one")
    return float(xs[0])


@dataclass
class Run:
    name: str
    vctl: float
    edge: float
    settled: bool
    offsets: dict[str, float]
    drifts: dict[str, float]   # second-half minus first-half average of each master (V)
    apart_v: float | None      # least |o1p - o1n| at the edge and at half tail current
    stuck: str                 # empty when the ring reached full swing and a settled frequency
    f_hz: float | None
    t_full: float | None


def wake_run(d: str, name: str, vctl: float, powerup: bool) -> Run:
    fname = f"wake_{name}.raw"
    p = m.transient(os.path.join(d, fname))
    t = p.vec("time").real
    if powerup:
        worst = max(abs(float(p.vec(v).real[0])) for v in VOLTAGES)
        if worst > UNPOWERED_MAX_V:
            raise m.MeasureError(f"{fname}: a node is at {worst:.3f} V at t = 0: the run does not "
                                 f"start unpowered")
    vc = p.vec("v(vctl)").real
    if abs(float(vc[-1]) - vctl) > 1e-3:
        raise m.MeasureError(f"{fname}: control ends at {float(vc[-1]):.3f} V, not {vctl} V")
    edge = enable_edge(p)
    t0 = edge + READY_AFTER
    # The settling rule from READY_AFTER to the end of the run.
    offsets = m.line_offsets(p, t0, None)
    t1 = 0.5 * (t0 + float(t[-1]))
    drifts = {}
    for line, master, _ in m.FILTER_LINES:
        y = p.vec(master).real
        drifts[line] = _mean(t, y, t1, float(t[-1])) - _mean(t, y, t0, t1)
    settled = (all(abs(v) < m.SETTLE_MAX_V for v in offsets.values())
               and all(abs(v) < MASTER_DRIFT_MAX_V for v in drifts.values()))
    # Stage 1 apart at the edge and at half tail current.
    stage1 = (p.vec("v(xdut.o1p)") - p.vec("v(xdut.o1n)")).real
    apart, stuck, f_hz, t_full = None, "", None, None
    try:
        itail = p.vec(TAIL_CURRENT).real
        final = float(np.mean(itail[t >= t0]))
        t_half = m.first_reach(t, itail, 0.5 * final, edge)
        apart = min(abs(float(np.interp(w, t, stage1))) for w in (edge, t_half))
        print(f"# {fname}: |o1p - o1n| {abs(float(np.interp(edge, t, stage1))) * 1e3:.1f} mV at the "
              f"edge, {abs(float(np.interp(t_half, t, stage1))) * 1e3:.1f} mV at half tail current "
              f"({(t_half - edge) * 1e9:.2f} ns after it)", flush=True)
        vd = _diff(p)
        tn = m.tone(t, vd, t0)
        f_hz = tn.f_hz
        t_full = m.time_to_full_swing(t, vd, edge, tn.vpp)
    except m.MeasureError as exc:
        stuck = str(exc)
    return Run(name, vctl, edge, settled, offsets, drifts, apart, stuck, f_hz, t_full)


class NotSettled(m.MeasureError):
    """A reference run whose masters have not settled by its end: its ready time is longer than
    the run, so it has no figure."""


def ready_time(d: str, name: str, t_event: float) -> float:
    """Time (s) from t_event until every master stays within READY_TOL_V of its final value;
    NotSettled when a master still moves, or leaves the band, at the end of the run."""
    fname = f"wake_{name}.raw"
    p = m.transient(os.path.join(d, fname))
    t = p.vec("time").real
    vdd = float(p.vec("v(vdd)").real[-1])
    if float(np.max(p.vec("v(en)").real)) > 0.1 * vdd:
        raise m.MeasureError(f"{fname}: en is not held low")
    t_end = float(t[-1])
    a, mid = t_end - END_WINDOW, t_end - 0.5 * END_WINDOW
    last = t_event
    for line, master, _ in m.FILTER_LINES:
        y = p.vec(master).real
        h1, h2 = _mean(t, y, a, mid), _mean(t, y, mid, t_end)
        if abs(h2 - h1) > STATIONARY_TOL_V:
            raise NotSettled(f"{fname}: {master} still moves at the end of the run "
                                 f"({(h2 - h1) * 1e3:+.3f} mV between the halves of the last "
                                 f"{END_WINDOW * 1e9:.0f} ns)")
        final = _mean(t, y, a, t_end)
        out = np.nonzero(np.abs(y - final) >= READY_TOL_V)[0]
        if len(out) and t[out[-1]] >= a:
            raise NotSettled(f"{fname}: {master} leaves {READY_TOL_V * 1e3:.2f} mV of its "
                                 f"final value inside the last {END_WINDOW * 1e9:.0f} ns")
        t_line = float(t[out[-1]]) if len(out) else t_event
        print(f"# {fname}: {master} within {READY_TOL_V * 1e3:.2f} mV of {final:.4f} V from "
              f"{(t_line - t_event) * 1e9:.0f} ns after the event", flush=True)
        last = max(last, t_line)
    return last - t_event


def post_wake(d: str) -> None:
    runs, faults, stuck = [], 0, 0
    for name, (vctl, powerup) in RUNS.items():
        r = wake_run(d, name, vctl, powerup)
        runs.append(r)
        lines = ", ".join(f"{k} {v * 1e3:+.3f} mV (master drift {r.drifts[k] * 1e3:+.3f})"
                          for k, v in r.offsets.items())
        state = (f"f {r.f_hz / 1e9:.4f} GHz, full swing {r.t_full * 1e9:.2f} ns after the edge"
                 if not r.stuck else f"stuck: {r.stuck}")
        print(f"# wake_{name}: en at {r.edge * 1e9:.1f} ns, control {vctl} V; across R_f from "
              f"{(r.edge + READY_AFTER) * 1e9:.0f} ns: {lines}"
              f"{'' if r.settled else ' (settling rule failed)'}; {state}", flush=True)
        if not r.settled:
            faults += 1
        if r.stuck or r.apart_v is None:
            stuck += 1
    m.emit("wake_settle_fault", faults)
    m.emit("wake_stuck", stuck)
    m.emit("wake_line_mv", 1e3 * abs(m.worst_abs([v for r in runs for v in r.offsets.values()])))
    m.emit("wake_drift_mv", 1e3 * abs(m.worst_abs([v for r in runs for v in r.drifts.values()])))
    aparts = [r.apart_v for r in runs if r.apart_v is not None]
    if aparts:
        m.emit("wake_apart_mv", 1e3 * m.worst_min(aparts))
    spreads = []
    for vctl in sorted({v for v, _ in RUNS.values()}):
        f = [r.f_hz for r in runs if r.vctl == vctl and r.f_hz is not None]
        if len(f) == sum(1 for v, _ in RUNS.values() if v == vctl):
            print(f"# control {vctl} V: " + " / ".join(f"{x / 1e9:.4f}" for x in f) + " GHz",
                  flush=True)
            spreads.append(100.0 * (max(f) - min(f)) / min(f))
    if len(spreads) == 2:
        m.emit("wake_f_spread_pct", m.worst_max(spreads))
    # The least en-low times are datasheet figures, not rows: a reference run whose masters are
    # still moving at its end gives no figure (printed plainly, naming the run and the master),
    # and the rows above stand. A missing or malformed run still fails the step.
    for figure, kind in (("wake_ready_pu_ns", "_pu_"), ("wake_ready_step_ns", "_st_")):
        times, short = [], []
        for name, t_ev in READY_RUNS.items():
            if kind not in name:
                continue
            try:
                times.append(ready_time(d, name, t_ev))
            except NotSettled as exc:
                short.append(f"{exc}")
        if short:
            print(f"# {figure}: not measured: " + "; ".join(short), flush=True)
        else:
            m.emit(figure, 1e9 * m.worst_max(times))


def main(argv: list[str]) -> int:
    return m.post_main(argv, "raksrc.wake", post_wake)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
