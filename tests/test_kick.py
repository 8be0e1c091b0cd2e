"""The kick bench's post step (raksrc.benches.post_kick): the startup bench's enable runs alone,
judged by the same code (benches.enable_run), with the kick's release and vbnc's dip beside."""

import numpy as np

from raksrc import benches
from raksrc import measure as m
from tests.test_measure import write_raw


def _kick_raw(path, apart_until, release=3.5e-9, dip=0.03, t_end=40e-9):
    """A kick run in the kick deck's vectors, 40 ns: the ring starts (a 1 GHz sine at the load
    growing from 2 ns), stage 1 is held 0.3 V apart until apart_until, stage 1's tail current
    ramps to 1 mA from 1 to 5 ns (half at 3 ns), the kick gate falls from 1.8 V at release, and
    vbnc (1.0 V) dips by dip at 1.5 ns and recovers by 4 ns."""
    t = np.linspace(0, t_end, int(round(t_end / 2.5e-12)) + 1)
    grow = np.clip((t - 2e-9) / 5e-9, 0, 1)
    load = 0.15 * grow * np.sin(2 * np.pi * 1e9 * t)
    o1 = np.where(t < apart_until, 0.3, 0.0) + 0.2 * grow * np.sin(2 * np.pi * 1e9 * t)
    itail = 1e-3 * np.clip((t - 1e-9) / 4e-9, 0, 1)
    kg = np.where(t < release, 1.8, 0.0)
    vbnc = 1.0 - dip * np.interp(t, [0, 1e-9, 1.5e-9, 4e-9, t_end], [0, 0, 1, 0, 0])
    names = ["time", "v(outp)", "v(outn)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)",
             "v(xdut.o2n)", "v(xdut.o3p)", "v(xdut.o3n)", "v(xdut.xring.gc1)", "v(xdut.xring.kg)",
             "i(vtail)", "v(xdut.vbnc)"]
    zero = np.zeros_like(t)
    cols = [t, load, -load, 1.8 + o1 / 2, 1.8 - o1 / 2, zero, zero, zero, zero, zero, kg, itail, vbnc]
    for _, master, ring in m.FILTER_LINES:           # settled lines: both ends at 0.7 V
        names += [master, ring]
        cols += [zero + 0.7, zero + 0.7]
    write_raw(path, names, np.stack(cols, axis=1))


def _figures(out):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.splitlines()
                                             if "=" in ln and not ln.startswith("#"))}


def test_kick_counts_missing_runs_as_stuck(tmp_path, capsys):
    benches.post_kick(str(tmp_path))
    out = capsys.readouterr().out
    assert "stuck_runs = 4" in out
    assert "t_start_ns" not in out


def test_kick_held_runs_give_hold_release_and_dip(tmp_path, capsys):
    for v in benches.KICK_CONTROLS:
        for kind in benches.KICK_RUNS:
            _kick_raw(tmp_path / f"kick_{benches.tag(v)}_{kind}.raw", 4e-9)
    benches.post_kick(str(tmp_path))
    f = _figures(capsys.readouterr().out)
    assert f["stuck_runs"] == 0
    assert 2 < f["t_start_ns"] < 10
    assert abs(f["apart_min_mv"] - 300) < 2                 # 0.3 V at the edge and at 3 ns
    assert abs(f["release_pct"] - 62.5) < 0.5               # 0.625 mA when kg falls at 3.5 ns
    assert abs(f["vbnc_dip_mv"] - 30) < 0.5


def test_kick_release_before_half_tail_current_is_stuck(tmp_path, capsys):
    """Design review R4, as in the startup bench: a hold lost before the tail is half on."""
    _kick_raw(tmp_path / "kick_1.4_en.raw", 2e-9, release=1.8e-9)
    for name in ("kick_1.4_enslow.raw", "kick_0.2_en.raw", "kick_0.2_enslow.raw"):
        _kick_raw(tmp_path / name, 4e-9)
    benches.post_kick(str(tmp_path))
    out = capsys.readouterr().out
    assert "kick_1.4_en.raw: counted stuck" in out and "half tail current" in out
    f = _figures(out)
    assert f["stuck_runs"] == 1
    assert f["apart_min_mv"] < 50


def test_kick_gives_f_lo_from_the_fast_edge_run_at_0p2_v(tmp_path, capsys):
    """Row f_lo_mm reads f_lo_ghz from the 0.2 V run with the fast edge, over 60 ns to its end."""
    for v in benches.KICK_CONTROLS:
        for kind in benches.KICK_RUNS:
            long = v == benches.KICK_F_LO_CONTROL and kind == "en"
            _kick_raw(tmp_path / f"kick_{benches.tag(v)}_{kind}.raw", 4e-9,
                      t_end=150e-9 if long else 40e-9)
    benches.post_kick(str(tmp_path))
    f = _figures(capsys.readouterr().out)
    assert abs(f["f_lo_ghz"] - 1.0) < 1e-3                  # the synthetic run's 1 GHz sine
    assert f["stuck_runs"] == 0


def test_kick_without_a_window_prints_no_f_lo(tmp_path, capsys):
    """A 0.2 V run too short for the window gives no f_lo_ghz (the row then fails)."""
    for v in benches.KICK_CONTROLS:
        for kind in benches.KICK_RUNS:
            _kick_raw(tmp_path / f"kick_{benches.tag(v)}_{kind}.raw", 4e-9)
    benches.post_kick(str(tmp_path))
    out = capsys.readouterr().out
    assert "f_lo_ghz" not in out and "no f_lo" in out
