"""The model of raksrc: tuning curve, supply pushing, output amplitude, third harmonic and jitter.

Pure functions of parameters that raksrc/model_bench.py fits to block simulations at one corner
(the architecture's "Operating principle"); nothing here simulates. Units are SI (V, A, s, Hz,
F, ohm) unless a name says otherwise.

The chain, from the control voltage to the output:

  V-I      I_vi = (vctl/3 - V_off) / R_vi                  above the knee vctl = 3 V_off
           I_vi = I_min                                    below it (the pass device is off and
                                                           the op-amp sits at its rail: the floor)
  bias     I_T  = (k   I_vi + I_fl ) / (1 + I_vi / I_c )   tail current of a stage
           I_L  = (k_L I_vi + I_Lfl) / (1 + I_vi / I_cL)   latch current of a stage, beta = I_L/I_T
           k, k_L: mirror ratios at low current; I_fl, I_Lfl: the floor; I_c: the current at which
           the mirror ratio has fallen by half, as the tails' drain voltage at the crossing shrinks.
           I_vi is the V-I's output current, the current into bias's ivi pin: since the 1:5 step
           sits in vi's output mirror (design review R17) it is 5 x the pass device's current, R_vi
           is the fitted slope's (a fifth of the resistor), and k is about 1, k_L about 0.4
  ring     t_d  = Q(dV) / I_S + t_0,  Q(dV) = C_0 dV + C_1 dV^2,  I_S = I_T + I_L = (1 + beta) I_T
           f    = 1 / (6 t_d)
           The node that falls at an edge is pulled by the pair's and the latch's tails and fed by
           its load, which carries I_S at the low level: the edge moves the node's charge Q(dV)
           with a current that scales as I_S. Q is the charge of the node's whole capacitance
           (devices, extracted wiring, delay capacitor, the next stage's input) over the node's
           single-ended swing dV; its junction and gate parts depend on voltage, so C_node =
           Q/dV = C_0 + C_1 dV depends on how far the node swings. t_0 is the part of the delay
           that no current shortens. The swing is the load's drop: at the bottom of the band the
           nodes settle to the replica's level, higher up they do not settle in half a period and
           the swing falls; dV(I_S) is read from the ring's own runs (a table in ln I_S), not an
           equation.
  supply   R_vi and V_off move linearly with vdd (the V-I's output mirror and offset source),
           I_T and I_L by the factor (1 + s_bias (vdd - vdd0)) at a fixed I_vi (the mirrors), and
           f by (1 + s_ring (vdd - vdd0)) at a fixed I_S (junction capacitance, the load's level)
  buffer   the ring's third-stage waveform x(t) = sum_n Re(X_n exp(j n w t)) (odd harmonics, read
           from the ring's runs as a table in ln I_S) through the buffer's measured static
           transfer y = T(x) (differential, into the load), then its two poles:
           Z_n = Y_n / ((1 + j n f / p_1) (1 + j n f / p_2))
           amplitude = peak-to-peak of sum_n Re(Z_n exp(j n w t)); HD3 = 20 log10 |Z_3 / Z_1|
  jitter   in the 1/f^2 region of the phase noise L(f_m) (dBc/Hz, linear l = 10^(L/10)):
           sigma_T^2 = l f_m^2 / f_0^3 (period jitter)
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    """A parameter that cannot be fitted (NaN, too few points, a non-monotonic transfer, a ring
    that does not oscillate); the model bench must fail."""


# ---------------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class ViParams:
    r_vi: float                # ohm, converter resistor
    v_off: float               # V, offset at the op-amp inputs, I_off (R_off + R_vi)
    i_min: float               # A, I_vi below the knee (the floor: pass device off)
    vdd0: float                # V, supply at which r_vi and v_off hold
    r_vi_per_v: float = 0.0    # 1/V, relative change of R_vi with the supply
    v_off_per_v: float = 0.0   # V/V, change of V_off with the supply


@dataclass(frozen=True)
class MirrorParams:
    k: float                   # output current per I_vi at low current
    i_fl: float                # A, floor (output current at I_vi = 0)
    i_c: float                 # A, current at which the ratio has fallen by half


@dataclass(frozen=True)
class BiasParams:
    tail: MirrorParams         # I_T, one stage's pair tail
    latch: MirrorParams        # I_L, one stage's latch tail
    vdd0: float
    s_vdd: float = 0.0         # 1/V, relative change of I_T and I_L with supply at a fixed I_vi


@dataclass(frozen=True)
class RingParams:
    c0: float                  # F, node capacitance at zero swing
    c1: float                  # F/V, its change with the swing: C_node = C_0 + C_1 dV
    t0: float                  # s
    ln_is: tuple               # ln(I_S / A) of the ring's runs, increasing
    dv: tuple                  # V, single-ended node swing at those currents
    harmonics: tuple           # per run: complex X_1, X_3, X_5, ... (V) of the third stage's
                               # differential waveform, fundamental phase zero
    vdd0: float
    s_vdd: float = 0.0         # 1/V, relative change of f with supply at a fixed I_S


@dataclass(frozen=True)
class BufferParams:
    vid: tuple                 # V, differential input, increasing
    vout: tuple                # V, differential output at the load (static transfer)
    p1: float                  # Hz, lower pole (pre-driver)
    p2: float                  # Hz, upper pole (output into the load)


@dataclass(frozen=True)
class ModelParams:
    vi: ViParams
    bias: BiasParams
    ring: RingParams
    buffer: BufferParams | None = None


# ---------------------------------------------------------------------------------------------
# The chain
# ---------------------------------------------------------------------------------------------

def i_vi(p: ViParams, vctl: float, vdd: float | None = None) -> float:
    """V-I converter: I_vi = (vctl/3 - V_off) / R_vi above the knee, I_min below it."""
    dvdd = 0.0 if vdd is None else vdd - p.vdd0
    r = p.r_vi * (1.0 + p.r_vi_per_v * dvdd)
    v_off = p.v_off + p.v_off_per_v * dvdd
    return max((vctl / 3.0 - v_off) / r, p.i_min)


def mirror(m: MirrorParams, ivi: float) -> float:
    """I_out = (k I_vi + I_fl) / (1 + I_vi / I_c)."""
    return (m.k * ivi + m.i_fl) / (1.0 + ivi / m.i_c)


def tail_currents(b: BiasParams, ivi: float, vdd: float | None = None) -> tuple[float, float]:
    """(I_T, I_L) of one stage at this I_vi (and supply)."""
    s = 1.0 + (0.0 if vdd is None else b.s_vdd * (vdd - b.vdd0))
    return mirror(b.tail, ivi) * s, mirror(b.latch, ivi) * s


def swing(r: RingParams, i_s: float) -> float:
    """The ring's single-ended node swing dV at load current I_S (table in ln I_S, held flat
    beyond its ends)."""
    return float(np.interp(math.log(i_s), r.ln_is, r.dv))


def node_capacitance(r: RingParams, dv: float) -> float:
    """C_node = Q(dV) / dV = C_0 + C_1 dV."""
    return r.c0 + r.c1 * dv


def stage_delay(r: RingParams, i_s: float, vdd: float | None = None) -> float:
    """t_d = (C_0 dV + C_1 dV^2) / I_S + t_0 (and the ring's own supply factor)."""
    dv = swing(r, i_s)
    td = node_capacitance(r, dv) * dv / i_s + r.t0
    if vdd is not None:
        td /= 1.0 + r.s_vdd * (vdd - r.vdd0)
    return td


def ring_frequency(r: RingParams, i_s: float, vdd: float | None = None) -> float:
    """f = 1 / (6 t_d): three differential stages, each passing an edge once a half period."""
    return 1.0 / (6.0 * stage_delay(r, i_s, vdd))


def load_current(p: ModelParams, vctl: float, vdd: float | None = None) -> float:
    """I_S = I_T + I_L = (1 + beta) I_T at this control voltage."""
    it, il = tail_currents(p.bias, i_vi(p.vi, vctl, vdd), vdd)
    return it + il


def frequency(p: ModelParams, vctl: float, vdd: float | None = None) -> float:
    """The VCO's frequency at vctl (and supply)."""
    return ring_frequency(p.ring, load_current(p, vctl, vdd), vdd)


def tuning(p: ModelParams, vctls) -> np.ndarray:
    return np.array([frequency(p, v) for v in vctls])


def steps_pct(f: np.ndarray) -> np.ndarray:
    """Frequency steps between successive control points, in %."""
    f = np.asarray(f, dtype=float)
    return 100.0 * (f[1:] / f[:-1] - 1.0)


def pushing_pct_per_v(p: ModelParams, vctl: float, vdd_lo: float, vdd_hi: float) -> float:
    """Supply pushing as the push bench takes it: the larger |df/dvdd| of the two halves
    (vdd_lo to vdd, vdd to vdd_hi; a half of zero width is left out), over f at vdd, in %/V."""
    vdd = p.vi.vdd0
    f = {v: frequency(p, vctl, v) for v in (vdd_lo, vdd, vdd_hi)}
    slopes = [(f[b] - f[a]) / (b - a) for a, b in ((vdd_lo, vdd), (vdd, vdd_hi)) if b - a > 1e-6]
    if not slopes:
        raise FitError("pushing: no supply step")
    return 100.0 * max(abs(s) for s in slopes) / f[vdd]


def vctl_for(p: ModelParams, f_target: float, lo: float = 0.2, hi: float = 1.4) -> float:
    """Control voltage at which the model gives f_target, by bisection on [lo, hi] (the model's
    tuning curve rises with vctl there); raises FitError if f_target lies outside."""
    f_lo, f_hi = frequency(p, lo), frequency(p, hi)
    if not f_lo <= f_target <= f_hi:
        raise FitError(f"{f_target / 1e9:.4g} GHz lies outside the model's band "
                       f"{f_lo / 1e9:.4g} to {f_hi / 1e9:.4g} GHz")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if frequency(p, mid) < f_target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------------------------------------
# Output: the buffer's transfer applied to the ring's waveform
# ---------------------------------------------------------------------------------------------

def ring_harmonics(r: RingParams, i_s: float) -> np.ndarray:
    """Complex odd-harmonic amplitudes X_1, X_3, ... of the third stage's differential waveform at
    I_S (each interpolated in ln I_S between the ring's runs, held beyond the ends)."""
    h = np.array(r.harmonics, dtype=complex)            # (runs, harmonics)
    x = math.log(i_s)
    return np.array([np.interp(x, r.ln_is, h[:, n].real) + 1j * np.interp(x, r.ln_is, h[:, n].imag)
                     for n in range(h.shape[1])])


def buffer_output(b: BufferParams, xh: np.ndarray, f: float, points: int = 1024) -> np.ndarray:
    """Complex odd-harmonic amplitudes Z_1, Z_3, ... at the load for a buffer input with the
    odd-harmonic amplitudes xh at fundamental frequency f: static transfer, then the two poles."""
    theta = 2.0 * math.pi * np.arange(points) / points
    orders = 2 * np.arange(len(xh)) + 1
    x = np.real(np.exp(1j * np.outer(theta, orders)) @ xh)
    vid = np.asarray(b.vid, dtype=float)
    if np.max(np.abs(x)) > min(-vid[0], vid[-1]):
        raise FitError(f"ring waveform ({np.max(np.abs(x)):.3f} V) beyond the buffer's "
                       f"measured transfer ({min(-vid[0], vid[-1]):.3f} V)")
    y = np.interp(x, vid, np.asarray(b.vout, dtype=float))
    yh = 2.0 * np.mean(y[:, None] * np.exp(-1j * np.outer(theta, orders)), axis=0)
    nf = orders * f
    return yh / ((1.0 + 1j * nf / b.p1) * (1.0 + 1j * nf / b.p2))


def output_at(p: ModelParams, vctl: float) -> tuple[float, float]:
    """(differential peak-to-peak at the load in V, third harmonic in dBc) at vctl."""
    if p.buffer is None:
        raise FitError("no buffer parameters")
    i_s = load_current(p, vctl)
    f = ring_frequency(p.ring, i_s)
    zh = buffer_output(p.buffer, ring_harmonics(p.ring, i_s), f)
    theta = 2.0 * math.pi * np.arange(1024) / 1024
    orders = 2 * np.arange(len(zh)) + 1
    z = np.real(np.exp(1j * np.outer(theta, orders)) @ zh)
    if not abs(zh[0]) > 0.0:
        raise FitError("no fundamental at the buffer output")
    return float(np.ptp(z)), 20.0 * math.log10(max(abs(zh[1]), 1e-12) / abs(zh[0]))


# ---------------------------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------------------------

def period_jitter(l_dbc_hz: float, fm: float, f0: float) -> float:
    """RMS period jitter (s) from the phase noise L(fm) in dBc/Hz at offset fm from f0, in the
    1/f^2 region: sigma_T^2 = L fm^2 / f0^3."""
    if not (math.isfinite(l_dbc_hz) and fm > 0 and f0 > 0):
        raise FitError("phase noise, offset or carrier not usable")
    return math.sqrt(10.0 ** (l_dbc_hz / 10.0) * fm ** 2 / f0 ** 3)


# ---------------------------------------------------------------------------------------------
# Fits (pure functions of simulated data; each raises FitError when it cannot fit)
# ---------------------------------------------------------------------------------------------

def _finite(*arrays) -> list[np.ndarray]:
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise FitError("empty or non-finite data")
        out.append(a)
    return out


def supply_slope(ratio: float, d_lo: float, d_hi: float) -> float:
    """s of a supply factor (1 + s (vdd - vdd0)) from the ratio of a quantity at vdd0 + d_hi to
    the same at vdd0 + d_lo: ratio = (1 + s d_hi) / (1 + s d_lo)."""
    if not (math.isfinite(ratio) and ratio > 0) or abs(d_hi - ratio * d_lo) < 1e-12:
        raise FitError("supply slope: unusable ratio or no supply step")
    return (ratio - 1.0) / (d_hi - ratio * d_lo)


def fit_vi(vctl, ivi, lo: float = 0.2, hi: float = 1.4, min_points: int = 5,
           tol_rel: float = 0.01) -> tuple[float, float, float]:
    """(R_vi, V_off, I_min) from a DC sweep of I_vi against vctl.

    The line I_vi = (vctl/3 - V_off)/R_vi is fitted over [lo, hi] (the band); the sweep must rise
    monotonically, the line must hold within tol_rel of I_vi at every point in the band, and I_min
    is the least current of the sweep (the floor below the knee)."""
    v, i = _finite(vctl, ivi)
    if len(v) != len(i):
        raise FitError("V-I sweep: unequal lengths")
    order = np.argsort(v)
    v, i = v[order], i[order]
    scale = max(float(np.max(np.abs(i))), 1e-12)
    if np.any(np.diff(i) < -1e-6 * scale):
        raise FitError("V-I sweep is not monotonic")
    band = (v >= lo - 1e-9) & (v <= hi + 1e-9)
    if np.count_nonzero(band) < min_points:
        raise FitError(f"V-I sweep: {np.count_nonzero(band)} points in the band, need {min_points}")
    slope, icpt = np.polyfit(v[band], i[band], 1)
    if not slope > 0:
        raise FitError("V-I sweep: no positive slope")
    r_vi = 1.0 / (3.0 * slope)
    v_off = -icpt * r_vi
    fit = slope * v[band] + icpt
    if np.any(i[band] <= 0) or np.max(np.abs(fit / i[band] - 1.0)) > tol_rel:
        raise FitError("V-I sweep departs from a line in the band by more than "
                       f"{100 * tol_rel:.3g} %")
    return float(r_vi), float(v_off), float(max(np.min(i), 0.0))


def fit_mirror(ivi, iout, min_points: int = 4, tol_rel: float = 0.01) -> MirrorParams:
    """k, I_fl, I_c of I_out = (k I_vi + I_fl) / (1 + I_vi/I_c), by least squares of the relative
    error; raises unless it holds within tol_rel at every point."""
    from scipy.optimize import least_squares

    x, y = _finite(ivi, iout)
    if len(x) != len(y) or len(x) < min_points:
        raise FitError(f"mirror fit: {len(x)} points, need {min_points}")
    if np.any(y <= 0) or np.any(np.diff(y[np.argsort(x)]) <= 0):
        raise FitError("mirror fit: output current not positive and rising")
    k0, f0 = np.polyfit(x, y, 1)
    # parameters scaled to order one: k, I_fl / 1e-4 A, 1e-3 A / I_c (0: no compression)
    def res(q):
        return (q[0] * x + q[1] * 1e-4) / (1.0 + x * q[2] / 1e-3) / y - 1.0
    sol = least_squares(res, [k0, max(f0, 1e-7) / 1e-4, 0.1], bounds=([0, 0, 0], [np.inf] * 3))
    if not sol.success or not np.all(np.isfinite(sol.x)):
        raise FitError("mirror fit did not converge")
    if np.max(np.abs(res(sol.x))) > tol_rel:
        raise FitError(f"mirror fit off by {100 * np.max(np.abs(res(sol.x))):.3g} %")
    k, i_fl, inv_c = sol.x
    i_c = 1e-3 / inv_c if inv_c > 0 else math.inf
    return MirrorParams(float(k), float(i_fl * 1e-4), float(i_c))


def fit_delay(i_s, dv, f, min_points: int = 5) -> tuple[float, float, float]:
    """(C_0, C_1, t_0) of t_d = (C_0 dV + C_1 dV^2) / I_S + t_0, t_d = 1/(6 f), by least squares
    of the relative error; raises on too few points, a non-positive frequency, current or swing,
    or a node capacitance C_0 + C_1 dV that is not positive over the swings seen."""
    i_s, dv, f = _finite(i_s, dv, f)
    if not len(i_s) == len(dv) == len(f) or len(f) < min_points:
        raise FitError(f"delay fit: {len(f)} points, need {min_points}")
    if np.any(f <= 0) or np.any(i_s <= 0) or np.any(dv <= 0):
        raise FitError("delay fit: a ring that does not oscillate (f, I_S or dV not positive)")
    td = 1.0 / (6.0 * f)
    a = np.vstack([dv / i_s, dv ** 2 / i_s, np.ones_like(td)]).T
    sol, *_ = np.linalg.lstsq(a / td[:, None], np.ones_like(td), rcond=None)
    c0, c1, t0 = (float(x) for x in sol)
    if not all(math.isfinite(x) for x in (c0, c1, t0)):
        raise FitError("delay fit: not finite")
    c_least = min(c0 + c1 * float(np.min(dv)), c0 + c1 * float(np.max(dv)))
    if c_least <= 0:
        raise FitError(f"delay fit: node capacitance {c_least:.3g} F is not positive")
    return c0, c1, t0


def fit_poles(freq, h, f_max: float | None = None) -> tuple[float, float]:
    """Two real poles (p1 <= p2, Hz) of H(f) = H0 / ((1 + j f/p1)(1 + j f/p2)), H0 real, fitted
    to a complex AC response up to f_max (default: where |H| falls to a tenth of its first
    point's)."""
    from scipy.optimize import least_squares

    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(f) < 5 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)) or h[0] == 0:
        raise FitError("pole fit: too few, non-finite or zero points")
    hn = h / (abs(h[0]) * (1.0 if h[0].real >= 0 else -1.0))
    if f_max is None:
        below = np.nonzero(np.abs(hn) < 0.1)[0]
        f_max = f[below[0]] if len(below) else f[-1]
    sel = f <= f_max
    if np.count_nonzero(sel) < 5:
        raise FitError("pole fit: too few points below f_max")
    fs, hs = f[sel], hn[sel]
    # the -3 dB point gives the starting guess
    i3 = np.nonzero(np.abs(hs) < 1.0 / math.sqrt(2.0))[0]
    if not len(i3):
        raise FitError("pole fit: the response never falls by 3 dB")
    g = math.log(fs[i3[0]])

    def res(q):
        model = q[2] / ((1.0 + 1j * fs / math.exp(q[0])) * (1.0 + 1j * fs / math.exp(q[1])))
        d = np.log(hs / model)
        return np.concatenate([d.real, d.imag])
    sol = least_squares(res, [g, g + 1.5, 1.0],
                        bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 2.0]),
                        xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not sol.success or not np.all(np.isfinite(sol.x)):
        raise FitError("pole fit did not converge")
    p = sorted(math.exp(q) for q in sol.x[:2])
    return float(p[0]), float(p[1])
