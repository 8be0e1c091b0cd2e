"""Cases of the limits-of-use bench's post step (raksrc.limits), on synthetic raw files written in
the deck's vectors and timing (benches/limits.sp)."""

import numpy as np
import pytest

from raksrc import limits as lim
from raksrc import measure as m
from test_measure import write_raw

VDD = 1.8
DT = 20e-12
F0 = 1e9                                     # a ring at 1 GHz: 20 cycles in the 20 ns window at vdd
REF = {"vbn": 0.7728, "vbl": 0.7826, "vbp": 0.6315}
PRE = {"ctl0": {"vbn": 0.6167, "vbl": 0.6401, "vbp": 1.7986},
       "ctlvdd": {"vbn": 0.8553, "vbl": 0.8604, "vbp": 0.2818}}
T_RET = {"ctl0": 180e-9, "ctlvdd": 150e-9}
T_END = {"ctl0": 540e-9, "ctlvdd": 450e-9}
TAU_MASTER = 30e-9
TAU_LINE = 3e-6
I_RUN, I_STANDBY = 9.4e-3, 0.8e-3
NAMES = ["time", "v(outp)", "v(outn)", "v(vdd)", "i(vsup)", "v(en)", "v(vctl)",
         "v(xdut.vbnm)", "v(xdut.vbn)", "v(xdut.vblm)", "v(xdut.vbl)", "v(xdut.vbpm)",
         "v(xdut.vbp)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)",
         "v(xdut.o3p)", "v(xdut.o3n)", "v(xdut.xlf.byp)", "v(xdut.xlf.bypp)"]


def _ramp(t, t0, v0, v1, tr=50e-12):
    return v0 + (v1 - v0) * np.clip((t - t0) / tr, 0.0, 1.0)


def _enable(t, rises, falls):
    """en: 0, then up at each rise and down at each fall (50 ps edges)."""
    en = np.zeros_like(t)
    for r in rises:
        en += _ramp(t, r, 0.0, VDD)
    for f in falls:
        en -= _ramp(t, f, 0.0, VDD)
    return en


def _ring(t, rises, falls, amp, start_delay=0.0, stop_after=None):
    """Differential output: a sine of amplitude amp growing with 1 ns from each rise of en
    (plus start_delay), zero while en is low; stop_after (s) ends the oscillation for good."""
    env = np.zeros_like(t)
    ends = list(falls) + [np.inf]
    for r, f in zip(rises, ends):
        on = (t >= r + start_delay) & (t < f)
        env[on] = 1.0 - np.exp(-(t[on] - r - start_delay) / 1e-9)
    if stop_after is not None:
        env[t >= stop_after] = 0.0
    return amp * env * np.sin(2 * np.pi * F0 * t)


def _bypass(t, rises, falls, t_bs):
    """lfilt's bypass control: high while en is low and for T_b after each rise."""
    byp = np.full_like(t, VDD)
    ends = list(falls) + [np.inf]
    for r, f, tb in zip(rises, ends, t_bs):
        byp[(t >= r + tb) & (t < f)] = 0.0
    return byp


def _bypass_p(t, rises, falls, t_ps, t_reset=2e-9):
    """vbp's bypass control: low until t_reset after each fall of en (its delay nodes reset),
    high from then on and for T_p + T_o' after each rise; t_ps None: it does not fall again."""
    bypp = np.full_like(t, VDD)
    ends = list(falls) + [np.inf]
    for r, f, tp in zip(rises, ends, t_ps):
        if tp is not None:
            bypp[(t >= r + tp) & (t < f + t_reset)] = 0.0
    return bypp


def _write(path, t, en, vctl, diff, masters, ring_side, isup, o1, byp, bypp=None):
    cols = {"time": t, "v(outp)": 1.5 + diff / 2, "v(outn)": 1.5 - diff / 2,
            "v(vdd)": np.full_like(t, VDD), "i(vsup)": -isup, "v(en)": en, "v(vctl)": vctl,
            "v(xdut.o1p)": VDD - 0.1 + o1 / 2, "v(xdut.o1n)": VDD - 0.1 - o1 / 2,
            "v(xdut.xlf.byp)": byp, "v(xdut.xlf.bypp)": byp if bypp is None else bypp}
    for i in (2, 3):
        cols[f"v(xdut.o{i}p)"] = VDD - 0.1 + diff / 2
        cols[f"v(xdut.o{i}n)"] = VDD - 0.1 - diff / 2
    for line, master, ring in m.FILTER_LINES:
        cols[master] = masters[line]
        cols[ring] = ring_side[line]
    write_raw(path, NAMES, np.stack([cols[n] for n in NAMES], axis=1))


def write_return(d, name, rests=False, tau_master=TAU_MASTER, offset_before=None, away=None,
                 amp=None, amp_after=None):
    """A control-outside-and-back run: en up at 1 ns, control from its outside value back to
    0.8 V at T_RET; the masters approach their 0.8 V values with tau_master, the ring side with
    TAU_LINE. rests: no oscillation until 20 ns after the return. offset_before: (line, V) held
    across that filter resistor before the return. away: a line whose ring side moves away.
    amp_after: the amplitude the ring moves to (with 20 ns) after the return."""
    t_ret, t_end = T_RET[name], T_END[name]
    t = np.arange(0.0, t_end + DT / 2, DT)
    en = _enable(t, [1e-9], [])
    v0 = 0.0 if name == "ctl0" else VDD
    vctl = v0 + (0.8 - v0) * np.clip((t - t_ret) / 1e-9, 0.0, 1.0)
    if amp is None:
        amp = 0.09 if name == "ctl0" else 0.14         # 180 mVpp at 0 V, 280 mVpp at vdd
    diff = _ring(t, [1e-9], [], amp, start_delay=(t_ret + 20e-9 if rests else 0.0))
    after = np.clip(t - t_ret, 0.0, None)
    if amp_after is not None:
        diff = diff * (1.0 + (amp_after / amp - 1.0) * (1.0 - np.exp(-after / 20e-9)))
    masters, ring_side = {}, {}
    for line in REF:
        pre, ref = PRE[name][line], REF[line]
        masters[line] = ref + (pre - ref) * np.exp(-after / tau_master)
        toward = -1.0 if line == away else 1.0
        ring_side[line] = pre + toward * (ref - pre) * (1.0 - np.exp(-after / TAU_LINE))
    if offset_before:
        line, v = offset_before
        ring_side[line] = ring_side[line] - np.where((t > 1e-9) & (t < t_ret), v, 0.0)
    isup = np.where(t > 1e-9, I_RUN, I_STANDBY)
    o1 = np.where(t < 1.5e-9, 0.3, 0.0) + diff
    _write(d / f"limits_{name}.raw", t, en, vctl, diff, masters, ring_side, isup, o1,
           _bypass(t, [1e-9], [], [25e-9]))


def write_ref(d):
    t = np.arange(0.0, 60e-9 + DT / 2, DT)
    en = _enable(t, [1e-9], [])
    diff = _ring(t, [1e-9], [], 0.14)
    lines = {k: np.full_like(t, v) for k, v in REF.items()}
    _write(d / "limits_ref.raw", t, en, np.full_like(t, 0.8), diff, lines, lines,
           np.where(t > 1e-9, I_RUN, I_STANDBY), np.where(t < 1.5e-9, 0.3, 0.0) + diff,
           _bypass(t, [1e-9], [], [25e-9]))


RESTART_TIMES = {0.2: ([1e-9, 66e-9, 226e-9], [61e-9, 166e-9], 326e-9),
                 1.4: ([1e-9, 66e-9, 206e-9], [61e-9, 146e-9], 287e-9)}


def write_restart(d, vctl, stuck_long=False, t_bs=(25e-9, 25e-9, 25e-9),
                  t_ps=(45e-9, 45e-9, 45e-9), apart=0.3, times=None, t_reset=2e-9):
    """An enable-drop run: en up at 1 ns, down 5 ns, later down 60 ns. stuck_long: the ring does
    not start after the long drop. t_bs: T_b after each rise; t_ps: vbp's T_p + T_o' after each
    rise (None: bypp does not fall); t_reset: bypp's rise after each fall of en. apart: stage 1
    held apart by this while en is low. times: (rises, falls, end) in place of the deck's."""
    rises, falls, t_end = times or RESTART_TIMES[vctl]
    t = np.arange(0.0, t_end + DT / 2, DT)
    en = _enable(t, rises, falls)
    diff = _ring(t, rises, falls, 0.15, stop_after=(falls[1] if stuck_long else None))
    low = en < VDD / 2
    lines = {k: np.full_like(t, v) for k, v in REF.items()}
    _write(d / f"limits_en_{vctl:.1f}.raw", t, en, np.full_like(t, vctl), diff, lines, lines,
           np.where(low, I_STANDBY, I_RUN), np.where(low, apart, 0.0) + diff,
           _bypass(t, rises, falls, t_bs), _bypass_p(t, rises, falls, t_ps, t_reset))


def write_standby(d, what, drift=0.0):
    t = np.arange(0.0, 30e-9 + DT / 2, DT)
    lines = {k: np.full_like(t, v) for k, v in REF.items()}
    vctl = 1.4 if what == "1.4" else VDD
    _write(d / f"limits_sb_{what}.raw", t, np.zeros_like(t), np.full_like(t, vctl),
           np.zeros_like(t), lines, lines, I_STANDBY * (1.0 + drift * t / t[-1]),
           np.full_like(t, 0.3), np.full_like(t, VDD))


def write_all(d):
    write_return(d, "ctl0")
    write_return(d, "ctlvdd")
    write_ref(d)
    for v in (0.2, 1.4):
        write_restart(d, v)
    write_standby(d, "1.4")
    write_standby(d, "vdd")


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in out.splitlines() if " = " in line and not line.startswith("#")}


# ---------------------------------------------------------------------------------------------

def test_a_good_run_prints_every_figure(tmp_path, capsys):
    write_all(tmp_path)
    lim.post_limits(str(tmp_path))
    f = figures(capsys.readouterr().out)
    assert f["restart_stuck"] == 0 and f["seq_faults"] == 0
    # full swing: the envelope's 90 % point (2.3 ns) taken at the start of the next period
    assert 1.5 < f["t_restart_ns"] < 4.5
    assert f["t_b_ns"] == pytest.approx(25.0, abs=0.1)
    assert f["rests_ctl0"] == 0 and f["rests_ctlvdd"] == 0
    assert f["f_ctl0_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert f["f_ctlvdd_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert f["swing_ctl0_mvpp"] == pytest.approx(180, rel=0.01)
    assert f["swing_ctlvdd_mvpp"] == pytest.approx(280, rel=0.01)
    assert f["i_ctlvdd_ma"] == pytest.approx(9.4, rel=1e-3)
    # masters within 5 % of their excursion: 3 tau (90 ns), to the next 2 ns bin
    assert 89.0 < f["recover_ctl0_ns"] < 93.0
    assert 89.0 < f["recover_ctlvdd_ns"] < 93.0
    # at the end of the 0 V run, vbp still has (0.6315 - 1.7986) exp(-360 ns / 3 us) to go
    # (the average over the last 40 ns)
    assert f["line_offset_after_return_mv"] == pytest.approx(1167.1 * np.exp(-0.34 / 3.0), rel=0.01)
    assert f["lines_away"] == 0
    assert f["line_tau_max_us"] == pytest.approx(3.0, rel=0.01)
    assert f["ctl_bw_khz"] == pytest.approx(1e3 / (2 * np.pi * 3.0), rel=0.01)
    assert f["standby_ma"] == pytest.approx(0.8, rel=1e-3)
    assert "f_ctl0_unsettled_ghz" not in f


def test_missing_file_fails_the_step(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    (tmp_path / "limits_ref.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lim.main(["raksrc.limits"]) == 1
    assert "measure error" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["limits_ctlvdd.raw", "limits_sb_vdd.raw"])
def test_truncated_file_fails(tmp_path, name):
    write_all(tmp_path)
    blob = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(blob[:-100])
    with pytest.raises(m.MeasureError, match="truncated"):
        lim.post_limits(str(tmp_path))


def test_a_stuck_restart_is_counted(tmp_path, capsys):
    write_restart(tmp_path, 0.2, stuck_long=True)
    write_restart(tmp_path, 1.4)
    out = lim.post_restarts(str(tmp_path))
    f = figures(capsys.readouterr().out)
    assert f["restart_stuck"] == 1 and out.stuck == 1
    assert len(out.times) == 3 and "t_restart_ns" in f


def test_missing_restart_file_counts_both_restarts(tmp_path, capsys):
    write_restart(tmp_path, 1.4)
    lim.post_restarts(str(tmp_path))
    f = figures(capsys.readouterr().out)
    assert f["restart_stuck"] == 2


@pytest.mark.parametrize("fault, message", [
    # stage one not apart at the edge: the start kick is not shown, the restart is unverified
    (dict(apart=0.1), "unverified"),
    # a T_b of 4 ns is shorter than the short drop: the run does not test what it claims
    (dict(t_bs=(4e-9, 4e-9, 4e-9)), "do not bracket"),
])
def test_an_unverified_restart_counts_as_stuck(tmp_path, capsys, fault, message):
    write_restart(tmp_path, 0.2, **fault)
    write_restart(tmp_path, 1.4)
    lim.post_restarts(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out)["restart_stuck"] == 2
    assert message in out


def test_a_sequence_not_run_again_in_full_is_a_fault(tmp_path, capsys):
    write_restart(tmp_path, 0.2, t_bs=(25e-9, 10e-9, 25e-9))
    write_restart(tmp_path, 1.4)
    lim.post_restarts(str(tmp_path))
    f = figures(capsys.readouterr().out)
    assert f["seq_faults"] == 1 and f["restart_stuck"] == 0


@pytest.mark.parametrize("t_ps, why", [
    # vbp's bypass stays closed after the short drop's restart (its step never ends)
    ((45e-9, None, 45e-9), "does not open"),
    # vbp's step ends after READY_AFTER
    ((45e-9, 45e-9, 65e-9), "not before 60 ns"),
    # vbp's step not run again in full: its bypass opens far sooner than after the first start
    ((45e-9, 10e-9, 45e-9), "against 45.0 ns"),
])
def test_vbp_step_not_run_again_is_a_sequence_fault(tmp_path, capsys, t_ps, why):
    write_restart(tmp_path, 0.2, t_ps=t_ps)
    write_restart(tmp_path, 1.4)
    out = lim.post_restarts(str(tmp_path))
    text = capsys.readouterr().out
    f = figures(text)
    assert f["seq_faults"] == 1 and f["restart_stuck"] == 0 and out.seq_faults == 1
    assert why in text


def test_a_restart_where_bypp_stays_low_is_a_sequence_fault(tmp_path, capsys):
    # en's drops do not reset vbp's step: bypp stays low through both off times
    write_restart(tmp_path, 1.4, t_reset=100e-9)
    write_restart(tmp_path, 0.2)
    lim.post_restarts(str(tmp_path))
    text = capsys.readouterr().out
    f = figures(text)
    assert f["seq_faults"] == 2 and f["restart_stuck"] == 0
    assert "low at the enable edge" in text


def test_a_good_restart_prints_vbp_step(tmp_path, capsys):
    write_restart(tmp_path, 0.2, t_ps=(40e-9, 41e-9, 42e-9))
    write_restart(tmp_path, 1.4, t_ps=(44e-9, 44e-9, 44e-9))
    lim.post_restarts(str(tmp_path))
    f = figures(capsys.readouterr().out)
    assert f["seq_faults"] == 0 and f["t_p_ns"] == pytest.approx(44.0, abs=0.1)


def test_vbp_step_not_over_before_the_first_drop_voids_the_run(tmp_path, capsys):
    # the first start's vbp step ends after 60 ns: the run is unverified, both restarts stuck
    write_restart(tmp_path, 0.2, t_ps=(62e-9, 45e-9, 45e-9))
    write_restart(tmp_path, 1.4)
    lim.post_restarts(str(tmp_path))
    text = capsys.readouterr().out
    assert figures(text)["restart_stuck"] == 2 and "limits_en_0.2.raw" in text


def test_a_segment_too_short_for_the_window_is_unverified(tmp_path, capsys):
    # the 1.4 V run's old timing: 50 ns segments, the settled swing's window from 37.5 ns
    write_restart(tmp_path, 1.4, t_ps=(40e-9, 40e-9, 40e-9),
                  times=([1e-9, 50e-9, 160e-9], [45e-9, 100e-9], 210e-9))
    write_restart(tmp_path, 0.2)
    lim.post_restarts(str(tmp_path))
    text = capsys.readouterr().out
    assert figures(text)["restart_stuck"] == 2 and "before 60 ns: unverified" in text


def test_a_ring_resting_at_0v_is_flagged_and_must_restart(tmp_path, capsys):
    write_all(tmp_path)
    write_return(tmp_path, "ctl0", rests=True, amp=0.14)     # it must regain full swing
    lim.post_returns(str(tmp_path))
    f = figures(capsys.readouterr().out)
    assert f["rests_ctl0"] == 1
    assert "f_ctl0_ghz" not in f and "f_ctl0_unsettled_ghz" not in f
    # the ring starts 20 ns after the return and needs a few ns to full swing; masters at 90 ns
    assert 89.0 < f["recover_ctl0_ns"] < 93.0


def test_a_ring_that_never_restarts_after_the_return_fails(tmp_path):
    write_all(tmp_path)
    write_return(tmp_path, "ctl0", rests=True, amp=0.0)
    with pytest.raises(m.MeasureError):
        lim.post_returns(str(tmp_path))


def test_unsettled_lines_print_the_frequency_under_its_own_name(tmp_path, capsys):
    write_all(tmp_path)
    write_return(tmp_path, "ctl0", offset_before=("vbp", 0.8e-3))
    lim.post_returns(str(tmp_path))
    out = capsys.readouterr().out
    f = figures(out)
    assert "f_ctl0_ghz" not in f
    assert f["f_ctl0_unsettled_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert "line vbp not settled" in out


def test_masters_not_back_by_the_end_fail(tmp_path):
    write_all(tmp_path)
    write_return(tmp_path, "ctlvdd", tau_master=200e-9)
    with pytest.raises(m.MeasureError, match="masters' side is not back"):
        lim.post_returns(str(tmp_path))


def test_a_line_moving_away_is_counted(tmp_path, capsys):
    write_all(tmp_path)
    write_return(tmp_path, "ctlvdd", away="vbl")
    lim.post_returns(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out)["lines_away"] == 1
    assert "ctlvdd:vbl" in out


def test_a_lost_swing_after_the_return_fails(tmp_path):
    """The ring at vdd control stops 50 ns after the control returns."""
    write_all(tmp_path)
    t_ret, t_end = T_RET["ctlvdd"], T_END["ctlvdd"]
    write_return(tmp_path, "ctlvdd")
    p = m.transient(str(tmp_path / "limits_ctlvdd.raw"))
    t = p.vec("time").real
    data = p.data.copy()
    for name in ("v(outp)", "v(outn)"):
        data[t > t_ret + 50e-9, p.names.index(name)] = 1.5
    write_raw(tmp_path / "limits_ctlvdd.raw", p.names, data)
    with pytest.raises(m.MeasureError, match="stops"):
        lim.post_returns(str(tmp_path))


def test_standby_current_must_be_stationary(tmp_path):
    write_all(tmp_path)
    write_standby(tmp_path, "vdd", drift=0.05)
    with pytest.raises(m.MeasureError, match="not stationary"):
        lim.post_standby(str(tmp_path), [])


def test_worst_standby_includes_the_off_time_after_running(tmp_path, capsys):
    write_all(tmp_path)
    lim.post_standby(str(tmp_path), [("after running, control 1.4 V", 1.25)])
    assert figures(capsys.readouterr().out)["standby_ma"] == pytest.approx(1.25)


def test_a_resting_ring_that_regains_less_than_full_swing_fails(tmp_path):
    write_all(tmp_path)
    write_return(tmp_path, "ctl0", rests=True, amp=0.09)          # 180 mVpp after the return
    with pytest.raises(m.MeasureError, match="below full swing"):
        lim.post_returns(str(tmp_path))


def test_a_restart_that_stops_inside_its_segment_is_stuck(tmp_path, capsys):
    """The ring restarts after the long drop and stops 60 ns later, 40 ns before the run ends."""
    write_restart(tmp_path, 0.2)
    p = m.transient(str(tmp_path / "limits_en_0.2.raw"))
    t = p.vec("time").real
    data = p.data.copy()
    for name in ("v(outp)", "v(outn)"):
        data[t > 270e-9, p.names.index(name)] = 1.5
    write_raw(tmp_path / "limits_en_0.2.raw", p.names, data)
    write_restart(tmp_path, 1.4)
    lim.post_restarts(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out)["restart_stuck"] == 1
    assert "stops" in out


def test_a_swing_shrinking_toward_its_value_at_0p8v_is_kept(tmp_path, capsys):
    """320 mVpp at vdd control, 290 mVpp after the return (the reference holds 280): kept. To
    240 mVpp, less than 90 % of the reference's 280: lost."""
    write_all(tmp_path)
    write_return(tmp_path, "ctlvdd", amp=0.16, amp_after=0.145)
    lim.post_returns(str(tmp_path))
    assert figures(capsys.readouterr().out)["swing_ret_ctlvdd_mvpp"] == pytest.approx(290, rel=0.01)
    write_return(tmp_path, "ctlvdd", amp=0.16, amp_after=0.12)
    with pytest.raises(m.MeasureError, match="full swing"):
        lim.post_returns(str(tmp_path))
