"""Cases of the measurement code: the specification's four and those of design review DR8."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from raksrc import benches
from raksrc import measure as m


def sine(f, cycles, amp=0.4, points_per_cycle=200, phase=0.0, t0=0.0):
    t = t0 + np.arange(int(cycles * points_per_cycle) + 1) / (f * points_per_cycle)
    return t, amp * np.sin(2 * np.pi * f * (t - t0) + phase)


def write_raw(path, names, data, binary=True, complex_=False, cut=0):
    """A raw file in ngspice's layout (header, then binary doubles or ASCII values)."""
    kind = "complex" if complex_ else "real"
    head = (f"Title: test\nDate: today\nPlotname: Test\nFlags: {kind}\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(data)}\nVariables:\n")
    head += "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names))
    if binary:
        arr = np.asarray(data, dtype=complex if complex_ else float)
        if complex_:
            flat = np.empty((arr.shape[0], 2 * arr.shape[1]))
            flat[:, 0::2], flat[:, 1::2] = arr.real, arr.imag
            arr = flat
        body = (head + "Binary:\n").encode() + arr.astype("<f8").tobytes()
    else:
        lines = [head + "Values:\n"]
        for i, row in enumerate(data):
            vals = [f"{x.real:.15e},{x.imag:.15e}" if complex_ else f"{x:.15e}" for x in row]
            lines.append(f" {i}\t" + "\n\t".join(vals) + "\n\n")
        body = "".join(lines).encode()
    if cut:
        body = body[:-cut]
    with open(path, "wb") as fh:
        fh.write(body)


# --- the specification's cases -----------------------------------------------------------------

def test_sine_of_known_period_is_measured_tightly():
    f0 = 1.234567e9
    t, v = sine(f0, 40, phase=0.3)
    tn = m.tone(t, v, 0.0)
    assert tn.f_hz == pytest.approx(f0, rel=1e-4)       # a factor of 2 (or 0.01 %) shows
    assert tn.vpp == pytest.approx(0.8, rel=1e-3)
    assert tn.duty == pytest.approx(0.5, abs=1e-3)


def test_swapped_polarity_gives_the_same_frequency_and_swing():
    f0 = 0.45e9
    t, v = sine(f0, 30)
    a, b = m.tone(t, v, 0.0), m.tone(t, -v, 0.0)
    assert b.f_hz == pytest.approx(a.f_hz, rel=1e-4)
    assert b.vpp == pytest.approx(a.vpp, rel=1e-6)
    # A square wave with 30 % duty reads 70 % once inverted: the error is symmetric about 50 %.
    sq = np.where(np.mod(t * f0, 1.0) < 0.3, 0.4, -0.4)
    assert m.tone(t, sq, 0.0).duty == pytest.approx(0.3, abs=0.01)
    assert m.tone(t, -sq, 0.0).duty == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("pick,expect", [(m.worst_max, 2.5), (m.worst_min, -1.0)])
def test_worst_case_picks_in_both_orders(pick, expect):
    vals = [-1.0, 2.5, 0.3]
    assert pick(vals) == expect
    assert pick(list(reversed(vals))) == expect
    assert m.worst_abs([0.5, -3.0]) == m.worst_abs([-3.0, 0.5]) == -3.0


@pytest.mark.parametrize("binary", [True, False])
def test_empty_and_truncated_raw_files_fail(tmp_path, binary):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(m.MeasureError):
        m.read_raw(str(empty))
    t, v = sine(1e9, 12)
    full = tmp_path / "full.raw"
    write_raw(full, ["time", "v(outp)"], np.column_stack([t, v]), binary=binary)
    assert len(m.read_raw(str(full))[0].data) == len(t)
    cut = tmp_path / "cut.raw"
    write_raw(cut, ["time", "v(outp)"], np.column_stack([t, v]), binary=binary, cut=40)
    with pytest.raises(m.MeasureError):
        m.read_raw(str(cut))
    head_only = tmp_path / "head.raw"
    head_only.write_bytes(full.read_bytes()[:150])
    with pytest.raises(m.MeasureError):
        m.read_raw(str(head_only))


# --- design review DR8 ----------------------------------------------------------------------

def test_flat_line_fails():
    t = np.linspace(0, 50e-9, 5000)
    with pytest.raises(m.MeasureError):
        m.tone(t, np.zeros_like(t), 0.0)
    with pytest.raises(m.MeasureError):
        m.tone(t, np.full_like(t, 0.3), 0.0)


def test_two_percent_chirp_fails():
    f0, n = 1e9, 40
    t = np.linspace(0, n / f0, 40 * 200)
    # Instantaneous frequency rises by 2 % over the window.
    phase = 2 * np.pi * f0 * (t + 0.01 * t * t / t[-1])
    with pytest.raises(m.MeasureError, match="not settled"):
        m.tone(t, 0.4 * np.sin(phase), 0.0)


def test_nine_cycles_fail_and_ten_pass():
    t, v = sine(1e9, 9.5, phase=-np.pi / 2 + 0.1)     # nine rising-to-rising cycles
    with pytest.raises(m.MeasureError, match="cycles"):
        m.tone(t, v, 0.0)
    t, v = sine(1e9, 11.5, phase=-np.pi / 2 + 0.1)
    assert m.tone(t, v, 0.0).cycles >= 10


@pytest.mark.parametrize("pick", [m.worst_max, m.worst_min, m.worst_abs])
def test_nan_fails_in_both_orders(pick):
    with pytest.raises(m.MeasureError):
        pick([math.nan, 1.0])
    with pytest.raises(m.MeasureError):
        pick([1.0, math.nan])
    with pytest.raises(m.MeasureError):
        pick([])


def test_run_ending_before_it_settles_fails():
    f0 = 1e9
    t, v = sine(f0, 30)
    growing = v * (1 - np.exp(-t / 12e-9))             # amplitude still rising in the window
    with pytest.raises(m.MeasureError, match="not settled"):
        m.tone(t, growing, 0.0)
    with pytest.raises(m.MeasureError):
        m.tone(t, v, 0.0, t_to=t[-1] * 1.5)              # a window past the end of the run


def two_pole(f, a0=1e4, p1=1e3, p2=30e6, p3=None):
    s = 1j * f
    g = a0 / ((1 + s / p1) * (1 + s / p2))
    if p3:
        g = g / (1 + s / p3)
    return g


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(1, 10, 400)
    mg = m.phase_margin(f, two_pole(f))
    # Exact: |T| = 1 where a0 / sqrt((1+x1^2)(1+x2^2)) = 1.
    from scipy.optimize import brentq
    fu = brentq(lambda x: abs(two_pole(np.array([x]))[0]) - 1, 1e5, 1e9)
    pm = 180 + np.degrees(np.angle(two_pole(np.array([fu]))[0]))
    assert mg.ugf_hz == pytest.approx(fu, rel=0.01)
    assert mg.pm_deg == pytest.approx(pm, abs=0.5)


def test_phase_margin_unwraps_a_loop_past_180_degrees():
    f = np.logspace(1, 10, 400)
    g = two_pole(f, a0=1e5, p3=1e6)                     # three poles: unstable, PM < 0
    mg = m.phase_margin(f, g)
    assert mg.pm_deg < 0


def test_zero_and_two_unity_gain_crossings_fail():
    f = np.logspace(1, 10, 400)
    with pytest.raises(m.MeasureError, match="no unity"):
        m.phase_margin(f, 0.5 * two_pole(f) / 1e4)
    # A resonance at 100 MHz lifts the gain back above unity after the first crossing.
    peaked = two_pole(f) * (1 + 100 / (1 + ((f - 1e8) / 1e7) ** 2))
    with pytest.raises(m.MeasureError, match="crossings"):
        m.phase_margin(f, peaked)


# --- start-up ---------------------------------------------------------------------------

def test_full_swing_time_of_a_growing_sine():
    f0 = 1e9
    t, v = sine(f0, 60)
    env = np.clip((t - 5e-9) / 10e-9, 0, 1)            # ramps to full amplitude 5..15 ns
    ts = m.time_to_full_swing(t, v * env, 0.0, 0.8)
    assert 12e-9 < ts < 15.5e-9


def held_then_ringing(sign, hold, t_edge=1e-9, f0=0.35e9, amp=0.231, step=0.05e-9, end=80e-9):
    """An enable run's differential output as the startup bench sees it: 0 V with 0.5 mV of noise
    (the disabled buffer), then, just after the edge, a step in 50 ps to a level held at full
    amplitude (the buffer turned on onto the third stage's held state) for hold seconds, then an
    oscillation at full swing that starts from that level (the ring's first transition a quarter
    period after it)."""
    t = np.arange(0.0, end, 5e-12)
    rng = np.random.default_rng(23)
    v = 0.5e-3 * rng.standard_normal(len(t))
    t_on = t_edge + 0.02e-9
    t_go = t_on + step + hold
    rise = (t >= t_on) & (t < t_on + step)
    v[rise] += amp * (t[rise] - t_on) / step
    v[(t >= t_on + step) & (t < t_go)] += amp
    ring = t >= t_go
    v[ring] += amp * np.cos(2 * np.pi * f0 * (t[ring] - t_go))
    return t, sign * v, t_go + 0.25 / f0 - t_edge


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("hold", [8.73e-9, 10.75e-9, 25e-9])
def test_a_level_held_after_the_edge_is_no_swing(sign, hold):
    """Issue 23: a level held after the enable edge, whatever its sign, is no swing; full swing
    counts from the ring's first transition, so the time comes after the hold, in both
    polarities."""
    t, v, first = held_then_ringing(sign, hold)
    ts = m.time_to_full_swing(t, v, 1e-9, 0.462)
    assert ts > hold
    assert ts == pytest.approx(first, abs=5e-12)


def test_stuck_waveform_is_no_start():
    t = np.linspace(0, 60e-9, 6000)
    with pytest.raises(m.MeasureError):
        m.time_to_full_swing(t, np.full_like(t, 0.4), 0.0, 0.8)


def test_startup_counts_missing_runs_as_stuck(tmp_path, capsys):
    benches.post_startup(str(tmp_path))
    out = capsys.readouterr().out
    assert "stuck_runs = 20" in out
    assert "t_start_ns" not in out


def test_first_reach_interpolates_and_fails_when_never_reached():
    t = np.linspace(0, 10e-9, 1001)
    ramp = np.clip((t - 2e-9) / 4e-9, 0, 1)              # 0 -> 1 from 2 to 6 ns
    assert m.first_reach(t, ramp, 0.5, 1e-9) == pytest.approx(4e-9, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.first_reach(t, ramp, 1.5, 0.0)
    bad = ramp.copy()
    bad[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.first_reach(t, bad, 0.5, 0.0)


def _startup_raw(path, apart_until):
    """An enable run in the startup deck's vectors: the ring starts (a 0.5 GHz sine at the load
    growing from 2 ns), stage 1 is held 0.3 V apart until apart_until, and stage 1's tail current
    ramps to 1 mA from 1 to 5 ns (half at 3 ns)."""
    t = np.linspace(0, 130e-9, 26001)
    grow = np.clip((t - 2e-9) / 5e-9, 0, 1)
    load = 0.15 * grow * np.sin(2 * np.pi * 0.5e9 * t)
    o1 = np.where(t < apart_until, 0.3, 0.0) + 0.2 * grow * np.sin(2 * np.pi * 0.5e9 * t)
    itail = 1e-3 * np.clip((t - 1e-9) / 4e-9, 0, 1)
    names = ["time", "v(outp)", "v(outn)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)",
             "v(xdut.o2n)", "v(xdut.o3p)", "v(xdut.o3n)", "v(xdut.xring.gc1)", "i(vtail)"]
    zero = np.zeros_like(t)
    cols = [t, load, -load, 1.8 + o1 / 2, 1.8 - o1 / 2, zero, zero, zero, zero, zero, itail]
    for _, master, ring in m.FILTER_LINES:           # settled lines: both ends at 0.7 V
        names += [master, ring]
        cols += [zero + 0.7, zero + 0.7]
    write_raw(path, names, np.stack(cols, axis=1))


def test_startup_needs_stage_one_apart_at_half_tail_current(tmp_path):
    """Design review R4: held apart at the edge but released before the tail is half on is
    unverified; held until after it passes."""
    early, late = tmp_path / "early.raw", tmp_path / "late.raw"
    _startup_raw(early, 2e-9)
    _startup_raw(late, 4e-9)
    with pytest.raises(m.MeasureError, match="half tail current"):
        benches.startup_run(str(early), "en", 0.2)
    assert benches.startup_run(str(late), "en", 0.2) > 2e-9


# --- real ngspice raw files --------------------------------------------------------------

NGSPICE = shutil.which("ngspice") or "ngspice"     # a missing ngspice fails the case


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_reads_ngspice_raw_files(tmp_path, filetype):
    deck = tmp_path / "rc.sp"
    deck.write_text(f"""* RC driven by a 100 MHz sine
v1 a 0 sin(0 1 100meg) ac 1
r1 a b 1k
c1 b 0 1p
.control
set filetype={filetype}
tran 10p 200n
write tran.raw v(a) v(b)
ac dec 10 1meg 10g
write ac.raw v(b)
.endc
.end
""")
    subprocess.run([NGSPICE, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    p = m.transient(str(tmp_path / "tran.raw"))
    tn = m.tone(p.vec("time").real, p.vec("v(a)").real, 50e-9)
    assert tn.f_hz == pytest.approx(100e6, rel=1e-4)
    ac = m.read_raw(str(tmp_path / "ac.raw"))[0]
    h = ac.vec("v(b)")
    f = ac.vec("frequency").real
    assert np.iscomplexobj(h)
    k = np.argmin(abs(f - 159.15e6))
    assert abs(h[k]) == pytest.approx(1 / math.sqrt(2), rel=0.02)


def test_third_harmonic_of_a_square_wave_and_of_a_known_mix():
    """A square wave has its third harmonic at 1/3 of the fundamental (-9.54 dBc); a sine with a
    third harmonic of 0.1 reads -20 dBc. Both at a frequency that does not fit the window."""
    f = 0.4537e9
    t = np.linspace(0, 60e-9, 600001)
    square = np.sign(np.sin(2 * np.pi * f * t))
    assert m.harmonic_dbc(t, square, 10e-9) == pytest.approx(-9.54, abs=0.1)
    mix = np.sin(2 * np.pi * f * t) + 0.1 * np.sin(3 * 2 * np.pi * f * t + 0.3)
    assert m.harmonic_dbc(t, mix, 10e-9) == pytest.approx(-20.0, abs=0.05)
    assert m.harmonic_dbc(t, np.sin(2 * np.pi * f * t), 10e-9) < -80.0


def test_third_harmonic_of_too_few_cycles_fails():
    t = np.linspace(0, 20e-9, 200001)
    with pytest.raises(m.MeasureError):
        m.harmonic_dbc(t, np.sin(2 * np.pi * 0.3e9 * t), 0.0)


# --- the settling rule of the line filters (second review of the plan, case 1) -----------------

def _lines_raw(path, offset_mv, line="vbn", tau=None):
    """A run at 1 GHz whose line `line` carries offset_mv across its filter resistor (decaying
    with tau when given), every other line settled; en rises at 1 ns."""
    t = np.linspace(0, 60e-9, 60001)
    v = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    names, cols = ["time", "v(outp)", "v(outn)"], [t, v, -v]
    for name, master, ring in m.FILTER_LINES:
        off = np.zeros_like(t)
        if name == line:
            off = offset_mv * 1e-3 * (np.exp(-t / tau) if tau else np.ones_like(t)) * (t > 1e-9)
        names += [master, ring]
        cols += [0.7 + off, 0.7 + np.zeros_like(t)]
    write_raw(path, names, np.stack(cols, axis=1))
    return m.transient(str(path))


@pytest.mark.parametrize("line", ["vbn", "vbl", "vbp"])
def test_unsettled_line_fails_the_frequency(tmp_path, line):
    p = _lines_raw(tmp_path / "u.raw", 0.6, line)
    with pytest.raises(m.MeasureError, match=f"line {line} not settled"):
        benches.settled_tone(p, 30e-9, "u.raw")
    with pytest.raises(m.MeasureError, match="not settled"):      # a negative offset too
        benches.settled_tone(_lines_raw(tmp_path / "n.raw", -0.6, line), 30e-9, "n.raw")


def test_settled_lines_give_the_frequency(tmp_path):
    p = _lines_raw(tmp_path / "s.raw", 0.3)
    tn, worst = benches.settled_tone(p, 30e-9, "s.raw")
    assert tn.f_hz == pytest.approx(1e9, rel=1e-4)
    assert worst == pytest.approx(0.3e-3, rel=1e-3)


def test_line_settling_inside_the_window_is_judged_by_its_average(tmp_path):
    """An offset of 20 mV decaying with 10 ns averages about 0.05 mV over 30 to 60 ns: settled;
    with 100 ns it averages about 15 mV: not."""
    assert benches.settled_tone(_lines_raw(tmp_path / "a.raw", 20, "vbl", 10e-9), 30e-9, "a")[1] < 0.5e-3
    with pytest.raises(m.MeasureError, match="line vbl not settled"):
        benches.settled_tone(_lines_raw(tmp_path / "b.raw", 20, "vbl", 100e-9), 30e-9, "b")


def test_unsettled_disabled_state_fails(tmp_path):
    """The disabled state before the enable edge is checked too, not taken from the op."""
    t = np.linspace(0, 60e-9, 60001)
    v = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    names, cols = ["time", "v(outp)", "v(outn)"], [t, v, -v]
    for name, master, ring in m.FILTER_LINES:
        off = np.where(t < 1e-9, 1e-3, 0.0) if name == "vbp" else np.zeros_like(t)
        names += [master, ring]
        cols += [0.7 + off, 0.7 + np.zeros_like(t)]
    write_raw(tmp_path / "d.raw", names, np.stack(cols, axis=1))
    with pytest.raises(m.MeasureError, match="disabled state.*line vbp"):
        benches.settled_tone(m.transient(str(tmp_path / "d.raw")), 30e-9, "d.raw")


def test_missing_line_vector_fails(tmp_path):
    t = np.linspace(0, 60e-9, 60001)
    v = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    write_raw(tmp_path / "m.raw", ["time", "v(outp)", "v(outn)"], np.stack([t, v, -v], axis=1))
    with pytest.raises(m.MeasureError, match="not in plot"):
        benches.settled_tone(m.transient(str(tmp_path / "m.raw")), 30e-9, "m.raw")
