"""Phase-noise estimate of raksrc: the stretch row model.pn_1mhz_dbc (phase noise 1 MHz from
1 GHz, at most -85 dBc/Hz at every corner; architecture "Budgets / Noise", design review DR5).

It is an estimate, from .noise of the delay cell and an impulse-sensitivity calculation, and it
says so. Entry: estimate(workdir, header, netlist, vctl, f0_hz), called by the model bench
(raksrc.model_bench) with signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (paths); it runs its own
ngspice decks (templates in benches/noise/) in workdir, one run at a time, one thread each, and
raises NoiseError when a simulation or a measurement fails. No figure is made up.

Method (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE
J. Solid-State Circuits 33(2), 1998):

1. Poly resistors. The kit's res_high_po, res_xhigh_po and res_generic_po are subcircuits; a
   noise deck needs each to make 4kT/R. rescal.sp measures, for every kind of poly resistor that
   the netlist holds, how much of 4kT/R the kit's model makes in ngspice at the corner (k, 0 to 1;
   the kit that signoff loads makes all of it in res_high_po and res_generic_po, and only the
   heads' share in res_xhigh_po, whose body is a behavioural resistor; the kit's libs.ref models
   set isnoisy=0 and would make none). Beside every poly resistor instance the noise decks get a
   noise-only element: a plain resistor R/(1-k) (noisy) in parallel with -R/(1-k) (noiseless), so
   the pair adds (1-k) 4kT/R of current noise and no conductance. Each resistor then makes 4kT/R
   once, whatever the kit does.

2. Bias chain (chain.sp): the top cell less ring and buffer at its DC operating point gives the
   lines' levels and its supply current. .noise gives each line's noise voltage at fm; the ring's
   sensitivities df/dV_line (ring.sp, central differences of +/- 1 mV, one line at a time) weight
   them in a noiseless summer, so S_f(fm) = |sum_k (df/dV_k) v_k|^2 keeps the lines' correlations
   (vbn, vbl and vbp all come from the same V-I current). Frequency noise to phase noise:
   L_bias(fm) = S_f / (2 fm^2). The tail-current route of the architecture's noise budget (S_f = (df/dI_T)^2 S_IT) is
   the vbn term alone: reported apart (pn_bias_vbn_dbc).

3. Delay cells. The ring (extracted) and buffer run alone from ideal lines at those levels
   (ring.sp); their frequency must agree with f0_hz (the caller's figure at vctl) within 5 %.
   cell.sp holds the six ring nodes with DC sources at the voltages of the settled waveform, at
   the crossing (the architecture's representative point: every stage's inputs at vdd - dV/2) and at N
   phases of the period (quasi-static: each device's noise follows its bias around the cycle),
   and reads, at fm and f0, every noise generator's short-circuit current into each node of a
   stage and into the difference of the two (which gives their cross-spectrum), from ngspice's
   per-generator noise summary.

4. Impulse sensitivity (ring.sp kick runs): a charge dq (1 % of q_max = C_node * swing; C_node
   from the held node's admittance at f0) is injected into ring node o1p at N phases, one kick
   every KICK_SPACING periods in one run. The crossing times of the three differential outputs
   (both directions) between kicks are fitted with one period and one phase offset a segment; the
   lasting shift dt of each kick gives Gamma(x) = -2 pi dt/T * q_max/dq (a kick that makes the
   crossings early is a phase advance, Gamma > 0). The run is repeated with dq/2: Gamma must not
   change (the shift halves), or the estimate raises. Every node's ISF is o1p's shifted by the
   node's delay in the waveform (the ring's stages are equal by design).

5. Phase noise of the cells, cyclostationarity folded into the ISF (Hajimiri and Lee's
   effective ISF), one noise generator at a time: a generator reaches the stage's nodes p and n
   with signed amplitudes a_p(x), a_n(x) (from the held runs), its effective ISF is
   E(x) = Gamma_p(x) a_p(x) + Gamma_n(x) a_n(x), and

       L_cells(fm) = 10 log10( sum over generators [ mean(E_fm)^2 + var(E_f0) ]
                               / (2 q_max^2 (2 pi fm)^2) )

   mean(E_fm)^2: the slow noise at fm (flicker, and the thermal noise's low-frequency part)
   through the ISF's mean (their c0 term); var(E_f0): the noise around the harmonics through the
   rest of the ISF, at f0's level. For a stationary white generator on one node this is their
   L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2) (single-sided i_n^2/df). Correlation between a
   stage's nodes counts: a pair or latch device draws from one node what it gives the other, so
   with Gamma_n ~ -Gamma_p its noise weighs twice what two independent node currents would; the
   tail's common-mode noise largely cancels. Generators of different stages are independent.
   q_max cancels (Gamma/q_max = 2 pi dt/(T dq)). Reported beside it: the stationary figure of
   the crossing point (pn_cells_cross_dbc) and the uncorrelated node currents
   (pn_cells_uncorrelated_dbc: each node's total noise alone, Gamma_rms^2 at f0 and the ISF's
   mean at fm), which misses that doubling.

6. Total L = L_cells + L_bias (powers), at the ring's f0; pn_1mhz_dbc adds 20 log10(1 GHz / f0).
   FoM = -L(fm) + 20 log10(f0/fm) - 10 log10(P / 1 mW), with the ring core's power (ring.sp's
   vdd) and with the whole block's (bias chain + ring + buffer, the reference current included).
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field

import numpy as np

from raksrc.measure import MeasureError, read_raw, tone

K_B = 1.380649e-23
F_REF = 1e9                  # the row's carrier: 1 GHz
FM_HZ = 1e6                  # the row's offset: 1 MHz
F0_TOL = 0.05                # ring alone against the caller's f0
N_PHASES = 32                # kick phases (at least 16, so the ISF's edges are sampled)
KICK_SHARE = 0.01            # dq = 1 % of q_max
KICK_SPACING = 4             # periods from one kick to the next
KICK_SETTLE = 2.0            # periods after a kick before its segment's crossings count
KICK_FLAT = 6e-12            # kick pulse: flat top and each edge; charge = I (flat + edge)
KICK_EDGE = 2e-12
HALF_TOL = 0.05              # Gamma with dq/2 against dq: rms within 5 %, each point within 5 % of the peak
SETTLE_TOL = 0.05            # early and late halves of a segment agree within 5 % of the largest shift
T_SETTLE = 8e-9              # ring alone settled (en rises at 1 ns in ring.sp; scratch runs: settled
                             # in 3 periods)
NOM_CYCLES = 14              # nominal and sensitivity runs: periods in the window
CELL_BATCH = 6               # held points per cell.sp run
SENS_DV = 1e-3               # line step of the sensitivity runs (central difference)
TMAX = 10e-12                # largest time step (as the benches)
K_NOISY = 0.98               # kit noise fraction above which no element is added
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TEMPLATES = os.path.join(ROOT, "benches", "noise")
TOP_CELL = os.path.join(ROOT, "cells", "raksrc.spice")

POLY_RE = re.compile(r"^sky130_fd_pr__res_(high|xhigh|generic)_po(_\w+)?$", re.I)
RING_NODE_RE = re.compile(r"^o\d[pn]$", re.I)


class NoiseError(Exception):
    """A simulation or measurement of the estimate failed: no figure."""


# ---------------------------------------------------------------------------------------------
# Formulas (pure; tests/test_noise.py checks them by hand)
# ---------------------------------------------------------------------------------------------

def thermal_current_psd(r_ohm: float, temp_c: float) -> float:
    """Single-sided thermal current noise 4kT/R of a resistor (A^2/Hz)."""
    return 4.0 * K_B * (temp_c + 273.15) / r_ohm


def added_noise_resistor(r_ohm: float, kit_share: float) -> float | None:
    """Value of the noisy resistor (paired with its noiseless negative) that tops a poly resistor
    of r_ohm whose kit model makes kit_share of 4kT/R up to 4kT/R; None when the kit makes it
    all. Raises on a share that is not a fraction (more noise than 4kT/R, or negative)."""
    if not (r_ohm > 0 and math.isfinite(r_ohm)):
        raise NoiseError(f"poly resistor of {r_ohm} ohm")
    if not (-0.02 <= kit_share <= 1.02):
        raise NoiseError(f"kit resistor makes {kit_share:.3f} of 4kT/R: not thermal noise alone")
    if kit_share >= K_NOISY:
        return None
    return r_ohm / (1.0 - max(kit_share, 0.0))


def periodic_mean(x: np.ndarray, y: np.ndarray) -> float:
    """Mean over one period (0..2 pi) of samples y at phases x (any order, not all equal),
    trapezoidal with wrap-around."""
    order = np.argsort(np.mod(x, 2 * np.pi))
    xs = np.mod(np.asarray(x, float), 2 * np.pi)[order]
    ys = np.asarray(y, float)[order]
    xw = np.append(xs, xs[0] + 2 * np.pi)
    yw = np.append(ys, ys[0])
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(xw)) / (2 * np.pi))


def periodic_interp(xq, x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Linear interpolation of samples y(x) of a 2 pi-periodic function at phases xq."""
    xs = np.mod(np.asarray(x, float), 2 * np.pi)
    order = np.argsort(xs)
    xs, ys = xs[order], np.asarray(y, float)[order]
    xw = np.concatenate([xs - 2 * np.pi, xs, xs + 2 * np.pi])
    yw = np.concatenate([ys, ys, ys])
    return np.interp(np.mod(np.asarray(xq, float), 2 * np.pi), xw, yw)


def gamma_rms(x: np.ndarray, gamma: np.ndarray) -> float:
    """rms of the ISF over one period."""
    return math.sqrt(periodic_mean(x, np.asarray(gamma) ** 2))


def hajimiri_l(g_rms: float, in2_per_hz: float, q_max: float, fm_hz: float) -> float:
    """Hajimiri and Lee's phase noise (dBc/Hz) of one white current-noise source (single-sided
    in2_per_hz, A^2/Hz) on a node of charge swing q_max with ISF rms g_rms, at offset fm_hz:
    L = 10 log10( g_rms^2 in2 / (2 q_max^2 (2 pi fm)^2) )."""
    return 10 * math.log10(g_rms ** 2 * in2_per_hz / (2 * q_max ** 2 * (2 * math.pi * fm_hz) ** 2))


def stage_phase_psd(gp: np.ndarray, gn: np.ndarray, pp: np.ndarray, pn: np.ndarray,
                    cpn: np.ndarray, fm_hz: float, each: bool = False):
    """Single-sided phase PSD (rad^2/Hz) at fm from the noise generators of one differential
    stage, each taken apart (Hajimiri and Lee's effective ISF per generator).

    gp, gn: Gamma/q_max (1/C) of the stage's two nodes at N equally spaced phases (shape N).
    pp, pn: each generator's noise current into node p and node n (A^2/Hz), cpn: the real part
    of its cross-spectrum (from the difference of the two), shape (G, N, 2) with the last index
    0 at fm and 1 at f0. A generator is one noise source: it reaches both nodes through fixed
    transfers, so its signed amplitude into the node it mostly feeds is taken positive at every
    phase and the other node's sign is that of cpn. Per generator
        E(x) = Gamma_p(x) a_p(x) + Gamma_n(x) a_n(x)          (its effective ISF / q_max)
    and the phase PSD is sum over generators of
        mean(E_fm)^2 + var(E_f0)          (per unit generator noise, over omega_m^2)
    i.e. the slow noise at fm through the ISF's mean (Hajimiri and Lee's c0 term: flicker and
    the low-frequency part of thermal noise) and the noise around the harmonics through the
    rest of the ISF (at f0's level). Returns (c0 part, harmonic part), or with each=True the
    two parts of every generator (arrays of G)."""
    gp = np.asarray(gp, float)[None, :]
    gn = np.asarray(gn, float)[None, :]
    pp = np.maximum(np.asarray(pp, float), 0.0)
    pn = np.maximum(np.asarray(pn, float), 0.0)
    cpn = np.asarray(cpn, float)
    w2 = (2 * math.pi * fm_hz) ** 2
    dom_p = np.mean(pp[:, :, 1], axis=1) >= np.mean(pn[:, :, 1], axis=1)     # shape G
    parts = []
    for f in (0, 1):
        sgn = np.where(cpn[:, :, f] < 0, -1.0, 1.0)
        sp = np.where(dom_p[:, None], 1.0, sgn)
        sn = np.where(dom_p[:, None], sgn, 1.0)
        parts.append(gp * sp * np.sqrt(pp[:, :, f]) + gn * sn * np.sqrt(pn[:, :, f]))
    c0 = np.mean(parts[0], axis=1) ** 2 / w2
    harm = np.var(parts[1], axis=1) / w2
    if each:
        return c0, harm
    return float(np.sum(c0)), float(np.sum(harm))


def cells_phase_psd(nodes: list[dict], fm_hz: float) -> tuple[float, float]:
    """Single-sided phase PSD (rad^2/Hz) at fm of uncorrelated node noise currents (the simple
    reading, each node's noise alone, no generator taken apart): each node 'g' = Gamma/q_max
    (1/C), 's_th' and 's_fl' (A^2/Hz) at the same phases 'x'. The thermal part goes with the
    effective ISF's rms, the flicker part with its mean (coherent across the period). Returns
    (white part, flicker part)."""
    w2 = (2 * math.pi * fm_hz) ** 2
    white = flick = 0.0
    for n in nodes:
        g = np.asarray(n["g"], float)
        white += periodic_mean(n["x"], g ** 2 * np.asarray(n["s_th"], float)) / w2
        flick += periodic_mean(n["x"], g * np.sqrt(np.maximum(n["s_fl"], 0.0))) ** 2 / w2
    return white, flick


def l_from_phase_psd(s_phi: float) -> float:
    """L = S_phi / 2 (single-sided phase PSD, small angle), in dBc/Hz."""
    return 10 * math.log10(s_phi / 2)


def l_from_freq_psd(s_f: float, fm_hz: float) -> float:
    """Frequency noise (single-sided, Hz^2/Hz) to phase noise: L = S_f / (2 fm^2), dBc/Hz."""
    return 10 * math.log10(s_f / (2 * fm_hz ** 2))


def db_sum(*levels: float) -> float:
    return 10 * math.log10(sum(10 ** (v / 10) for v in levels))


def fom_db(l_dbc: float, f0_hz: float, fm_hz: float, p_w: float) -> float:
    """FoM = -L(fm) + 20 log10(f0/fm) - 10 log10(P / 1 mW)."""
    return -l_dbc + 20 * math.log10(f0_hz / fm_hz) - 10 * math.log10(p_w / 1e-3)


def to_1ghz(l_dbc: float, f0_hz: float) -> float:
    """L at f0 scaled to a 1 GHz carrier: + 20 log10(1 GHz / f0)."""
    return l_dbc + 20 * math.log10(F_REF / f0_hz)


# ---------------------------------------------------------------------------------------------
# Crossing times and the impulse sensitivity (pure)
# ---------------------------------------------------------------------------------------------

def crossings(t: np.ndarray, v: np.ndarray, rising: bool) -> np.ndarray:
    """Zero crossings of v in one direction, each refined by the cubic through the four samples
    around it (linear where there are fewer)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    s = v if rising else -v
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    out = np.empty(len(idx))
    for n, i in enumerate(idx):
        tl = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        a, b = i - 1, i + 3
        if a < 0 or b > len(t):
            out[n] = tl
            continue
        tt = t[a:b] - t[i]
        scale = t[i + 1] - t[i]
        c = np.polyfit(tt / scale, v[a:b], 3)
        p = np.poly1d(c)
        dp = p.deriv()
        u = (tl - t[i]) / scale
        for _ in range(20):
            d = dp(u)
            if d == 0:
                break
            step = p(u) / d
            u -= step
            if abs(step) < 1e-12:
                break
        out[n] = t[i] + u * scale if 0.0 <= u <= 1.0 else tl
    return out


@dataclass
class Isf:
    x: np.ndarray            # kick phases, rad (0 at o1p - o1n rising through zero)
    shift_s: np.ndarray      # lasting shift of the crossing times per kick (s; > 0: later)
    period_s: float
    settle_err_s: float      # largest early/late disagreement within a segment
    resid_rms_s: float       # rms residual of the crossing fit


def isf_from_crossings(events: list[np.ndarray], ref_event: int, kicks: np.ndarray,
                       t_first: float, period_guess: float, settle: float = KICK_SETTLE) -> Isf:
    """Lasting shift of each kick from the crossing times of several event kinds.

    events: crossing times of each kind (e.g. d1..d3 rising and falling); ref_event: the kind
    whose crossing defines phase 0. Segment 0 runs from t_first to the first kick; segment s
    from kick s-1 + settle periods to kick s (the last to the end). Every crossing is modelled
    as tau_e + n T + phi_s; one least-squares fit gives T, the tau_e and phi_s (phi_0 = 0); the
    shift of kick s is phi_{s+1} - phi_s and its phase is that of its time against the reference
    crossings of the segment before it."""
    kicks = np.asarray(kicks, float)
    nk = len(kicks)
    bounds = [t_first] + list(kicks)
    starts = [t_first] + list(kicks + settle * period_guess)
    ends = list(kicks - 0.02 * period_guess) + [np.inf]
    rows = []          # (event kind, segment, time)
    for e, ts in enumerate(events):
        for tv in ts:
            for s in range(nk + 1):
                if starts[s] <= tv < ends[s]:
                    rows.append((e, s, tv))
                    break
    if not rows:
        raise NoiseError("no crossings in the kick run's segments")
    ne = len(events)
    count = np.zeros((ne, nk + 1), int)
    for e, s, _ in rows:
        count[e, s] += 1
    if np.any(count < 2):
        bad = np.argwhere(count < 2)[0]
        raise NoiseError(f"kick run: event kind {bad[0]} has {count[bad[0], bad[1]]} crossings in "
                         f"segment {bad[1]} (need 2): the ring stopped or the segments are short")
    # cycle index of each crossing from segment 0's first crossing of its kind
    first = {e: min(tv for ee, s, tv in rows if ee == e and s == 0) for e in range(ne)}
    nvar = 1 + ne + nk          # T, tau_e, phi_1..phi_nk
    a = np.zeros((len(rows), nvar))
    y = np.zeros(len(rows))
    for r, (e, s, tv) in enumerate(rows):
        n = round((tv - first[e]) / period_guess)
        a[r, 0] = n
        a[r, 1 + e] = 1.0
        if s > 0:
            a[r, 1 + ne + s - 1] = 1.0
        y[r] = tv - first[e]
    sol, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = y - a @ sol
    period = float(sol[0])
    if abs(period / period_guess - 1) > 0.02:
        raise NoiseError(f"kick run: fitted period {period * 1e12:.2f} ps against "
                         f"{period_guess * 1e12:.2f} ps of the nominal run")
    phi = np.concatenate([[0.0], sol[1 + ne:]])
    shift = np.diff(phi)
    # settling: within each segment after a kick, early and late crossings must agree
    settle_err = 0.0
    seg_of = np.array([s for _, s, _ in rows])
    tv_of = np.array([tv for _, _, tv in rows])
    for s in range(1, nk + 1):
        sel = seg_of == s
        if np.count_nonzero(sel) < 4:
            continue
        mid = np.median(tv_of[sel])
        early = resid[sel & (tv_of < mid)]
        late = resid[sel & (tv_of >= mid)]
        if len(early) and len(late):
            settle_err = max(settle_err, abs(float(np.mean(early) - np.mean(late))))
    # phase of each kick against the reference crossings before it
    tau_ref = first[ref_event] + float(sol[1 + ref_event])
    x = np.array([2 * np.pi * (((tk - tau_ref - phi[s]) / period) % 1.0) for s, tk in enumerate(kicks)])
    return Isf(x, shift, period, settle_err, float(np.sqrt(np.mean(resid ** 2))))


# ---------------------------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------------------------

def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined, comments (whole-line '*', inline ';' or ' $')
    and blank lines dropped, '=' closed up (w = 1 -> w=1)."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r";|\s\$", s, maxsplit=1)[0].rstrip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise NoiseError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return [re.sub(r"\s*=\s*", "=", l) for l in out]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    body: list[str] = field(default_factory=list)


def parse_subckts(lines: list[str]) -> tuple[dict[str, Subckt], list[str]]:
    """Subcircuits by lower-case name (the first definition wins, as in ngspice) and the lines
    outside any subcircuit."""
    subs: dict[str, Subckt] = {}
    outside: list[str] = []
    cur: Subckt | None = None
    for l in lines:
        tok = l.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise NoiseError(f"nested .subckt {tok[1]}")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1], ports)
        elif key == ".ends":
            if cur is None:
                raise NoiseError(".ends without .subckt")
            subs.setdefault(cur.name.lower(), cur)
            cur = None
        elif cur is not None:
            cur.body.append(l)
        else:
            outside.append(l)
    if cur is not None:
        raise NoiseError(f".subckt {cur.name} has no .ends")
    return subs, outside


def instance(line: str) -> tuple[str, list[str], str, list[str]] | None:
    """An X line as (name, nodes, subcircuit, parameters); None for other elements."""
    tok = line.split()
    if not tok[0].lower().startswith("x"):
        return None
    plain = [t for t in tok[1:] if "=" not in t]
    params = [t for t in tok[1:] if "=" in t]
    if not plain:
        raise NoiseError(f"instance without a subcircuit: {line!r}")
    return tok[0], plain[:-1], plain[-1], params


@dataclass
class PolyRes:
    where: str               # subcircuit name ('' at top level)
    name: str
    nodes: list[str]         # all terminals (r0 r1 [body])
    model: str
    params: list[str]

    @property
    def kind(self) -> str:
        return f"{self.model.lower()} {len(self.nodes)} " + " ".join(sorted(p.lower() for p in self.params))


def poly_resistors(subs: dict[str, Subckt], outside: list[str] = ()) -> list[PolyRes]:
    """Every res_high_po, res_xhigh_po, res_generic_po instance (any width variant)."""
    found = []
    for where, lines in [("", list(outside))] + [(s.name, s.body) for s in subs.values()]:
        for l in lines:
            inst = instance(l)
            if inst and POLY_RE.match(inst[2]):
                name, nodes, model, params = inst
                if len(nodes) < 2:
                    raise NoiseError(f"poly resistor {name} in {where or 'top'} has {len(nodes)} terminals")
                found.append(PolyRes(where, name, nodes, model, params))
    return found


def with_noise_elements(lines: list[str], added: dict[str, float | None]) -> list[str]:
    """The lines with a noise-only pair after each poly resistor instance whose kind needs one:
    added maps PolyRes.kind -> value of the noisy resistor (None: the kit makes 4kT/R)."""
    out = []
    for l in lines:
        out.append(l)
        inst = instance(l)
        if inst and POLY_RE.match(inst[2]):
            name, nodes, model, params = inst
            kind = PolyRes("", name, nodes, model, params).kind
            if kind not in added:
                raise NoiseError(f"poly resistor {name} ({kind}) was not calibrated")
            r = added[kind]
            if r is not None:
                a, b = nodes[0], nodes[1]
                out.append(f"Rnzp_{name} {a} {b} {r:.6g}")
                out.append(f"Rnzm_{name} {a} {b} {-r:.6g} noisy=0")
    return out


def write_netlist(subs: dict[str, Subckt], outside: list[str], transform=None) -> str:
    text = []
    for l in outside:
        text.append(l)
    for s in subs.values():
        body = transform(s.body) if transform else s.body
        text.append(f".subckt {s.name} " + " ".join(s.ports))
        text.extend(body)
        text.append(f".ends {s.name}")
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------------------------
# The design as the top cell wires it
# ---------------------------------------------------------------------------------------------

@dataclass
class Design:
    top_ports: list[str]
    ring_line: str                  # the ring instance, nodes as in the top cell
    buf_line: str | None            # the buffer instance
    chain_body: list[str]           # the top cell's other elements (the bias chain)
    ring_nodes: list[str]           # top-cell nets of the ring ports o1p o1n o2p o2n o3p o3n
    lines: list[str]                # nets from the bias chain to ring and buffer


def read_design(top_text: str, subs: dict[str, Subckt]) -> Design:
    tsubs, _ = parse_subckts(logical_lines(top_text))
    if "raksrc" not in tsubs:
        raise NoiseError("the top cell file has no .subckt raksrc")
    top = tsubs["raksrc"]
    ring = buf = None
    chain = []
    for l in top.body:
        inst = instance(l)
        if inst and inst[2].lower() == "ring":
            ring = inst
        elif inst and inst[2].lower() == "cmlbuf":
            buf = inst
        else:
            chain.append(l)
    if ring is None:
        raise NoiseError("the top cell has no ring instance")
    if "ring" not in subs:
        raise NoiseError("the netlist has no .subckt ring")
    rports = subs["ring"].ports
    if len(rports) != len(ring[1]):
        raise NoiseError(f"ring instance has {len(ring[1])} nodes, .subckt ring {len(rports)} ports")
    pmap = dict(zip([p.lower() for p in rports], ring[1]))
    ring_nodes = [pmap[p] for p in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")]
    chain_nets = set()
    for l in chain:
        tok = l.split()
        inst = instance(l)
        nets = inst[1] if inst else [t for t in tok[1:3]]
        chain_nets.update(n.lower() for n in nets)
    fixed = {p.lower() for p in top.ports}
    lines = []
    for inst in (ring, buf):
        if inst is None:
            continue
        for n in inst[1]:
            if n.lower() in chain_nets and n.lower() not in fixed and n not in lines:
                lines.append(n)
    if not lines:
        raise NoiseError("no bias line found between the bias chain and the ring")
    return Design(top.ports, " ".join([ring[0]] + ring[1] + [ring[2]] + ring[3]),
                  None if buf is None else " ".join([buf[0]] + buf[1] + [buf[2]] + buf[3]),
                  chain, ring_nodes, lines)


def device_classes(ring: Subckt) -> dict[str, str]:
    """A readable class for each device of the ring subcircuit (lower-case instance name ->
    'model g=... ds=...', drain and source in either order as the extraction has them): ring
    nodes read 'ring' (latch when gate and channel are on one stage's nodes, pair otherwise),
    bias lines by name, internal nets without their stage prefix."""
    ports = {p.lower() for p in ring.ports}

    def kind(net: str) -> str:
        n = net.lower()
        if RING_NODE_RE.match(n):
            return "ring"
        if n in ports:
            return n
        return re.sub(r"^xd\d_|\d+$", "", n)

    out = {}
    for l in ring.body:
        inst = instance(l)
        if not inst:
            continue
        name, nodes, model, _ = inst
        short = re.sub(r"^sky130_fd_pr__", "", model.lower())
        if POLY_RE.match(model):
            out[name.lower()] = "poly resistor " + "-".join(sorted(kind(n) for n in nodes[:2]))
        elif len(nodes) >= 3 and ("fet" in short):
            d, g, src = nodes[0], nodes[1], nodes[2]
            role = ""
            ring_term = next((t for t in (d, src) if RING_NODE_RE.match(t.lower())), None)
            if ring_term and RING_NODE_RE.match(g.lower()):
                role = "latch " if ring_term[1] == g[1] else "pair "
            ds = "/".join(sorted({kind(d), kind(src)}))
            out[name.lower()] = f"{role}{short} g={kind(g)} ds={ds}"
        else:
            out[name.lower()] = short
    return out


def generator_class(gen: str, classes: dict[str, str]) -> str:
    m_ = re.search(r"xring\.(x[^.]+)", gen)
    if m_:
        return classes.get(m_.group(1), "ring, other")
    if "xbuf" in gen or "cmlbuf" in gen:
        return "buffer"
    return "other"


def _renode(line: str, mapping: dict[str, str]) -> str:
    inst = instance(line)
    if inst is None:
        raise NoiseError(f"not an instance: {line}")
    name, nodes, sub, params = inst
    return " ".join([name] + [mapping.get(n.lower(), n) for n in nodes] + [sub] + params)


# ---------------------------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------------------------

FATAL = re.compile(r"(^\s*error\b|fatal|aborted|timestep too small|singular matrix|"
                   r"no such (vector|plot|variable)|doanalyses|transient op|cannot compute|"
                   r"unknown (subckt|model)|could not find)", re.I | re.M)


class Sim:
    def __init__(self, workdir: str):
        self.dir = workdir
        self.runs: list[tuple[str, float]] = []
        if shutil.which("ngspice") is None:
            raise NoiseError("ngspice is not on PATH")
        with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
            fh.write(SPICEINIT)

    def run(self, name: str, template: str, fill: dict[str, str]) -> str:
        """Fill a deck template, run it (one ngspice, one thread), check the log; returns it."""
        with open(os.path.join(TEMPLATES, template)) as fh:
            deck = fh.read()
        for key, val in fill.items():
            deck = deck.replace(f"@{key}@", val)
        left = re.findall(r"@[A-Z0-9_]+@", deck)
        if left:
            raise NoiseError(f"{template}: unfilled {sorted(set(left))}")
        return self.run_text(name, deck)

    def run_text(self, name: str, deck: str) -> str:
        """Run a deck given as text (written to NAME.sp in the work folder); returns the log."""
        path = os.path.join(self.dir, name + ".sp")
        with open(path, "w") as fh:
            fh.write(deck)
        t0 = time.monotonic()
        with open(os.path.join(self.dir, name + ".log"), "w") as log:
            rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.dir, stdout=log,
                                stderr=subprocess.STDOUT).returncode
        self.runs.append((name, time.monotonic() - t0))
        text = open(os.path.join(self.dir, name + ".log"), errors="replace").read()
        if rc != 0:
            raise NoiseError(f"ngspice {name}.sp exited with {rc}; see {name}.log")
        bad = [m.group(0) for m in FATAL.finditer(text)]
        if bad:
            line = next(l for l in text.splitlines() if FATAL.search(l))
            raise NoiseError(f"ngspice {name}.sp: {line.strip()!r}; see {name}.log")
        return text

    def raw(self, name: str):
        try:
            plots = read_raw(os.path.join(self.dir, name))
        except MeasureError as exc:
            raise NoiseError(str(exc)) from exc
        if len(plots) != 1:
            raise NoiseError(f"{name}: {len(plots)} plots")
        return plots[0]

    def spectrum(self, name: str, n: int = 2) -> np.ndarray:
        """onoise_spectrum of a noise run written by 'write NAME onoise_spectrum' (n points)."""
        p = self.raw(name)
        s = np.abs(p.vec("onoise_spectrum"))
        if len(s) != n or not np.all(np.isfinite(s)):
            raise NoiseError(f"{name}: {len(s)} noise points, expected {n}")
        return s


def _fmt(v: float) -> str:
    return f"{v:.9g}"


# ---------------------------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------------------------

def calibrate_resistors(sim: Sim, header: str, resistors: list[PolyRes], temp_c: float
                        ) -> tuple[dict[str, float | None], list[dict]]:
    """rescal.sp: per kind of poly resistor, R and the share of 4kT/R the kit makes."""
    kinds: dict[str, PolyRes] = {}
    for r in resistors:
        kinds.setdefault(r.kind, r)
    elems, analyses = [], []
    for i, (kind, r) in enumerate(kinds.items()):
        nodes = [f"nzr{i}", "0"] + ["0"] * (len(r.nodes) - 2)
        elems.append(" ".join([f"xnzr{i}"] + nodes + [r.model] + r.params))
        elems.append(f"inzr{i} 0 nzr{i} dc 100n ac 1")
        analyses += [f"noise v(nzr{i}) inzr{i} lin 2 1e3 2e3", "setplot previous",
                     f"write rescal_{i}.raw onoise_spectrum"]
    sim.run("rescal", "rescal.sp", {"HEADER": header, "ELEMENTS": "\n".join(elems),
                                      "ANALYSES": "\n".join(analyses)})
    op = sim.raw("rescal_op.raw")
    ref = sim.spectrum("rescal_ref.raw")
    four_kt = float(np.mean(ref ** 2)) / 1e3
    t_ngspice = four_kt / (4 * K_B) - 273.15
    if abs(t_ngspice - temp_c) > 1.0:
        raise NoiseError(f"ngspice's noise temperature {t_ngspice:.2f} C is not the header's {temp_c} C")
    added, table = {}, []
    for i, (kind, r) in enumerate(kinds.items()):
        v = float(op.vec(f"v(nzr{i})").real[0])
        r_ohm = v / 100e-9
        s = sim.spectrum(f"rescal_{i}.raw")
        share = float(np.mean(s ** 2)) / (four_kt * r_ohm)
        added[kind] = added_noise_resistor(r_ohm, share)
        table.append({"kind": kind, "r_ohm": r_ohm, "kit_share": share,
                      "added_ohm": added[kind], "count": sum(1 for x in resistors if x.kind == kind)})
    return added, table


def _chain_fill(name: str, design: Design, header: str, netlist: str, vctl: float, summer: str,
                analyses: list[str], transform) -> dict[str, str]:
    ports = ["vdd", "vss", "vctl", "iref", "en"] + design.lines
    body = transform(design.chain_body) if transform else design.chain_body
    chain = [f".subckt nzchain " + " ".join(ports)] + body + [".ends nzchain",
             "xnzchain vdd 0 vctl iref en " + " ".join(design.lines) + " nzchain"]
    return {"HEADER": header, "NETLIST": netlist, "VCTL": _fmt(vctl), "CHAIN": "\n".join(chain),
            "NAME": name,
            "SUMMER": summer, "ANALYSES": "\n".join(analyses)}


def _core(design: Design) -> str:
    ring = _renode(design.ring_line, {"vss": "0"})
    out = [ring]
    if design.buf_line:
        out.append(_renode(design.buf_line, {"vss": "0", "vdd": "vddb"}))
    return "\n".join(out)


def _line_sources(design: Design, levels: dict[str, float]) -> str:
    return "\n".join(f"vnzl_{n} {n} 0 dc {_fmt(levels[n])}" for n in design.lines)


@dataclass
class RingRun:
    f_hz: float
    t: np.ndarray
    v: dict[str, np.ndarray]
    t_a: float
    t_b: float


def _ring_runs(sim: Sim, header: str, netlist: str, design: Design, levels: dict[str, float],
               f_guess: float, with_sens: bool = True) -> tuple[RingRun, dict[str, float], float, float]:
    """Nominal run and the +/- SENS_DV runs of each line; returns the nominal run, df/dV of each
    line (Hz/V), the ring core's and the buffer's supply current (A)."""
    tstop = T_SETTLE + (NOM_CYCLES + 1.5) / f_guess
    nodes = design.ring_nodes
    save = ".save " + " ".join(f"v({n})" for n in nodes) + " i(vsup) i(vsupb)"
    runs = ["tran 10p " + _fmt(tstop) + " 0 " + _fmt(TMAX),
            "write ring_nom.raw " + " ".join(f"v({n})" for n in nodes) + " i(vsup) i(vsupb)",
            "destroy all"]
    for n in (design.lines if with_sens else []):
        for sign, tagn in ((1, "p"), (-1, "m")):
            runs += [f"alter vnzl_{n} dc = {_fmt(levels[n] + sign * SENS_DV)}",
                     "tran 10p " + _fmt(tstop) + " 0 " + _fmt(TMAX),
                     f"write ring_{n}_{tagn}.raw v({nodes[0]}) v({nodes[1]})", "destroy all"]
        runs.append(f"alter vnzl_{n} dc = {_fmt(levels[n])}")
    sim.run("ring" if with_sens else "ring_f", "ring.sp", {"HEADER": header, "NETLIST": netlist,
                                "LINES": _line_sources(design, levels), "CORE": _core(design),
                                "KICK": "", "SAVE": save, "RUNS": "\n".join(runs)})

    def freq(p) -> tuple[float, float, float]:
        t = p.vec("time").real
        d = (p.vec(f"v({nodes[0]})") - p.vec(f"v({nodes[1]})")).real
        if t[-1] < tstop * (1 - 1e-6):
            raise NoiseError(f"ring run ended at {t[-1] * 1e9:.2f} ns, not {tstop * 1e9:.2f} ns")
        try:
            tn = tone(t, d, T_SETTLE)
        except MeasureError as exc:
            raise NoiseError(f"ring run: {exc}") from exc
        return tn.f_hz, tn.t_a, tn.t_b

    p = sim.raw("ring_nom.raw")
    f, ta, tb = freq(p)
    t = p.vec("time").real
    sel = (t >= ta) & (t <= tb)

    def avg(y):
        ts, ys = t[sel], y[sel]
        return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))
    i_core = -avg(p.vec("i(vsup)").real)
    i_buf = -avg(p.vec("i(vsupb)").real)
    nom = RingRun(f, t, {n: p.vec(f"v({n})").real for n in nodes}, ta, tb)
    sens = {}
    for n in (design.lines if with_sens else []):
        fp = freq(sim.raw(f"ring_{n}_p.raw"))[0]
        fm = freq(sim.raw(f"ring_{n}_m.raw"))[0]
        sens[n] = (fp - fm) / (2 * SENS_DV)
    return nom, sens, i_core, i_buf


def _waveform_points(nom: RingRun, nodes: list[str], n_phases: int):
    """Crossing level, single-ended swing, reference time (o1p - o1n rising through zero), the
    node voltages at the N phases after it, and each node's delay (rad) behind o1p."""
    t = nom.t
    sel = (t >= nom.t_a) & (t <= nom.t_b)
    period = 1.0 / nom.f_hz
    levels = []
    for i in range(3):
        p, n = nom.v[nodes[2 * i]], nom.v[nodes[2 * i + 1]]
        d = p - n
        for rising in (True, False):
            for tc in crossings(t[sel], d[sel], rising):
                levels.append(0.5 * (np.interp(tc, t, p) + np.interp(tc, t, n)))
    v_cross = float(np.mean(levels))
    swing = float(np.ptp(nom.v[nodes[0]][sel]))
    d1 = nom.v[nodes[0]] - nom.v[nodes[1]]
    xr = crossings(t[sel], d1[sel], True)
    if len(xr) < 3:
        raise NoiseError("nominal ring run: fewer than 3 reference crossings")
    t_ref = float(xr[1])
    phases = 2 * np.pi * np.arange(n_phases) / n_phases
    held = [{n: float(np.interp(t_ref + ph / (2 * np.pi) * period, t, nom.v[n])) for n in nodes}
            for ph in phases]
    # each node's delay behind o1p: its rising crossing of the crossing level
    rise = {}
    for n in nodes:
        xs = crossings(t[sel], nom.v[n][sel] - v_cross, True)
        if not len(xs):
            raise NoiseError(f"node {n} never crosses the crossing level")
        rise[n] = xs
    t1 = rise[nodes[0]][0]
    delay = {}
    for n in nodes:
        after = rise[n][rise[n] >= t1]
        if not len(after):
            after = rise[n] + period
        delay[n] = 2 * np.pi * (((after[0] - t1) / period) % 1.0)
    return v_cross, swing, t_ref, phases, held, delay


def generators(plot) -> dict[str, np.ndarray]:
    """Noise generators of a .noise spectrum written with its per-generator summary
    ('noise ... 1', then 'write FILE all'): name -> amplitude^2 at each frequency (A^2/Hz for a
    unit-ohm output). Generators are the leaves (a device's total is the prefix of its
    generators' names); their sum must be the total onoise_spectrum."""
    col = {n.lower(): i for i, n in enumerate(plot.names)}
    names = sorted(k for k in col if k.startswith("onoise") and k != "onoise_spectrum")
    leaves = {}
    for i, k in enumerate(names):
        # sorted: a device's generators (k + '.' or k + '_' ...) follow its total directly
        nxt = names[i + 1] if i + 1 < len(names) else ""
        if nxt.startswith(k + ".") or nxt.startswith(k + "_"):
            continue
        amp2 = np.abs(plot.data[:, col[k]]) ** 2
        if np.any(amp2 > 0):
            leaves[k] = amp2
    total = np.abs(plot.vec("onoise_spectrum")) ** 2
    summed = np.sum(list(leaves.values()), axis=0) if leaves else np.zeros_like(total)
    if not np.allclose(summed, total, rtol=0.01, atol=1e-40):
        raise NoiseError(f"{plot.name}: the generators sum to {summed} against the total {total}")
    return leaves


@dataclass
class CellNoise:
    c_node: float
    nodes: list[str]
    # per held point (0: crossing, then the N phases), per stage: generator name -> (pp, pn, c)
    # each an array [at fm, at f0] (A^2/Hz)
    points: list[list[dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]]]]
    totals: list[dict[str, np.ndarray]]         # per point: node -> total [fm, f0]


def _cell_noise(sim: Sim, header: str, netlist_nz: str, design: Design, levels: dict[str, float],
                v_cross: float, held: list[dict[str, float]], f0: float, fm: float) -> CellNoise:
    """cell.sp: C_node of the first ring node, and every noise generator's current into each
    node of each stage and its cross-spectrum between the two (from their difference), at fm
    and f0, at the crossing and at each held phase."""
    nodes = design.ring_nodes
    holds = []
    for k, n in enumerate(nodes):
        ac = " ac 1" if k == 0 else ""
        holds.append(f"vh{k} {n} 0 dc {_fmt(v_cross)}{ac}")
        holds.append(f"hh{k} nzh{k} 0 vh{k} 1")
    for i in range(3):
        holds.append(f"enzd{i} nzd{i} 0 nzh{2 * i} nzh{2 * i + 1} 1")
    points = [{n: v_cross for n in nodes}] + list(held)
    outs = [(f"nzh{k}", f"n{k}") for k in range(6)] + [(f"nzd{i}", f"d{i}") for i in range(3)]
    res, totals = [], []
    c_node = None
    # a few points a run: the per-generator spectra (about 0.5 MB each) are read and deleted
    # after each run, so the work folder stays small
    for first in range(0, len(points), CELL_BATCH):
        batch = range(first, min(first + CELL_BATCH, len(points)))
        an = []
        if first == 0:
            an = [f"ac lin 1 {_fmt(f0)} {_fmt(f0)}", "write cell_ac.raw i(vh0)"]
        for j in batch:
            for k, n in enumerate(nodes):
                an.append(f"alter vh{k} dc = {_fmt(points[j][n])}")
            for node, tagn in outs:
                an += [f"noise v({node}) vnzin lin 2 {_fmt(fm)} {_fmt(f0)} 1", "setplot previous",
                       f"write cell_{j}_{tagn}.raw all", "destroy all"]
        name = f"cell_{first // CELL_BATCH}"
        sim.run(name, "cell.sp", {"HEADER": header, "NETLIST": netlist_nz,
                                  "LINES": _line_sources(design, levels), "CORE": _core(design),
                                  "HOLDS": "\n".join(holds), "ANALYSES": "\n".join(an)})
        if first == 0:
            y = complex(sim.raw("cell_ac.raw").vec("i(vh0)")[0])
            c_node = abs(y.imag) / (2 * np.pi * f0)
        for j in batch:
            per_stage, tot = [], {}
            for i in range(3):
                files = [f"cell_{j}_n{2 * i}.raw", f"cell_{j}_n{2 * i + 1}.raw", f"cell_{j}_d{i}.raw"]
                gp, gn, gd = (generators(sim.raw(f)) for f in files)
                for f in files:
                    os.remove(os.path.join(sim.dir, f))
                tot[nodes[2 * i]] = np.sum(list(gp.values()), axis=0)
                tot[nodes[2 * i + 1]] = np.sum(list(gn.values()), axis=0)
                zero = np.zeros(2)
                st = {}
                for g in set(gp) | set(gn):
                    a, b = gp.get(g, zero), gn.get(g, zero)
                    st[g] = (a, b, 0.5 * (a + b - gd.get(g, zero)))
                per_stage.append(st)
            res.append(per_stage)
            totals.append(tot)
    return CellNoise(c_node, nodes, res, totals)


def _kick_run(sim: Sim, name: str, header: str, netlist: str, design: Design,
              levels: dict[str, float], nom: RingRun, t_ref: float, n_phases: int, dq: float) -> Isf:
    """One run with N kicks of charge dq into o1p, kick j at phase 2 pi j/N after a reference
    crossing of the nominal run (its measured phase is taken from the kick run itself)."""
    nodes = design.ring_nodes
    period = 1.0 / nom.f_hz
    # first kick after 3 settled periods past the nominal reference crossing
    n0 = math.ceil((T_SETTLE - t_ref) / period) + 3
    kicks = np.array([t_ref + (n0 + j * KICK_SPACING + j / n_phases) * period for j in range(n_phases)])
    tstop = kicks[-1] + KICK_SPACING * period
    amp = dq / (KICK_FLAT + KICK_EDGE)
    pts = ["0 0"]
    for tk in kicks:
        a = tk - KICK_FLAT / 2 - KICK_EDGE
        pts += [f"{_fmt(a)} 0", f"{_fmt(a + KICK_EDGE)} {_fmt(amp)}",
                f"{_fmt(a + KICK_EDGE + KICK_FLAT)} {_fmt(amp)}",
                f"{_fmt(a + 2 * KICK_EDGE + KICK_FLAT)} 0"]
    kick = f"ikick 0 {nodes[0]} pwl(\n+ " + "\n+ ".join(pts) + ")"
    save = ".save " + " ".join(f"v({n})" for n in nodes)
    runs = ["tran 10p " + _fmt(tstop) + " 0 " + _fmt(TMAX),
            f"write {name}.raw " + " ".join(f"v({n})" for n in nodes)]
    sim.run(name, "ring.sp", {"HEADER": header, "NETLIST": netlist,
                              "LINES": _line_sources(design, levels), "CORE": _core(design),
                              "KICK": kick, "SAVE": save, "RUNS": "\n".join(runs)})
    p = sim.raw(f"{name}.raw")
    t = p.vec("time").real
    if t[-1] < tstop * (1 - 1e-6):
        raise NoiseError(f"{name}: run ended at {t[-1] * 1e9:.2f} ns, not {tstop * 1e9:.2f} ns")
    events = []
    for i in range(3):
        d = (p.vec(f"v({nodes[2 * i]})") - p.vec(f"v({nodes[2 * i + 1]})")).real
        for rising in (True, False):
            events.append(crossings(t, d, rising))
    isf = isf_from_crossings(events, 0, kicks, T_SETTLE, period)
    big = float(np.max(np.abs(isf.shift_s)))
    if not big > 20 * isf.resid_rms_s:
        raise NoiseError(f"{name}: largest shift {big * 1e15:.1f} fs is not above the fit's "
                         f"noise ({isf.resid_rms_s * 1e15:.2f} fs rms)")
    if isf.settle_err_s > SETTLE_TOL * big:
        raise NoiseError(f"{name}: a segment has not settled after its kick (early and late "
                         f"crossings {isf.settle_err_s * 1e15:.1f} fs apart, largest shift "
                         f"{big * 1e15:.1f} fs)")
    return isf


def _chain(sim: Sim, name: str, header: str, netlist_nz: str, design: Design, vctl: float,
           sens: dict[str, float] | None, f0: float, fm: float, transform):
    """chain.sp: operating point (levels, supply current) and, with sensitivities, the noise of
    every line and of the summed frequency deviation at fm."""
    summer, an = "", []
    if sens is not None:
        prev = "0"
        el = []
        for i, n in enumerate(design.lines):
            el.append(f"enzf{i} nzf{i} {prev} {n} 0 {sens[n]:.9g}")
            prev = f"nzf{i}"
        summer = "* frequency deviation (Hz) = sum of df/dV_line * v(line)\n" + "\n".join(el)
        outs = [(f"nzf{len(design.lines) - 1}", "sum")] + [(n, n) for n in design.lines]
        for node, tagn in outs:
            an += [f"noise v({node}) vnzin lin 2 {_fmt(fm)} {_fmt(f0)}", "setplot previous",
                   f"write {name}_{tagn}.raw onoise_spectrum"]
    sim.run(name, "chain.sp", _chain_fill(name, design, header, netlist_nz, vctl, summer, an, transform))
    op = sim.raw(f"{name}_op.raw")
    levels = {n: float(op.vec(f"v({n})").real[0]) for n in design.lines}
    i_sup = -float(op.vec("i(vsup)").real[0])
    noise = None
    if sens is not None:
        noise = {tagn: sim.spectrum(f"{name}_{tagn}.raw") ** 2
                 for tagn in ["sum"] + list(design.lines)}
    return levels, i_sup, noise


def _read(path_or_text: str, workdir: str, name: str) -> tuple[str, str]:
    """(path, text) of a header or netlist given as a path (or as text, then written to workdir)."""
    if "\n" not in path_or_text and os.path.isfile(path_or_text):
        return os.path.abspath(path_or_text), open(path_or_text).read()
    if "\n" in path_or_text:
        p = os.path.join(workdir, name)
        with open(p, "w") as fh:
            fh.write(path_or_text)
        return p, path_or_text
    raise NoiseError(f"{name}: no such file {path_or_text!r}")


def _header_value(text: str, what: str) -> float:
    if what == "temp":
        m_ = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
    else:
        m_ = re.search(rf"^\s*\.param\s+{what}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not m_:
        raise NoiseError(f"the header sets no {what}")
    return float(m_.group(1))


# ---------------------------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------------------------

def ring_frequency(workdir: str, header: str, netlist: str, vctl: float, f_guess: float = F_REF,
                   *, top: str | None = None) -> float:
    """Frequency (Hz) of the ring alone at the bias chain's operating point for vctl (chain.sp and
    one nominal ring.sp run, about 15 s): for finding the control that gives about 1 GHz."""
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    hdr_path, _ = _read(header, workdir, "header.spice")
    net_path, net = _read(netlist, workdir, "cells.spice")
    subs, _ = parse_subckts(logical_lines(net))
    design = read_design(open(top or TOP_CELL).read(), subs)
    sim = Sim(workdir)
    levels, _, _ = _chain(sim, "chain_op", hdr_path, net_path, design, vctl, None, f_guess,
                          FM_HZ, None)
    nom, _, _, _ = _ring_runs(sim, hdr_path, net_path, design, levels, f_guess, with_sens=False)
    return nom.f_hz


def estimate(workdir: str, header: str, netlist: str, vctl: float, f0_hz: float, *,
             top: str | None = None, n_phases: int = N_PHASES, fm_hz: float = FM_HZ,
             log=None) -> dict:
    """Phase-noise estimate of raksrc at one corner (the corner of header) and control voltage.

    header, netlist: paths (signoff's $SIGNOFF_HEADER, $SIGNOFF_NETLIST: corner models and the
    listed cells, the ring extracted); top: the top cell (default cells/raksrc.spice); f0_hz: the
    frequency the caller expects at vctl (the model bench: 1 GHz at its model's control), which
    the ring run alone must reproduce within 5 %; the figures are taken at the ring's own f0 and
    pn_1mhz_dbc is scaled to 1 GHz. About 5 minutes on one core.
    Returns figures (dBc/Hz, dB, GHz, mW, ...; see the keys) and, for reading, dicts (shares of
    the cells' noise by device class, line sensitivities and noise, the resistor calibration,
    the ISF samples); raises NoiseError when anything fails."""
    if n_phases < 16:
        raise NoiseError(f"{n_phases} kick phases: the estimate needs at least 16")
    t_start = time.monotonic()
    say = log or (lambda msg: None)
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    hdr_path, hdr = _read(header, workdir, "header.spice")
    net_path, net = _read(netlist, workdir, "cells.spice")
    top_path = top or TOP_CELL
    top_text = open(top_path).read()
    vdd = _header_value(hdr, "vdd")
    temp_c = _header_value(hdr, "temp")
    sim = Sim(workdir)

    subs, outside = parse_subckts(logical_lines(net))
    design = read_design(top_text, subs)
    chain_lines = list(design.chain_body)
    resistors = poly_resistors(subs, outside) + poly_resistors({"top": Subckt("top", [], chain_lines)})
    if not resistors:
        raise NoiseError("no poly resistor in the netlist: nothing to calibrate (unexpected)")

    # 1. the kit's resistor noise, and the netlist the noise decks use
    say("resistor noise calibration")
    added, rtable = calibrate_resistors(sim, hdr_path, resistors, temp_c)
    add = lambda lines: with_noise_elements(lines, added)
    net_nz = os.path.join(workdir, "cells_noise.spice")
    with open(net_nz, "w") as fh:
        fh.write("* raksrc.noise: the netlist with a noise element beside each poly resistor\n")
        fh.write(write_netlist(subs, outside, add))

    # 2. the bias chain's operating point
    say("bias chain operating point")
    levels, i_chain, _ = _chain(sim, "chain_op", hdr_path, net_nz, design, vctl, None, f0_hz,
                                fm_hz, add)

    # 3. the ring alone: nominal and sensitivity runs
    say("ring nominal and sensitivity runs")
    nom, sens, i_core, i_buf = _ring_runs(sim, hdr_path, net_path, design, levels, f0_hz)
    f0 = nom.f_hz
    if abs(f0 / f0_hz - 1) > F0_TOL:
        raise NoiseError(f"the ring alone runs at {f0 / 1e9:.4f} GHz, the VCO at "
                         f"{f0_hz / 1e9:.4f} GHz: more than {F0_TOL * 100:.0f} % apart")
    period = 1 / f0
    nodes = design.ring_nodes
    v_cross, swing, t_ref, phases, held, delay = _waveform_points(nom, nodes, n_phases)

    # 4. node noise, held at the crossing and at the N phases; C_node
    say("delay-cell noise at held points")
    cell = _cell_noise(sim, hdr_path, net_nz, design, levels, v_cross, held, f0, fm_hz)
    c_node = cell.c_node
    q_max = c_node * swing
    dq = KICK_SHARE * q_max

    # 5. impulse sensitivity, and the same with half the kick
    say("impulse sensitivity (kick runs)")
    isf = _kick_run(sim, "kick", hdr_path, net_path, design, levels, nom, t_ref, n_phases, dq)
    isf_h = _kick_run(sim, "kick_half", hdr_path, net_path, design, levels, nom, t_ref,
                      n_phases, dq / 2)
    g = -2 * np.pi * isf.shift_s / (isf.period_s * dq)          # Gamma / q_max (1/C)
    g_h = -2 * np.pi * isf_h.shift_s / (isf_h.period_s * dq / 2)
    gam, gam_h = g * q_max, g_h * q_max
    g_rms, g_rms_h = gamma_rms(isf.x, gam), gamma_rms(isf_h.x, gam_h)
    peak = float(np.max(np.abs(gam)))
    dev = float(np.max(np.abs(periodic_interp(isf.x, isf_h.x, gam_h) - gam)))
    if abs(g_rms_h / g_rms - 1) > HALF_TOL or dev > HALF_TOL * peak:
        raise NoiseError(f"impulse sensitivity is not linear in the kick: Gamma_rms {g_rms:.4f} "
                         f"with dq, {g_rms_h:.4f} with dq/2; largest point difference "
                         f"{dev:.4f} (peak {peak:.4f})")
    gamma_dc = periodic_mean(isf.x, gam)

    # 6. delay cells' phase noise: every generator of every stage through its effective ISF
    #    (cyclostationary and correlated between the stage's two nodes); beside it, the two
    #    simpler readings: the stationary noise of the crossing point with the generators taken
    #    apart, and the uncorrelated node currents (Hajimiri and Lee's formula taken node by node)
    def stage_arrays(i, pts):
        names = sorted(set().union(*[set(pt[i]) for pt in pts]))
        shape = (len(names), len(pts), 2)
        pp, pn, cc = np.zeros(shape), np.zeros(shape), np.zeros(shape)
        for gi, nm in enumerate(names):
            for j, pt in enumerate(pts):
                if nm in pt[i]:
                    pp[gi, j], pn[gi, j], cc[gi, j] = pt[i][nm]
        return pp, pn, cc, names

    c0 = harm = c0_x = harm_x = 0.0
    per_stage = []
    classes = device_classes(subs["ring"])
    brk: dict[str, float] = {}
    for i in range(3):
        p_, n_ = nodes[2 * i], nodes[2 * i + 1]
        gp = periodic_interp(phases - delay[p_], isf.x, g)
        gn = periodic_interp(phases - delay[n_], isf.x, g)
        pp, pn, cc, names = stage_arrays(i, cell.points[1:])
        e0, e1 = stage_phase_psd(gp, gn, pp, pn, cc, fm_hz, each=True)
        a0, a1 = float(np.sum(e0)), float(np.sum(e1))
        for nm, v0, v1 in zip(names, e0, e1):
            cls = generator_class(nm, classes)
            kind = "flicker" if nm.endswith("1overf") else "thermal"
            key = f"{cls} ({kind})"
            brk[key] = brk.get(key, 0.0) + v0 + v1
        xp, xn, xc, _ = stage_arrays(i, cell.points[:1])
        rep = lambda arr: np.repeat(arr, n_phases, axis=1)
        b0, b1 = stage_phase_psd(gp, gn, rep(xp), rep(xn), rep(xc), fm_hz)
        c0, harm, c0_x, harm_x = c0 + a0, harm + a1, c0_x + b0, harm_x + b1
        per_stage.append(l_from_phase_psd(a0 + a1))
    l_cells = l_from_phase_psd(c0 + harm)
    total_cells = c0 + harm
    breakdown = {k: 100 * v / total_cells for k, v in sorted(brk.items(), key=lambda kv: -kv[1])
                 if 100 * v / total_cells >= 0.5}
    # the simple reading: node currents independent, white at f0 with Gamma_rms, slow at fm
    # with the ISF's mean
    simple = []
    s_max = 0.0
    for n in nodes:
        s_f0 = np.array([cell.totals[j + 1][n][1] for j in range(n_phases)])
        s_fm = np.array([cell.totals[j + 1][n][0] for j in range(n_phases)])
        s_max = max(s_max, float(np.max(s_f0)))
        simple.append({"x": phases, "g": periodic_interp(phases - delay[n], isf.x, g),
                       "s_th": s_f0, "s_fl": s_fm - s_f0})
    white_s, flick_s = cells_phase_psd(simple, fm_hz)
    n0 = simple[0]
    g_eff_rms = math.sqrt(periodic_mean(n0["x"], (n0["g"] * q_max) ** 2 * n0["s_th"] / max(n0["s_th"])))

    # 7. bias chain's noise through the ring's sensitivities
    say("bias chain noise")
    _, _, bnoise = _chain(sim, "chain_nz", hdr_path, net_nz, design, vctl, sens, f0, fm_hz, add)
    s_f = float(bnoise["sum"][0])
    l_bias = l_from_freq_psd(s_f, fm_hz)
    vbn = next((n for n in design.lines if n.lower() == "vbn"), None)
    if vbn is None:
        raise NoiseError(f"no line named vbn among {design.lines}")
    l_bias_vbn = l_from_freq_psd(sens[vbn] ** 2 * float(bnoise[vbn][0]), fm_hz)

    l_total = db_sum(l_cells, l_bias)
    p_core = vdd * i_core
    p_block = vdd * (i_chain + i_core + i_buf)
    out = {
        "pn_1mhz_dbc": to_1ghz(l_total, f0),
        "pn_cells_dbc": to_1ghz(l_cells, f0),
        "pn_bias_dbc": to_1ghz(l_bias, f0),
        "pn_at_f0_dbc": l_total,
        "pn_cells_c0_dbc": to_1ghz(l_from_phase_psd(c0), f0),
        "pn_cells_harmonic_dbc": to_1ghz(l_from_phase_psd(harm), f0),
        "pn_cells_cross_dbc": to_1ghz(l_from_phase_psd(c0_x + harm_x), f0),
        "pn_cells_uncorrelated_dbc": to_1ghz(l_from_phase_psd(white_s + flick_s), f0),
        "pn_stage1_dbc": to_1ghz(per_stage[0], f0),
        "pn_stage2_dbc": to_1ghz(per_stage[1], f0),
        "pn_stage3_dbc": to_1ghz(per_stage[2], f0),
        "pn_bias_vbn_dbc": to_1ghz(l_bias_vbn, f0),
        "f0_ghz": f0 / 1e9,
        "f0_caller_ghz": f0_hz / 1e9,
        "vctl_v": vctl,
        "fom_core_db": fom_db(l_total, f0, fm_hz, p_core),
        "fom_block_db": fom_db(l_total, f0, fm_hz, p_block),
        "p_core_mw": p_core * 1e3,
        "p_buffer_mw": vdd * i_buf * 1e3,
        "p_chain_mw": vdd * i_chain * 1e3,
        "p_block_mw": p_block * 1e3,
        "gamma_rms": g_rms,
        "gamma_rms_half_kick": g_rms_h,
        "gamma_dc": gamma_dc,
        "gamma_eff_rms": g_eff_rms,
        "gamma_peak": peak,
        "half_kick_max_dev": dev,
        "n_phases": n_phases,
        "qmax_fc": q_max * 1e15,
        "c_node_ff": c_node * 1e15,
        "swing_v": swing,
        "v_cross_v": v_cross,
        "kick_fc": dq * 1e15,
        "shift_max_ps": float(np.max(np.abs(isf.shift_s))) * 1e12,
        "fit_resid_fs": isf.resid_rms_s * 1e15,
        "settle_err_fs": max(isf.settle_err_s, isf_h.settle_err_s) * 1e15,
        "node_noise_cross_pa2": {n: float(cell.totals[0][n][1]) * 1e24 for n in nodes},
        "node_noise_cross_1mhz_pa2": {n: float(cell.totals[0][n][0]) * 1e24 for n in nodes},
        "node_noise_max_pa2": s_max * 1e24,
        "cells_share_pct": breakdown,
        "bias_frac_per_rthz": math.sqrt(s_f) / f0,
        "bias_sens_hz_per_mv": {n: sens[n] * 1e-3 for n in design.lines},
        "bias_line_nv_per_rthz": {n: math.sqrt(float(bnoise[n][0])) * 1e9 for n in design.lines},
        "line_levels_v": levels,
        "resistors": rtable,
        "runs_s": dict(sim.runs),
        "seconds": time.monotonic() - t_start,
        "isf": {"x": isf.x.tolist(), "gamma": gam.tolist(), "gamma_half": gam_h.tolist(),
                "x_half": isf_h.x.tolist()},
    }
    for key, val in out.items():
        if isinstance(val, (int, float)) and not math.isfinite(val):
            raise NoiseError(f"{key} is not finite ({val})")
    return out
