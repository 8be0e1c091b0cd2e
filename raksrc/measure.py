"""Measurements of raksrc from ngspice raw files.

Product code: the benches' post steps (raksrc.benches, ``python3 -m raksrc.benches BENCH``) call
it, and it prints figures as ``name = number``. Every function raises MeasureError where a figure cannot
be trusted, so that the bench fails instead of printing a figure that passes by accident:

- an empty or truncated raw file, an unknown vector;
- fewer than 10 cycles in the measuring window;
- first- and second-half frequencies apart by more than 0.3 %, or amplitudes by more than 2 %
  (the run has not settled);
- a NaN fed to any worst-case pick;
- a loop gain with no unity-gain crossing, or with several;
- a bias line not settled: the average voltage across any line-filter resistor (lfilt's R_f on
  vbn, vbl, vbp) over the measuring window at or above 0.5 mV, or either end of one not saved
  (second review of the plan, case 1). The same rule checks the disabled state that a run
  starts from, before the enable edge.

Frequency comes from interpolated rising zero crossings of the differential output at the load.
Full swing: counted from the ring's first transition after the enable edge (a zero crossing from
beyond a quarter of the full-swing peak-to-peak on one side to beyond it on the other, so a level
held after the edge is no swing), the output holds at least 90 % of its settled peak-to-peak (and
at least 200 mVpp) in every period from then on.
"""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

MIN_CYCLES = 10
HALF_FREQ_TOL = 0.003      # first against second half of the window: 0.3 %
HALF_AMP_TOL = 0.02        # 2 %
FULL_SWING_SHARE = 0.90    # of the settled peak-to-peak
FULL_SWING_MIN_V = 0.200   # and never less than 200 mVpp
# A transition swings the output from beyond a quarter of the full-swing peak-to-peak on one side
# of zero to beyond it on the other: half of a full-swing period's amplitude, so every full-swing
# period (even one offset by a fifth of its swing) holds two transitions, while a level held after
# the enable edge or a disabled output's noise holds none.
TRANSITION_SHARE = 0.25
KICK_APART_MIN_V = 0.200   # stage 1 driven apart at the enable edge (design review DR9)
SETTLE_MAX_V = 0.5e-3      # a line counts as settled below 0.5 mV across its filter resistor
# The line filters' resistors as the benches save them: line, master end, ring end (nets of the
# top cell raksrc, instance xdut in every bench).
FILTER_LINES = (("vbn", "v(xdut.vbnm)", "v(xdut.vbn)"),
                ("vbl", "v(xdut.vblm)", "v(xdut.vbl)"),
                ("vbp", "v(xdut.vbpm)", "v(xdut.vbp)"))


class MeasureError(Exception):
    """A figure that cannot be trusted; the bench must fail."""


# ---------------------------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------------------------

@dataclass
class Plot:
    name: str
    names: list[str]
    data: np.ndarray           # (points, variables), float or complex

    def vec(self, name: str) -> np.ndarray:
        key = name.lower()
        for i, n in enumerate(self.names):
            if n.lower() == key:
                return self.data[:, i]
        raise MeasureError(f"vector {name!r} not in plot {self.name!r} (has {self.names})")


def read_raw(path: str) -> list[Plot]:
    """Read every plot of an ngspice raw file, binary or ASCII; raise on anything short."""
    try:
        blob = open(path, "rb").read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc})") from exc
    if not blob.strip():
        raise MeasureError(f"{path}: empty raw file")
    plots = []
    pos = 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        plot, pos = _read_plot(blob, pos, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def _read_plot(blob: bytes, pos: int, path: str) -> tuple[Plot, int]:
    header = {}
    names: list[str] = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: truncated header")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            try:
                nvars = int(header["no. variables"])
            except (KeyError, ValueError) as exc:
                raise MeasureError(f"{path}: no variable count before the variables") from exc
            for _ in range(nvars):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise MeasureError(f"{path}: truncated variable list")
                fields = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
        elif line.strip():
            raise MeasureError(f"{path}: unparsed header line {line!r}")
    try:
        npoints = int(header["no. points"])
        nvars = int(header["no. variables"])
    except (KeyError, ValueError) as exc:
        raise MeasureError(f"{path}: header lacks point or variable count") from exc
    if npoints <= 0 or nvars <= 0 or len(names) != nvars:
        raise MeasureError(f"{path}: {npoints} points, {nvars} variables: nothing to read")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1
    if binary:
        nbytes = npoints * nvars * width * 8
        if len(blob) - pos < nbytes:
            raise MeasureError(f"{path}: truncated: {len(blob) - pos} of {nbytes} data bytes")
        raw = np.frombuffer(blob[pos:pos + nbytes], dtype="<f8").copy()
        pos += nbytes
        raw = raw.reshape(npoints, nvars * width)
        data = raw[:, 0::2] + 1j * raw[:, 1::2] if is_complex else raw
    else:
        data = np.empty((npoints, nvars), dtype=complex if is_complex else float)
        tokens = []
        # Each point: an index, then nvars values (complex as "re,im").
        need = npoints * (nvars + 1)
        while len(tokens) < need:
            if pos >= len(blob):
                raise MeasureError(f"{path}: truncated: {len(tokens)} of {need} values")
            end = blob.find(b"\n", pos)
            if end < 0:
                end = len(blob)
            line = blob[pos:end].decode("latin-1").strip()
            pos = end + 1
            if not line:
                continue
            if line[0].isalpha():
                raise MeasureError(f"{path}: truncated: {len(tokens)} of {need} values")
            tokens.extend(line.split())
        for p in range(npoints):
            row = tokens[p * (nvars + 1):(p + 1) * (nvars + 1)]
            for v in range(nvars):
                data[p, v] = _value(row[v + 1], is_complex, path)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values in the data")
    return Plot(header.get("plotname", ""), names, data), pos


def _value(token: str, is_complex: bool, path: str):
    try:
        if is_complex:
            re, im = token.split(",")
            return complex(float(re), float(im))
        return float(token)
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsed value {token!r}") from exc


def transient(path: str) -> Plot:
    """The single transient plot of a raw file."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: {len(plots)} plots, expected one")
    t = plots[0].vec("time").real
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return plots[0]


# ---------------------------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------------------------

def rising_crossings(t: np.ndarray, v: np.ndarray, level: float = 0.0) -> np.ndarray:
    """Times at which v rises through level, linearly interpolated."""
    below = v[:-1] < level
    above = v[1:] >= level
    idx = np.nonzero(below & above)[0]
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Tone:
    f_hz: float
    vpp: float
    duty: float                # share of the period with v > 0
    cycles: int
    t_a: float                 # first and last rising zero crossing of the window: the
    t_b: float                 # whole cycles that the figures above are taken over


def tone(t: np.ndarray, v: np.ndarray, t_from: float, t_to: float | None = None) -> Tone:
    """Frequency, peak-to-peak and duty of a settled oscillation in [t_from, t_to].

    Raises if the window holds fewer than 10 cycles, or if its halves disagree (not settled)."""
    t_to = t[-1] if t_to is None else t_to
    if t_to > t[-1] * (1 + 1e-9) or t_from >= t_to:
        raise MeasureError(f"window {t_from:.3e}..{t_to:.3e} s lies beyond the run ({t[-1]:.3e} s)")
    sel = (t >= t_from) & (t <= t_to)
    tw, vw = t[sel], v[sel]
    if np.any(np.isnan(vw)):
        raise MeasureError("NaN in the waveform")
    xs = rising_crossings(tw, vw)
    cycles = len(xs) - 1
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{max(cycles, 0)} cycles in the window, need {MIN_CYCLES}")
    periods = np.diff(xs)
    half = cycles // 2
    f1 = half / (xs[half] - xs[0])
    f2 = (cycles - half) / (xs[-1] - xs[half])
    if abs(f2 - f1) > HALF_FREQ_TOL * max(f1, f2):
        raise MeasureError(f"not settled: halves at {f1 / 1e9:.5g} and {f2 / 1e9:.5g} GHz")
    pp = cycle_pp(tw, vw, xs)
    a1, a2 = float(np.mean(pp[:half])), float(np.mean(pp[half:]))
    if abs(a2 - a1) > HALF_AMP_TOL * max(a1, a2):
        raise MeasureError(f"not settled: halves at {a1 * 1e3:.4g} and {a2 * 1e3:.4g} mVpp")
    f = cycles / (xs[-1] - xs[0])
    high = _time_above(tw, vw, xs[0], xs[-1])
    return Tone(f, float(np.min(pp)), high / (xs[-1] - xs[0]), cycles, float(xs[0]), float(xs[-1]))


def line_offsets(plot: Plot, t_from: float, t_to: float | None = None) -> dict[str, float]:
    """Average voltage (V) across each line-filter resistor over [t_from, t_to] (to the end of
    the run when t_to is None); raises if an end is not saved or the window is not in the run."""
    t = plot.vec("time").real
    t_to = t[-1] if t_to is None else t_to
    if t_from < t[0] or t_to > t[-1] * (1 + 1e-9) or t_from >= t_to:
        raise MeasureError(f"line window {t_from:.3e}..{t_to:.3e} s is not inside the run "
                           f"({t[0]:.3e}..{t[-1]:.3e} s)")
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"line window {t_from:.3e}..{t_to:.3e} s holds fewer than two points")
    tw = t[sel]
    out = {}
    for line, master, ring in FILTER_LINES:
        d = (plot.vec(master).real - plot.vec(ring).real)[sel]
        if np.any(np.isnan(d)):
            raise MeasureError(f"NaN across the {line} filter resistor")
        out[line] = float(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))
    return out


def check_settled(plot: Plot, t_from: float, t_to: float | None = None, what: str = "") -> dict[str, float]:
    """The settling rule: every line's average voltage across its filter resistor over the
    window below SETTLE_MAX_V, or MeasureError naming the line. Returns the averages."""
    offsets = line_offsets(plot, t_from, t_to)
    for line, v in offsets.items():
        if not abs(v) < SETTLE_MAX_V:
            raise MeasureError(f"{what or plot.name}: line {line} not settled, {v * 1e3:+.3f} mV "
                               f"across its filter resistor over {t_from:.3e}.."
                               f"{t_to if t_to is not None else plot.vec('time').real[-1]:.3e} s "
                               f"(limit {SETTLE_MAX_V * 1e3:.1f} mV)")
    return offsets


def cycle_pp(t: np.ndarray, v: np.ndarray, xs: np.ndarray) -> np.ndarray:
    """Peak-to-peak of each cycle between successive crossing times."""
    idx = np.searchsorted(t, xs)
    return np.array([np.ptp(v[a:b + 1]) for a, b in zip(idx[:-1], idx[1:])])


def _time_above(t: np.ndarray, v: np.ndarray, ta: float, tb: float) -> float:
    """Time in [ta, tb] during which v > 0, with linear interpolation between samples."""
    grid = np.linspace(ta, tb, max(20 * len(t), 20000))
    return float(np.mean(np.interp(grid, t, v) > 0) * (tb - ta))


def first_reach(t: np.ndarray, v: np.ndarray, level: float, t_from: float) -> float:
    """First time at or after t_from when v reaches level (interpolated); raises if it never does
    or if v is not finite there."""
    if not np.isfinite(level) or not np.all(np.isfinite(v)):
        raise MeasureError("first_reach: level or waveform is not finite")
    after = np.nonzero((t >= t_from) & (v >= level))[0]
    if not len(after):
        raise MeasureError(f"the waveform never reaches {level:.4g} after {t_from * 1e9:.2f} ns")
    i = int(after[0])
    if i == 0 or t[i - 1] < t_from or v[i - 1] >= level:
        return float(max(t[i], t_from))
    return float(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))


def transitions(t: np.ndarray, v: np.ndarray, h: float) -> np.ndarray:
    """Times of the transitions of v with hysteresis h: zero crossings that carry v from at or
    below -h to at or above +h or back, each timed at the last zero crossing (interpolated) before
    v reaches the far side; they alternate in direction. The first excursion beyond +-h only sets
    the state: a level that v steps to and holds is no transition, whatever its sign, and neither
    is anything that stays inside +-h (a disabled output's noise)."""
    side = np.where(v >= h, 1, np.where(v <= -h, -1, 0))
    marks = np.nonzero(side)[0]
    sm = side[marks]
    turns = np.nonzero(sm[1:] != sm[:-1])[0]
    times = np.empty(len(turns))
    for n, k in enumerate(turns):
        i, j = marks[k], marks[k + 1]           # last sample on the old side, first on the new
        seg = v[i:j + 1]
        if sm[k + 1] > 0:
            cross = np.nonzero((seg[:-1] < 0.0) & (seg[1:] >= 0.0))[0]
        else:
            cross = np.nonzero((seg[:-1] >= 0.0) & (seg[1:] < 0.0))[0]
        a = i + int(cross[-1])
        times[n] = t[a] - v[a] * (t[a + 1] - t[a]) / (v[a + 1] - v[a])
    return times


def time_to_swing(t: np.ndarray, v: np.ndarray, t_from: float, need_pp: float,
                  what: str = "its swing") -> float:
    """Time from t_from until v holds need_pp (what the errors call it) in every period from then
    on.

    Periods count from the ring's first transition after t_from (transitions with hysteresis
    TRANSITION_SHARE of need_pp), from each transition to the next in the same direction, so a
    level held after t_from is no swing. Raises when fewer than MIN_CYCLES periods follow t_from
    (stuck or stopped), when the last period falls short, or when fewer than MIN_CYCLES periods at
    the end hold need_pp."""
    sel = t >= t_from
    tw, vw = t[sel], v[sel]
    xs = transitions(tw, vw, TRANSITION_SHARE * need_pp)[0::2]
    pp = cycle_pp(tw, vw, xs)
    if len(pp) < MIN_CYCLES:
        raise MeasureError(f"{len(pp)} periods after {t_from * 1e9:.2f} ns: stuck or stopped")
    ok = pp >= need_pp
    if not ok[-1]:
        raise MeasureError(f"the last period is not at {what} ({need_pp * 1e3:.1f} mVpp)")
    bad = np.nonzero(~ok)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(ok) - first < MIN_CYCLES:
        raise MeasureError(f"fewer than {MIN_CYCLES} periods at the end hold {what} "
                           f"({need_pp * 1e3:.1f} mVpp): not settled")
    # The period that starts at xs[first] is the first of the unbroken run that holds need_pp.
    return float(xs[first] - t_from)


def time_to_full_swing(t: np.ndarray, v: np.ndarray, t_edge: float, settled_pp: float) -> float:
    """Time from t_edge until v holds full swing in every period from then on (time_to_swing).

    Full swing: at least 90 % of settled_pp and at least 200 mVpp. Raises (a stuck run) when the
    waveform never gets there or has too few periods after the edge to tell."""
    if not settled_pp >= FULL_SWING_MIN_V:
        raise MeasureError(f"settled swing {settled_pp * 1e3:.4g} mVpp is below full swing")
    return time_to_swing(t, v, t_edge, max(FULL_SWING_SHARE * settled_pp, FULL_SWING_MIN_V),
                         "full swing")


def harmonic_dbc(t: np.ndarray, v: np.ndarray, t_from: float, n: int = 3,
                 tn: Tone | None = None) -> float:
    """Level of the n-th harmonic against the fundamental (dBc) of a settled oscillation.

    The window is the whole cycles that tone() measures from t_from on (tn, where the caller has
    it already; tone() raises on too few cycles or an unsettled run). It is resampled evenly and
    both tones are read by projection on the measured frequency (a single-bin DFT, so no leakage
    from a fractional cycle count)."""
    tn = tone(t, v, t_from) if tn is None else tn
    grid = np.linspace(tn.t_a, tn.t_b, 64 * 2 * n * tn.cycles, endpoint=False)
    y = np.interp(grid, t, v)
    w = 2.0 * np.pi * tn.cycles / (tn.t_b - tn.t_a)
    def amp(k: int) -> float:
        return float(abs(np.mean(y * np.exp(-1j * k * w * (grid - tn.t_a)))))
    a1, an = amp(1), amp(n)
    if not a1 > 0.0:
        raise MeasureError("no fundamental")
    return 20.0 * math.log10(max(an, 1e-12 * a1) / a1)


# ---------------------------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------------------------

@dataclass
class Margin:
    pm_deg: float
    ugf_hz: float


def phase_margin(freq: np.ndarray, loopgain: np.ndarray) -> Margin:
    """Phase margin from a complex loop gain T(f), with phase unwrapped from the lowest frequency.

    Raises on zero or several unity-gain crossings, or on a loop that starts below unity."""
    f = np.asarray(freq, dtype=float)
    g = np.asarray(loopgain, dtype=complex)
    if len(f) < 2 or np.any(~np.isfinite(g)) or np.any(~np.isfinite(f)):
        raise MeasureError("loop gain has too few or non-finite points")
    mag = np.abs(g)
    above = mag >= 1.0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) == 0:
        raise MeasureError("no unity-gain crossing")
    if len(changes) > 1:
        raise MeasureError(f"{len(changes)} unity-gain crossings")
    if not above[0]:
        raise MeasureError("loop gain below unity at the lowest frequency")
    i = changes[0]
    lm = np.log(mag[i:i + 2])
    lf = np.log(f[i:i + 2])
    x = (0.0 - lm[0]) / (lm[1] - lm[0])
    ugf = float(np.exp(lf[0] + x * (lf[1] - lf[0])))
    ph = np.degrees(np.unwrap(np.angle(g)))
    # A negative-feedback loop gain starts near 0 deg (not near 360).
    ph -= 360.0 * round(ph[0] / 360.0)
    ph_u = ph[i] + x * (ph[i + 1] - ph[i])
    return Margin(float(180.0 + ph_u), ugf)


# ---------------------------------------------------------------------------------------------
# Worst-case picks
# ---------------------------------------------------------------------------------------------

def _checked(values) -> list[float]:
    vals = [float(v) for v in values]
    if not vals:
        raise MeasureError("worst-case pick over no values")
    if any(math.isnan(v) for v in vals):
        raise MeasureError("NaN fed to a worst-case pick")
    return vals


def worst_max(values) -> float:
    """Largest value; raises on an empty list or any NaN, whatever its place."""
    return max(_checked(values))


def worst_min(values) -> float:
    """Least value; raises on an empty list or any NaN, whatever its place."""
    return min(_checked(values))


def worst_abs(values) -> float:
    """Value of largest magnitude, sign kept; raises on an empty list or any NaN."""
    vals = _checked(values)
    return max(vals, key=abs)


# ---------------------------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------------------------

def emit(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def run_dir() -> str:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: run as a bench's post step")
    return d


def post_main(argv: list[str], module: str, step) -> int:
    """Command entry of a bench module whose post step takes no argument: runs step on the run
    folder (SIGNOFF_DIR) through run_step; 2 on a wrong call."""
    if len(argv) != 1:
        print(f"usage: python3 -m {module}", file=sys.stderr)
        return 2
    return run_step(lambda: step(run_dir()))


def run_step(step, *args) -> int:
    """Runs one post step: 0 when it returns, 1 when it raises MeasureError. The error goes to
    stderr and to stdout, so the bench's log shows it beside the figures already printed."""
    try:
        step(*args)
    except MeasureError as exc:
        print(f"measure error: {exc}", file=sys.stderr)
        print(f"measure error: {exc}")
        return 1
    return 0
