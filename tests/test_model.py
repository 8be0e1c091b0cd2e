"""Cases of the model (raksrc/model.py) and of its fits: a known parameter set gives its
hand-computed frequency, and a parameter that cannot be fitted raises."""

import math

import numpy as np
import pytest

from raksrc import model as md


def known_params(**ring_changes):
    vi = md.ViParams(r_vi=2000.0, v_off=0.1, i_min=0.0, vdd0=1.8)
    bias = md.BiasParams(tail=md.MirrorParams(k=5.0, i_fl=100e-6, i_c=math.inf),
                         latch=md.MirrorParams(k=2.5, i_fl=50e-6, i_c=math.inf), vdd0=1.8)
    ring = dict(c0=300e-15, c1=0.0, t0=100e-12 / 9.0, ln_is=(math.log(1e-4), math.log(1e-2)),
                dv=(0.3, 0.3), harmonics=((0.3, 0.0), (0.3, 0.0)), vdd0=1.8)
    ring.update(ring_changes)
    return md.ModelParams(vi=vi, bias=bias, ring=md.RingParams(**ring))


def test_known_parameters_give_hand_computed_frequency():
    # vctl = 0.9 V: I_vi = (0.9/3 - 0.1 V) / 2 kohm = 0.2 V / 2 kohm = 100 uA
    # I_T = 5 x 100 uA + 100 uA = 600 uA; I_L = 2.5 x 100 uA + 50 uA = 300 uA; I_S = 900 uA
    # t_d = (C_0 dV + C_1 dV^2) / I_S + t_0 with C_1 = 0: 300 fF x 0.3 V / 900 uA + 11.11 ps
    #     = 100 ps + 11.11 ps = 111.11 ps; f = 1 / (6 t_d) = 1 / 666.67 ps = 1.5 GHz
    p = known_params()
    assert md.i_vi(p.vi, 0.9) == pytest.approx(100e-6, rel=1e-12)
    it, il = md.tail_currents(p.bias, 100e-6)
    assert (it, il) == (pytest.approx(600e-6), pytest.approx(300e-6))
    assert md.stage_delay(p.ring, 900e-6) == pytest.approx(111.111e-12, rel=1e-5)
    f = md.frequency(p, 0.9)
    assert f == pytest.approx(1.5e9, rel=1e-9)
    # tight enough to catch a ring of 3 or 12 delays a period, or a lost latch current
    assert abs(f / 1.5e9 - 1.0) < 0.01


def test_mirror_compression_and_floor():
    # I_c = 1 mA at I_vi = 100 uA: I_T = (5 x 100 uA + 100 uA) / (1 + 0.1) = 545.45 uA
    m = md.MirrorParams(k=5.0, i_fl=100e-6, i_c=1e-3)
    assert md.mirror(m, 100e-6) == pytest.approx(600e-6 / 1.1, rel=1e-12)
    # below the knee (vctl < 3 V_off = 0.3 V) I_vi is the floor: I_S = 100 + 50 uA = 150 uA,
    # t_d = 90 fC / 150 uA + 11.11 ps = 611.11 ps, f = 1 / 3.6667 ns = 272.73 MHz
    p = known_params()
    assert md.i_vi(p.vi, 0.1) == 0.0
    assert md.frequency(p, 0.1) == pytest.approx(1.0 / (6 * (600e-12 + 100e-12 / 9)), rel=1e-9)


def test_swing_table_and_nonlinear_capacitance_enter_the_delay():
    # swing 0.3 V at 100 uA, 0.6 V at 10 mA; at I_S = 1 mA (halfway in ln I_S) 0.45 V:
    # t_d = 300 fF x 0.45 V / 1 mA + 11.11 ps = 135 ps + 11.11 ps = 146.11 ps
    p = known_params(dv=(0.3, 0.6))
    assert md.swing(p.ring, 1e-3) == pytest.approx(0.45, rel=1e-12)
    assert md.stage_delay(p.ring, 1e-3) == pytest.approx(135e-12 + 100e-12 / 9, rel=1e-12)
    # C_1 = -100 fF/V: C_node = 300 - 100 x 0.45 = 255 fF at that swing,
    # t_d = 255 fF x 0.45 V / 1 mA + 11.11 ps = 114.75 ps + 11.11 ps = 125.86 ps
    p = known_params(dv=(0.3, 0.6), c1=-100e-15)
    assert md.node_capacitance(p.ring, 0.45) == pytest.approx(255e-15, rel=1e-12)
    assert md.stage_delay(p.ring, 1e-3) == pytest.approx(114.75e-12 + 100e-12 / 9, rel=1e-12)


def test_pushing_from_the_ring_supply_factor():
    # only the ring's own factor: f follows (1 + 0.02 (vdd - vdd0)), 2 %/V in both halves, and
    # in the one half left at a corner on the supply range's edge
    p = known_params(s_vdd=0.02)
    assert md.pushing_pct_per_v(p, 0.9, 1.62, 1.98) == pytest.approx(2.0, rel=1e-9)
    assert md.pushing_pct_per_v(p, 0.9, 1.8, 1.98) == pytest.approx(2.0, rel=1e-9)
    assert md.pushing_pct_per_v(known_params(), 0.9, 1.62, 1.98) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(md.FitError):
        md.pushing_pct_per_v(p, 0.9, 1.8, 1.8)


def test_supply_slope_inverts_the_supply_factor():
    # (1 + 0.1 x 0.18) / (1 + 0.1 x 0) = 1.018: s = 0.1 /V from a one-sided step
    assert md.supply_slope(1.018, 0.0, 0.18) == pytest.approx(0.1, rel=1e-12)
    # (1 + 0.1 x 0.18) / (1 - 0.1 x 0.18) = 1.018 / 0.982
    assert md.supply_slope(1.018 / 0.982, -0.18, 0.18) == pytest.approx(0.1, rel=1e-12)
    with pytest.raises(md.FitError):
        md.supply_slope(float("nan"), -0.18, 0.18)


def test_vctl_for_inverts_the_tuning_curve():
    p = known_params()
    v = md.vctl_for(p, 1.5e9)
    assert v == pytest.approx(0.9, abs=1e-9)
    with pytest.raises(md.FitError):
        md.vctl_for(p, 50e9)


def test_period_jitter_from_phase_noise():
    # L = -85 dBc/Hz at 1 MHz from 1 GHz: sigma_T^2 = 10^-8.5 x (1e6)^2 / (1e9)^3
    # = 3.162e-9 x 1e12 / 1e27 = 3.162e-24 s^2, sigma_T = 1.778 ps
    assert md.period_jitter(-85.0, 1e6, 1e9) == pytest.approx(1.7783e-12, rel=1e-4)
    with pytest.raises(md.FitError):
        md.period_jitter(float("nan"), 1e6, 1e9)


def test_buffer_output_linear_and_limiting():
    vid = tuple(np.linspace(-1.0, 1.0, 201))
    linear = md.BufferParams(vid=vid, vout=tuple(0.5 * np.array(vid)), p1=1e15, p2=1e16)
    # a linear buffer passes the input's harmonics: 10 % third harmonic stays -20 dBc
    z = md.buffer_output(linear, np.array([0.4, 0.04]), 1e9)
    assert 20 * math.log10(abs(z[1]) / abs(z[0])) == pytest.approx(-20.0, abs=0.05)
    assert abs(z[0]) == pytest.approx(0.2, rel=1e-3)
    # its pole at f: the fundamental down by sqrt(2)
    pole = md.BufferParams(vid=vid, vout=linear.vout, p1=1e9, p2=1e16)
    z = md.buffer_output(pole, np.array([0.4]), 1e9)
    assert abs(z[0]) == pytest.approx(0.2 / math.sqrt(2), rel=1e-3)
    # a hard limiter at +/- 0.1 V driven by a 0.4 V sine: nearly a square wave, third harmonic
    # near -9.5 dBc (1/3)
    clip = md.BufferParams(vid=vid, vout=tuple(np.clip(vid, -0.1, 0.1)), p1=1e15, p2=1e16)
    z = md.buffer_output(clip, np.array([0.4, 0.0]), 1e9, points=4096)
    assert -11.5 < 20 * math.log10(abs(z[1]) / abs(z[0])) < -9.0
    # an input beyond the measured transfer cannot be modelled
    with pytest.raises(md.FitError):
        md.buffer_output(linear, np.array([1.5]), 1e9)


# ---------------------------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------------------------

def test_fit_vi_recovers_line_and_floor():
    v = np.arange(0.0, 1.8001, 0.02)
    i = np.maximum((v / 3 - 0.033) / 2200.0, 0.0)
    r_vi, v_off, i_min = md.fit_vi(v, i)
    assert r_vi == pytest.approx(2200.0, rel=1e-9)
    assert v_off == pytest.approx(0.033, rel=1e-9)
    assert i_min == 0.0


@pytest.mark.parametrize("case", ["nan", "few", "nonmonotonic", "curved"])
def test_fit_vi_raises(case):
    v = np.arange(0.0, 1.8001, 0.02)
    i = np.maximum((v / 3 - 0.033) / 2200.0, 0.0)
    if case == "nan":
        i[40] = float("nan")
    elif case == "few":
        v, i = v[:12], i[:12]          # nothing above 0.22 V: too few points in the band
    elif case == "nonmonotonic":
        i[50] = i[49] * 0.5
    else:
        i = i * (1 + 0.5 * v)          # 50 %/V curvature: not the converter's line
    with pytest.raises(md.FitError):
        md.fit_vi(v, i)


def test_fit_mirror_recovers_and_raises():
    x = np.linspace(15e-6, 200e-6, 13)
    y = (5.2 * x + 38e-6) / (1 + x / 6e-3)
    fit = md.fit_mirror(x, y)
    assert fit.k == pytest.approx(5.2, rel=1e-3)
    assert fit.i_fl == pytest.approx(38e-6, rel=1e-3)
    assert fit.i_c == pytest.approx(6e-3, rel=2e-2)
    with pytest.raises(md.FitError):
        md.fit_mirror(x[:3], y[:3])                    # too few points
    with pytest.raises(md.FitError):
        md.fit_mirror(x, y[::-1])                      # falling: not a mirror's output
    bad = y.copy()
    bad[4] = float("nan")
    with pytest.raises(md.FitError):
        md.fit_mirror(x, bad)


def test_fit_delay_recovers_and_raises():
    i_s = np.array([150e-6, 300e-6, 450e-6, 700e-6, 1.0e-3, 1.4e-3])
    dv = np.array([0.36, 0.33, 0.30, 0.27, 0.28, 0.29])
    f = 1.0 / (6.0 * ((380e-15 - 150e-15 * dv) * dv / i_s + 12e-12))
    c0, c1, t0 = md.fit_delay(i_s, dv, f)
    assert c0 == pytest.approx(380e-15, rel=1e-6)
    assert c1 == pytest.approx(-150e-15, rel=1e-5)
    assert t0 == pytest.approx(12e-12, rel=1e-5)
    with pytest.raises(md.FitError):
        md.fit_delay(i_s[:4], dv[:4], f[:4])           # too few points for three constants
    dead = f.copy()
    dead[2] = 0.0                                      # a ring that did not oscillate
    with pytest.raises(md.FitError):
        md.fit_delay(i_s, dv, dead)
    with pytest.raises(md.FitError):
        md.fit_delay(i_s, dv, np.full_like(f, float("nan")))
    with pytest.raises(md.FitError):                   # delay falling as the current falls
        md.fit_delay(i_s, dv, f[::-1])


def test_fit_poles_recovers_two_poles():
    f = np.logspace(7, 11, 161)
    h = 0.6 / ((1 + 1j * f / 3.5e9) * (1 + 1j * f / 20e9))
    p1, p2 = md.fit_poles(f, h)
    assert p1 == pytest.approx(3.5e9, rel=1e-3)
    assert p2 == pytest.approx(20e9, rel=1e-3)
    with pytest.raises(md.FitError):
        md.fit_poles(f[:3], h[:3])


# ---------------------------------------------------------------------------------------------
# The bench's own checks (no simulation)
# ---------------------------------------------------------------------------------------------

def test_bench_fails_without_the_noise_module(monkeypatch):
    import sys

    import raksrc
    from raksrc import model_bench as mb
    monkeypatch.setitem(sys.modules, "raksrc.noise", None)
    monkeypatch.delattr(raksrc, "noise", raising=False)
    with pytest.raises(mb.BenchError, match="raksrc.noise is missing"):
        mb.phase_noise(object(), known_params())


def test_deck_with_an_unfilled_value_raises():
    from raksrc import model_bench as mb

    class Env:
        header = "/nowhere/header.spice"
        netlist = "/nowhere/cells.spice"
    text = mb.fill(Env(), "vi.sp", VDD="1.8", DVS_LO="-0.18", DVS_HI="0.18")
    assert ".include /nowhere/header.spice\n.include /nowhere/cells.spice" in text
    assert "@VDD@" not in text and "@INCLUDE@" not in text
    with pytest.raises(mb.BenchError, match="unfilled"):
        mb.fill(Env(), "vi.sp", VDD="1.8")
