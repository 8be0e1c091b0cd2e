"""The command bench `model`: raksrc's Python model (raksrc/model.py) fitted from block simulations
at one corner and compared with the whole VCO at 0.8 V control, with the phase-noise estimate.

Run by signoff once a corner (``command = "python3 -m raksrc.model_bench"``) in the project root
with SIGNOFF_DIR, SIGNOFF_HEADER (models, .temp, .param vdd), SIGNOFF_NETLIST (the listed cells:
the ring extracted from its layout, the others schematic), SIGNOFF_CORNER and SIGNOFF_VDD set.
Every deck is a template under benches/model/ whose include line the script fills with the
header and the netlist (and cells/raksrc.spice for the whole VCO); it runs in $SIGNOFF_DIR, one
ngspice run a block simulation, in sequence, on one thread:

  1. vi.sp    the V-I transfer (vi fed by bias), DC sweeps of vctl at vdd and vdd +/- 0.18 V:
              R_vi, V_off and their supply slopes
  2. bias.sp  a DC fixture: bias from an ideal I_vi into two extracted rings held at the
              crossing, one with its latch line off: I_T and I_L a stage against I_vi, and the
              bias's supply sensitivity
  3. ring.sp  the extracted ring with bias (no line filters: they pass DC) and buffer, from an
              ideal I_vi at six currents spanning the band (I_vi at 0.2, 0.3, 0.45, 0.7, 1.0 and
              1.4 V control from step 1: mid-band, 0.8 V, lies between points): frequency and
              swing of stage 1, the delay law, the third stage's waveform; then mid-band current
              at vdd +/- 0.18 V (the ring's supply sensitivity)
  4. buf.sp   the buffer into its load: DC transfer and AC response (two poles)
  5. vco.sp   the whole VCO at 0.8 V control, as benches/tune.sp runs it (with the settling rule
              of raksrc/measure.py on its line filters)
Then the model is assembled and compared, and the phase-noise estimate (raksrc.noise) is called at the control voltage that gives 1 GHz in the model.

Figures (``name = number``): f_mid_err_pct, f_mid_model_ghz, f_mid_sim_ghz, hd3_dbc (model, worst
over 0.2..1.4 V), f_lo_ghz, f_hi_ghz, step1_pct, step_min_pct, step_max_pct (model), pushing
and amplitude at 0.8 V (model, with the transistors' amplitude and third harmonic beside them),
the fitted parameters, the fit checks, and the phase-noise figures with the period jitter.
Any failed simulation, measurement or fit exits non-zero; so does a missing raksrc.noise.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time

import numpy as np

from raksrc import measure as m
from raksrc import model as md

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
TOP_CELL = os.path.join(ROOT, "cells", "raksrc.spice")

# signoff's own ngspice mode (its start-up file), written beside the decks
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

# The decks connect these cells by position, in this port order (cells/raksrc.spice's).
PORTS = {
    "vi": "vdd vss vctl ioff iout ibias",
    "bias": "vdd vss iref ivi vbn vbnc vbl vbp vbb ibias_oa ioff",
    "lfilt": "vdd vss en vbnm vblm vbpm vbn vbl vbp",
    "ring": "vdd vss o1p o1n o2p o2n o3p o3n vbn vbnc vbl vbp en",
    "cmlbuf": "vdd vss inp inn outp outn vbb en",
}

DVDD = 0.18                          # supply steps of the pushing figures, as the push bench ...
VDD_RANGE = (1.62, 1.98)             # ... kept inside the specification's supply range
BAND = (0.2, 1.4)                    # control range of the specification
VCTL_MID = 0.8                       # the row's control voltage
GRID = [round(0.2 + 0.1 * i, 1) for i in range(13)]   # the tune bench's control points
RING_VCTLS = (0.2, 0.3, 0.45, 0.7, 1.0, 1.4)           # step 3's currents: I_vi at these controls
LOW_CONTROL_MAX = 0.4                # step 3 points at or below this control run longer
# Step 3's runs (the ring without the line filters, see benches/model/ring.sp): as the tune bench,
# the low points hold >= 12 periods of the slowest corner in their window: 90 ns, 13.7 periods at
# 0.152 GHz (f_lo at ss_hot since the band was re-centred in issue 18; the former 70 ns window,
# sized for 0.18 GHz, held 9 cycles there in the CI run of 6f28487, failure note 59T).
T_STOP_LO, T_FROM_LO = 140e-9, 50e-9
T_STOP_HI, T_FROM_HI = 60e-9, 35e-9
# Step 5, the whole VCO, as the tune bench runs 0.8 V: to 85 ns, measured from 60 ns.
T_STOP_VCO, T_FROM_VCO = 85e-9, 60e-9
EN_EDGE = 1e-9                       # every transient holds en low from 0 and raises it here
VCM_DROP = 0.2                       # step 2 holds the ring's nodes this far below vdd (crossing)
ORDERS = (1, 3, 5, 7, 9)             # odd harmonics of the ring's waveform kept by the model
VID_MAX, VID_STEP = 1.2, 0.02        # the buffer's DC sweep (V, differential)
I_RING_TOL = 0.05                    # the ring's supply current against 3 I_S from the fixture
F_NOISE = 1e9                        # phase noise is estimated at 1 GHz ...
FM_NOISE = 1e6                       # ... at 1 MHz offset
NOISE_REQUIRED = ("pn_1mhz_dbc", "fom_core_db", "fom_block_db")


class BenchError(Exception):
    """A simulation or a check of the bench failed."""


# ---------------------------------------------------------------------------------------------
# Decks and ngspice
# ---------------------------------------------------------------------------------------------

class Env:
    def __init__(self) -> None:
        try:
            self.dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
            self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
            self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as exc:
            raise BenchError(f"signoff's environment is incomplete ({exc}): SIGNOFF_DIR, "
                             "SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed") from exc
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        # supply points of the sensitivities: vdd -/+ 0.18 V, inside the supply range (at the
        # corners on its edge one side is vdd itself)
        self.vdd_lo = max(self.vdd - DVDD, VDD_RANGE[0])
        self.vdd_hi = min(self.vdd + DVDD, VDD_RANGE[1])
        if self.vdd_hi - self.vdd_lo < 0.5 * DVDD:
            raise BenchError(f"no room for a supply step around {self.vdd} V")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: no such file")
        os.makedirs(self.dir, exist_ok=True)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as fh:
            fh.write("\n".join(SPICEINIT) + "\n")


def check_ports(netlist: str) -> None:
    """The decks connect the cells by position: their ports must be those of PORTS."""
    text = open(netlist, encoding="latin-1").read().lower()
    for cell, ports in PORTS.items():
        found = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", text, re.M)
        if not found:
            raise BenchError(f"{netlist}: no subcircuit {cell}")
        got = found.group(1).split()
        if got != ports.split():
            raise BenchError(f"{cell}'s ports are now '{' '.join(got)}', the model decks connect "
                             f"'{ports}'")


def fill(env: Env, template: str, top: bool = False, **values: str) -> str:
    """A deck from benches/model/TEMPLATE: the @INCLUDE@ line becomes the header and netlist
    includes (and the top cell's), each @NAME@ the value given."""
    out = []
    for line in open(os.path.join(DECKS, template), encoding="latin-1"):
        if line.strip() == "@INCLUDE@":
            out.append(f".include {env.header}\n.include {env.netlist}\n")
            if top:
                out.append(f".include {TOP_CELL}\n")
            continue
        for key, value in values.items():
            line = line.replace(f"@{key}@", value)
        out.append(line)
    text = "".join(out)
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise BenchError(f"{template}: unfilled {' '.join(left)}")
    return text


def run_deck(env: Env, name: str, text: str, outputs: list[str]) -> float:
    """Write NAME.sp in the run folder, run ngspice on it (batch, one thread), and check that it
    ran clean and wrote every output; returns the seconds it took."""
    for out in outputs:
        path = os.path.join(env.dir, out)
        if os.path.exists(path):
            os.remove(path)
    deck = os.path.join(env.dir, name + ".sp")
    with open(deck, "w") as fh:
        fh.write(text)
    log = os.path.join(env.dir, name + ".log")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=env.dir, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - t0
    lines = open(log, encoding="latin-1").read().splitlines()
    bad = [ln for ln in lines if re.search(r"error|abort|singular|too small|no convergence",
                                            ln, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"{name}.sp: ngspice exited {rc}: " + "; ".join(bad[:5])
                         + f" (see {log})")
    for out in outputs:
        if not os.path.exists(os.path.join(env.dir, out)):
            raise BenchError(f"{name}.sp wrote no {out} (see {log})")
    print(f"# {name}.sp: {seconds:.0f} s", flush=True)
    return seconds


EMITTED: set[str] = set()


def emit(name: str, value: float) -> None:
    """Print a figure (raksrc.measure.emit: raises on a non-finite value); a name once only."""
    if name in EMITTED:
        raise BenchError(f"figure {name} printed twice")
    m.emit(name, value)
    EMITTED.add(name)


def one_plot(path: str) -> m.Plot:
    plots = m.read_raw(path)
    if len(plots) != 1:
        raise m.MeasureError(f"{path}: {len(plots)} plots, expected one")
    return plots[0]


def _mean(t: np.ndarray, y: np.ndarray) -> float:
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def _ua(i: float) -> str:
    """A current as the decks' foreach loops take it and name their raw files by."""
    return f"{i * 1e6:.4f}u"


# ---------------------------------------------------------------------------------------------
# Step 1: the V-I transfer
# ---------------------------------------------------------------------------------------------

def step_vi(env: Env) -> md.ViParams:
    text = fill(env, "vi.sp", VDD=f"{env.vdd:.4g}", DVS_LO=f"{env.vdd_lo - env.vdd:.4g}",
                DVS_HI=f"{env.vdd_hi - env.vdd:.4g}")
    run_deck(env, "vi", text, ["vi_lo.raw", "vi_mid.raw", "vi_hi.raw"])
    fits = []
    for point in ("lo", "mid", "hi"):
        p = one_plot(os.path.join(env.dir, f"vi_{point}.raw"))
        vctl = p.vec("v(v-sweep)").real
        ivi = p.vec("i(vsense)").real
        vdd = float(np.mean(p.vec("v(vdd)").real))
        r_vi, v_off, i_min = md.fit_vi(vctl, ivi, *BAND)
        fits.append((vdd, r_vi, v_off, i_min))
        print(f"# V-I at {vdd:.3f} V: R_vi {r_vi / 1e3:.4f} kohm, V_off {v_off * 1e3:.3f} mV, "
              f"floor {i_min * 1e6:.4f} uA", flush=True)
    (v_lo, r_lo, o_lo, _), (v_mid, r_mid, o_mid, i_min), (v_hi, r_hi, o_hi, _) = fits
    if abs(v_mid - env.vdd) > 1e-3:
        raise BenchError(f"V-I run at {v_mid} V, the corner's supply is {env.vdd} V")
    return md.ViParams(r_vi=r_mid, v_off=o_mid, i_min=i_min, vdd0=v_mid,
                       r_vi_per_v=(r_hi - r_lo) / (v_hi - v_lo) / r_mid,
                       v_off_per_v=(o_hi - o_lo) / (v_hi - v_lo))


# ---------------------------------------------------------------------------------------------
# Step 2: the bias ratios (DC fixture)
# ---------------------------------------------------------------------------------------------

def _fixture_currents(p: m.Plot) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(I_vi, I_T, I_L) of a fixture run: ring B's ground current is 3 I_T, ring A's
    3 (I_T + I_L)."""
    ivi = p.vec("i(i-sweep)").real
    ia = p.vec("i(vgra)").real
    ib = p.vec("i(vgrb)").real
    return ivi, ib / 3.0, (ia - ib) / 3.0


def step_bias(env: Env, vi: md.ViParams) -> md.BiasParams:
    # the sweep's points fall on the tune bench's control points: the V-I is a line in the band,
    # so 0.1 V of control is one current step
    i_lo = md.i_vi(vi, BAND[0])
    istep = md.i_vi(vi, BAND[0] + 0.1) - i_lo
    i_hi = md.i_vi(vi, BAND[1]) + 0.5 * istep
    i_push = md.i_vi(vi, VCTL_MID)
    text = fill(env, "bias.sp", VCM_DROP=f"{VCM_DROP:g}", IMIN=_ua(i_lo), IMAX=_ua(i_hi),
                ISTEP=_ua(istep), IVI_PUSH=_ua(i_push), DVS_LO=f"{env.vdd_lo - env.vdd:.4g}",
                DVS_HI=f"{env.vdd_hi - env.vdd:.4g}")
    run_deck(env, "bias", text, ["bias_mid.raw", "bias_lo.raw", "bias_hi.raw"])
    ivi, it, il = _fixture_currents(one_plot(os.path.join(env.dir, "bias_mid.raw")))
    if len(ivi) < len(GRID):
        raise md.FitError(f"bias fixture: {len(ivi)} points, expected {len(GRID)}")
    tail = md.fit_mirror(ivi, it)
    latch = md.fit_mirror(ivi, il)
    for i, a, b in zip(ivi[::2], it[::2], il[::2]):
        print(f"# bias at I_vi {i * 1e6:6.1f} uA: I_T {a * 1e6:7.1f} uA, I_L {b * 1e6:6.1f} uA, "
              f"beta {b / a:.3f}", flush=True)
    i_s = {}
    for point in ("lo", "hi"):
        p = one_plot(os.path.join(env.dir, f"bias_{point}.raw"))
        x, a, b = _fixture_currents(p)
        if len(x) != 1 or abs(x[0] - i_push) > 1e-3 * i_push:
            raise md.FitError(f"bias_{point}.raw: not the one mid-band point")
        i_s[point] = (float(a[0] + b[0]), float(np.mean(p.vec("v(vdd)").real)))
    (s_lo, v_lo), (s_hi, v_hi) = i_s["lo"], i_s["hi"]
    s_vdd = md.supply_slope(s_hi / s_lo, v_lo - vi.vdd0, v_hi - vi.vdd0)
    return md.BiasParams(tail=tail, latch=latch, vdd0=vi.vdd0, s_vdd=float(s_vdd))


# ---------------------------------------------------------------------------------------------
# Step 3: the extracted ring's delay against tail current
# ---------------------------------------------------------------------------------------------

def harmonics(t: np.ndarray, v: np.ndarray, tn: m.Tone, orders=ORDERS) -> np.ndarray:
    """Complex amplitudes of the given harmonics over the whole cycles that tone() took, with the
    time origin moved so that the fundamental's phase is zero."""
    grid = np.linspace(tn.t_a, tn.t_b, 64 * 2 * max(orders) * tn.cycles, endpoint=False)
    y = np.interp(grid, t, v)
    w = 2.0 * np.pi * tn.cycles / (tn.t_b - tn.t_a)
    amps = np.array([2.0 * np.mean(y * np.exp(-1j * n * w * (grid - tn.t_a))) for n in orders])
    phi = np.angle(amps[0])
    return amps * np.exp(-1j * np.array(orders) * phi)


def settled(p: m.Plot, t_from: float, what: str) -> None:
    """The settling rule (raksrc/measure.py): every line filter's resistor carries less than
    0.5 mV on average in the disabled state before the enable edge and over the window."""
    m.check_settled(p, 0.0, EN_EDGE, f"{what}, disabled state before the enable edge")
    m.check_settled(p, t_from, None, f"{what}, measuring window")


def ring_run(env: Env, name: str, t_from: float) -> dict:
    p = m.transient(os.path.join(env.dir, name))
    t = p.vec("time").real
    d1 = (p.vec("v(xdut.o1p)") - p.vec("v(xdut.o1n)")).real
    d3 = (p.vec("v(xdut.o3p)") - p.vec("v(xdut.o3n)")).real
    dout = (p.vec("v(outp)") - p.vec("v(outn)")).real
    tn = m.tone(t, d1, t_from)              # raises: no oscillation, too few cycles, unsettled
    tn3 = m.tone(t, d3, t_from)
    tno = m.tone(t, dout, t_from)
    sel = t >= t_from
    cm3 = 0.5 * (p.vec("v(xdut.o3p)") + p.vec("v(xdut.o3n)")).real
    return {"f": tn.f_hz, "dv": 0.5 * tn.vpp,
            "xh": harmonics(t, d3, tn3),
            "i_ring": -_mean(t[sel], p.vec("i(vring)").real[sel]),
            "cm3": _mean(t[sel], cm3[sel]),
            "out_vpp": tno.vpp, "out_hd3": m.harmonic_dbc(t, dout, t_from, 3, tno)}


def step_ring(env: Env, vi: md.ViParams, bias: md.BiasParams) -> tuple[md.RingParams, dict]:
    points = [(v, md.i_vi(vi, v)) for v in RING_VCTLS]
    low = [_ua(i) for v, i in points if v <= LOW_CONTROL_MAX + 1e-9]
    high = [_ua(i) for v, i in points if v > LOW_CONTROL_MAX + 1e-9]
    if not low or not high:
        raise BenchError("step 3 needs points in both lists")
    i_push = md.i_vi(vi, VCTL_MID)
    text = fill(env, "ring.sp", IVI_LO=" ".join(low), IVI_HI=" ".join(high),
                TSTOP_LO=f"{T_STOP_LO * 1e9:g}n", TSTOP_HI=f"{T_STOP_HI * 1e9:g}n",
                IVI_PUSH=_ua(i_push), DVS_LO=f"{env.vdd_lo - env.vdd:.4g}",
                DVS_HI=f"{env.vdd_hi - env.vdd:.4g}")
    names = [f"ring_{s}.raw" for s in low + high]
    run_deck(env, "ring", text, names + ["ring_push_lo.raw", "ring_push_hi.raw"])
    runs = []
    for (v, ivi), name in zip(points, names):
        r = ring_run(env, name, T_FROM_LO if v <= LOW_CONTROL_MAX + 1e-9 else T_FROM_HI)
        it, il = md.tail_currents(bias, ivi)
        r.update(vctl=v, ivi=ivi, i_t=it, i_s=it + il)
        runs.append(r)
    i_s = np.array([r["i_s"] for r in runs])
    if np.any(np.diff(i_s) <= 0):
        raise md.FitError("step 3: load currents do not rise with I_vi")
    dv = np.array([r["dv"] for r in runs])
    f = np.array([r["f"] for r in runs])
    c0, c1, t0 = md.fit_delay(i_s, dv, f)
    ring0 = md.RingParams(c0=c0, c1=c1, t0=t0, ln_is=tuple(np.log(i_s).tolist()),
                          dv=tuple(dv.tolist()),
                          harmonics=tuple(tuple(r["xh"].tolist()) for r in runs),
                          vdd0=vi.vdd0, s_vdd=0.0)
    # checks: the delay law against each run, the fixture's I_S against the ring's supply current
    fit_err = []
    ring_err = []
    for r in runs:
        fm = md.ring_frequency(ring0, r["i_s"])
        fit_err.append(100.0 * (fm / r["f"] - 1.0))
        ring_err.append(100.0 * (r["i_ring"] / (3.0 * r["i_s"]) - 1.0))
        print(f"# ring at {r['vctl']:.2f} V (I_vi {r['ivi'] * 1e6:.2f} uA): I_T "
              f"{r['i_t'] * 1e6:.1f} uA, beta {r['i_s'] / r['i_t'] - 1:.3f}, f "
              f"{r['f'] / 1e9:.4f} GHz (law {fit_err[-1]:+.2f} %), dV {r['dv'] * 1e3:.0f} mV, "
              f"ring current {r['i_ring'] * 1e3:.3f} mA ({ring_err[-1]:+.2f} % against "
              f"3 I_S), at the load {r['out_vpp'] * 1e3:.0f} mVpp, HD3 {r['out_hd3']:.1f} dBc",
              flush=True)
    # supply runs: the ring's own sensitivity, with the bias's part (step 2) taken out; their
    # ring currents check the bias's supply sensitivity too
    ratio = {}
    for point, vdd in (("lo", env.vdd_lo), ("hi", env.vdd_hi)):
        r = ring_run(env, f"ring_push_{point}.raw", T_FROM_HI)
        it, il = md.tail_currents(bias, i_push, vdd)
        ratio[point] = r["f"] / md.ring_frequency(ring0, it + il)
        ring_err.append(100.0 * (r["i_ring"] / (3.0 * (it + il)) - 1.0))
        print(f"# ring at {vdd:.2f} V supply (I_vi {i_push * 1e6:.2f} uA): f "
              f"{r['f'] / 1e9:.4f} GHz, ring current {r['i_ring'] * 1e3:.3f} mA "
              f"({ring_err[-1]:+.2f} % against 3 I_S)", flush=True)
    worst_ring = m.worst_abs(ring_err)
    if abs(worst_ring) > 100.0 * I_RING_TOL:
        raise BenchError(f"the ring's supply current departs from 3 I_S of the DC fixture by "
                         f"{worst_ring:.2f} %: the fixture does not read the tails")
    s_ring = md.supply_slope(ratio["hi"] / ratio["lo"], env.vdd_lo - vi.vdd0,
                             env.vdd_hi - vi.vdd0)
    ring = md.RingParams(c0=c0, c1=c1, t0=t0, ln_is=ring0.ln_is, dv=ring0.dv,
                         harmonics=ring0.harmonics, vdd0=vi.vdd0, s_vdd=float(s_ring))
    info = {"runs": runs, "delay_fit_err_pct": m.worst_abs(fit_err),
            "i_ring_check_pct": worst_ring,
            "cm3": float(np.mean([r["cm3"] for r in runs]))}
    return ring, info


# ---------------------------------------------------------------------------------------------
# Step 4: the buffer's transfer
# ---------------------------------------------------------------------------------------------

def step_buffer(env: Env, vi: md.ViParams, vcm: float) -> md.BufferParams:
    text = fill(env, "buf.sp", IVI_MID=_ua(md.i_vi(vi, VCTL_MID)), VCM=f"{vcm:.4f}",
                VID_MAX=f"{VID_MAX:g}", VID_STEP=f"{VID_STEP:g}")
    run_deck(env, "buf", text, ["buf_dc.raw", "buf_ac.raw"])
    p = one_plot(os.path.join(env.dir, "buf_dc.raw"))
    vid = p.vec("v(v-sweep)").real
    vout = (p.vec("v(outp)") - p.vec("v(outn)")).real
    if len(vid) < 20 or np.any(np.diff(vid) <= 0):
        raise md.FitError("buffer DC sweep: too few or unordered points")
    if np.any(np.diff(vout) < -1e-6 * np.max(np.abs(vout))):
        raise md.FitError("buffer DC transfer is not monotonic")
    p = one_plot(os.path.join(env.dir, "buf_ac.raw"))
    freq = p.vec("frequency").real
    h = p.vec("v(outp)") - p.vec("v(outn)")
    p1, p2 = md.fit_poles(freq, h)
    return md.BufferParams(vid=tuple(vid.tolist()), vout=tuple(vout.tolist()), p1=p1, p2=p2)


# ---------------------------------------------------------------------------------------------
# Step 5: the whole VCO at 0.8 V
# ---------------------------------------------------------------------------------------------

def step_vco(env: Env) -> dict:
    text = fill(env, "vco.sp", top=True, TSTOP=f"{T_STOP_VCO * 1e9:g}n")
    run_deck(env, "vco", text, ["vco.raw"])
    p = m.transient(os.path.join(env.dir, "vco.raw"))
    settled(p, T_FROM_VCO, "vco.raw")
    t = p.vec("time").real
    d = (p.vec("v(outp)") - p.vec("v(outn)")).real
    tn = m.tone(t, d, T_FROM_VCO)
    return {"f": tn.f_hz, "vpp": tn.vpp, "hd3": m.harmonic_dbc(t, d, T_FROM_VCO, 3, tn)}


# ---------------------------------------------------------------------------------------------
# Phase noise (raksrc.noise)
# ---------------------------------------------------------------------------------------------

def phase_noise(env: Env, params: md.ModelParams) -> None:
    try:
        from raksrc import noise
    except ModuleNotFoundError as exc:
        raise BenchError(f"raksrc.noise is missing ({exc}): no phase-noise estimate, so no "
                         "pn_1mhz_dbc, FOM or jitter, and the bench fails") from exc
    vctl = md.vctl_for(params, F_NOISE)
    emit("vctl_1ghz_v", vctl)
    workdir = os.path.join(env.dir, "noise")
    os.makedirs(workdir, exist_ok=True)
    try:
        res = noise.estimate(workdir, env.header, env.netlist, vctl, F_NOISE)
    except Exception as exc:        # the estimate's own failure fails the bench, named
        raise BenchError(f"raksrc.noise.estimate failed: {type(exc).__name__}: {exc}") from exc
    if not isinstance(res, dict):
        raise BenchError("raksrc.noise.estimate returned no dict")
    for key in NOISE_REQUIRED:
        if key not in res:
            raise BenchError(f"raksrc.noise.estimate gave no {key}")
    for key in NOISE_REQUIRED:
        emit(key, float(res[key]))
    # the estimate's parts: phase-noise and FOM figures under their own names, the others under
    # noise_NAME, so that none is printed twice under one name
    for key, value in res.items():
        if key in NOISE_REQUIRED or not re.fullmatch(r"[a-z][a-z0-9_]*", str(key)):
            continue
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            own = key.startswith(("pn_", "fom_")) and key not in EMITTED
            emit(key if own else f"noise_{key}", float(value))
    emit("jitter_period_fs", 1e15 * md.period_jitter(float(res["pn_1mhz_dbc"]), FM_NOISE, F_NOISE))


# ---------------------------------------------------------------------------------------------

def run() -> None:
    t_start = time.monotonic()
    env = Env()
    check_ports(env.netlist)
    print(f"# model bench at {env.corner}, vdd {env.vdd} V, in {env.dir}", flush=True)

    vi = step_vi(env)
    bias = step_bias(env, vi)
    ring, info = step_ring(env, vi, bias)
    buf = step_buffer(env, vi, info["cm3"])
    sim = step_vco(env)
    params = md.ModelParams(vi=vi, bias=bias, ring=ring, buffer=buf)

    # the model over the band
    f = md.tuning(params, GRID)
    steps = md.steps_pct(f)
    outs = [md.output_at(params, v) for v in GRID]
    for v, fx, (vpp, hd3) in zip(GRID, f, outs):
        print(f"# model at {v:.1f} V: f {fx / 1e9:.4f} GHz, {vpp * 1e3:.0f} mVpp at the load, "
              f"HD3 {hd3:.1f} dBc", flush=True)
    f_mid = md.frequency(params, VCTL_MID)
    vpp_mid, hd3_mid = md.output_at(params, VCTL_MID)

    emit("f_mid_err_pct", 100.0 * abs(f_mid - sim["f"]) / sim["f"])
    emit("f_mid_model_ghz", f_mid / 1e9)
    emit("f_mid_sim_ghz", sim["f"] / 1e9)
    emit("hd3_dbc", m.worst_max([h for _, h in outs]))
    emit("f_lo_ghz", f[0] / 1e9)
    emit("f_hi_ghz", f[-1] / 1e9)
    emit("step1_pct", steps[0])
    emit("step_min_pct", m.worst_min(steps))
    emit("step_max_pct", m.worst_max(steps))
    emit("pushing_pct_per_v", md.pushing_pct_per_v(params, VCTL_MID, env.vdd_lo, env.vdd_hi))
    emit("amp_mid_mvpp", vpp_mid * 1e3)
    emit("amp_min_mvpp", 1e3 * m.worst_min([a for a, _ in outs]))
    emit("hd3_mid_dbc", hd3_mid)
    emit("amp_mid_sim_mvpp", sim["vpp"] * 1e3)
    emit("hd3_mid_sim_dbc", sim["hd3"])
    # fitted parameters
    emit("r_vi_kohm", vi.r_vi / 1e3)
    emit("v_off_mv", vi.v_off * 1e3)
    emit("vctl_knee_mv", 3e3 * vi.v_off)
    emit("k", bias.tail.k)
    emit("i_fl_ua", bias.tail.i_fl * 1e6)
    emit("i_c_ma", bias.tail.i_c * 1e3)
    it, il = md.tail_currents(bias, md.i_vi(vi, VCTL_MID))
    emit("i_t_mid_ua", it * 1e6)
    emit("beta", il / it)
    dv_mid = md.swing(ring, it + il)
    emit("c_node_ff", 1e15 * md.node_capacitance(ring, dv_mid))
    emit("c0_ff", ring.c0 * 1e15)
    emit("c1_ff_per_v", ring.c1 * 1e15)
    emit("t0_ps", ring.t0 * 1e12)
    emit("dv_mid_mv", 1e3 * dv_mid)
    emit("p1_ghz", buf.p1 / 1e9)
    emit("p2_ghz", buf.p2 / 1e9)
    emit("s_vi_pct_per_v", -100.0 * vi.r_vi_per_v)
    emit("s_bias_pct_per_v", 100.0 * bias.s_vdd)
    emit("s_ring_pct_per_v", 100.0 * ring.s_vdd)
    # fit checks
    emit("delay_fit_err_pct", info["delay_fit_err_pct"])
    emit("i_ring_check_pct", info["i_ring_check_pct"])
    print(f"# model and block simulations: {time.monotonic() - t_start:.0f} s", flush=True)

    phase_noise(env, params)
    print(f"# bench total: {time.monotonic() - t_start:.0f} s", flush=True)


def main() -> int:
    try:
        run()
    except (BenchError, m.MeasureError, md.FitError) as exc:
        msg = f"model bench failed: {type(exc).__name__}: {exc}"
        print(msg, file=sys.stderr, flush=True)
        print(f"# {msg}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
