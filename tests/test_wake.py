"""Cases of the wake bench's post step (raksrc.wake), on synthetic raw files written in the deck's
vectors and timing (benches/wake.sp)."""

import numpy as np
import pytest

from raksrc import measure as m
from raksrc import wake
from test_measure import write_raw

VDD = 1.8
DT = 20e-12
FINAL = {0.2: {"vbn": 0.67, "vbl": 0.69, "vbp": 1.00}, 1.4: {"vbn": 0.83, "vbl": 0.83, "vbp": 0.42}}
F = {0.2: 0.5e9, 1.4: 2.0e9}
NAMES = ["time", "v(outp)", "v(outn)", "v(vdd)", "v(en)", "v(vctl)", "v(xdut.o1p)",
         "v(xdut.o1n)", "i(vtail)", "v(xdut.vbnm)", "v(xdut.vbn)", "v(xdut.vblm)",
         "v(xdut.vbl)", "v(xdut.vbpm)", "v(xdut.vbp)"]
RD_NAMES = ["time", "v(vdd)", "v(en)", "v(vctl)", "v(xdut.vbnm)", "v(xdut.vbn)",
            "v(xdut.vblm)", "v(xdut.vbl)", "v(xdut.vbpm)", "v(xdut.vbp)"]
# run -> (control before, control after, power-up, en edge, end)
RUNS = {"pu_0.2_100": (0.2, 0.2, True, 160e-9, 310e-9),
        "pu_0.2_300": (0.2, 0.2, True, 360e-9, 510e-9),
        "pu_1.4_100": (1.4, 1.4, True, 160e-9, 245e-9),
        "pu_1.4_300": (1.4, 1.4, True, 360e-9, 445e-9),
        "st_up": (0.2, 1.4, False, 220e-9, 305e-9),
        "st_dn": (1.4, 0.2, False, 220e-9, 370e-9)}


def _run(path, c0, c1, powerup, edge, t_end, stale=0.0, apart=0.3):
    t = np.arange(0.0, t_end + DT / 2, DT)
    ramp = np.clip((t - 10e-9) / 50e-9, 0.0, 1.0) if powerup else np.ones_like(t)
    vdd = VDD * ramp
    en = VDD * np.clip((t - edge) / 50e-12, 0.0, 1.0)
    vctl = np.where(t < 20e-9, c0, c1) if not powerup else np.full_like(t, c1)
    on = t >= edge
    env = np.where(on, 1.0 - np.exp(-np.clip(t - edge, 0, None) / 1e-9), 0.0)
    diff = 0.4 * env * np.sin(2 * np.pi * F[c1] * t)
    o1 = np.where(t >= edge + 2e-9, 0.2 * np.sin(2 * np.pi * F[c1] * t), apart) * ramp
    itail = 1e-4 * np.clip((t - edge) / 1e-9, 0.0, 1.0)
    cols = [t, 0.5 * diff + (VDD - 0.25) * ramp, -0.5 * diff + (VDD - 0.25) * ramp, vdd, en, vctl,
            (VDD - 0.1) * ramp + 0.5 * o1, (VDD - 0.1) * ramp - 0.5 * o1, itail]
    for line in ("vbn", "vbl", "vbp"):
        v = FINAL[c1][line] * ramp
        cols += [v, v + (stale if line == "vbl" else 0.0) * on]
    write_raw(path, NAMES, np.column_stack(cols))


def _ready(path, c0, c1, powerup, t_settle):
    t = np.arange(0.0, 4e-6 + 0.5e-9, 1e-9)
    ramp = np.clip((t - 10e-9) / 50e-9, 0.0, 1.0) if powerup else np.ones_like(t)
    t_ev = 60e-9 if powerup else 21e-9
    cols = [t, VDD * ramp, np.zeros_like(t), np.where(t < 20e-9, c0, c1)]
    for line in ("vbn", "vbl", "vbp"):
        # exponential approach from the old value, under 0.25 mV from t_settle after the event
        v0 = 0.0 if powerup else FINAL[c0][line]
        tau = t_settle / np.log(abs(FINAL[c1][line] - v0) / 0.2e-3)
        v = FINAL[c1][line] + (v0 - FINAL[c1][line]) * np.exp(-np.clip(t - t_ev, 0, None) / tau)
        cols += [v, v]
    write_raw(path, RD_NAMES, np.column_stack(cols))


def _write_all(d, stale=None, apart=0.3):
    for name, (c0, c1, pu, edge, t_end) in RUNS.items():
        _run(d / f"wake_{name}.raw", c0, c1, pu, edge, t_end,
             stale=(stale or {}).get(name, 0.0), apart=apart)
    _ready(d / "wake_rd_pu_0.2.raw", 0.2, 0.2, True, 600e-9)
    _ready(d / "wake_rd_pu_1.4.raw", 1.4, 1.4, True, 400e-9)
    _ready(d / "wake_rd_st_up.raw", 0.2, 1.4, False, 300e-9)
    _ready(d / "wake_rd_st_dn.raw", 1.4, 0.2, False, 500e-9)


def _figures(out):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in out.splitlines() if "=" in line and not line.startswith("#"))}


def test_ready_lines_print_every_figure(tmp_path, capsys):
    _write_all(tmp_path)
    wake.post_wake(str(tmp_path))
    f = _figures(capsys.readouterr().out)
    assert f["wake_settle_fault"] == 0 and f["wake_stuck"] == 0
    assert f["wake_apart_mv"] == pytest.approx(300, abs=1)
    assert f["wake_f_spread_pct"] < 0.01
    assert 560 < f["wake_ready_pu_ns"] < 600
    assert 460 < f["wake_ready_step_ns"] < 500


def test_a_stale_line_is_a_settling_fault(tmp_path, capsys):
    _write_all(tmp_path, stale={"st_dn": -2e-3})
    wake.post_wake(str(tmp_path))
    out = capsys.readouterr().out
    assert _figures(out)["wake_settle_fault"] == 1
    assert "wake_st_dn" in out and "settling rule failed" in out


def test_stage_1_not_apart_is_reported(tmp_path, capsys):
    _write_all(tmp_path, apart=0.05)
    wake.post_wake(str(tmp_path))
    assert _figures(capsys.readouterr().out)["wake_apart_mv"] == pytest.approx(50, abs=1)


def test_a_power_up_that_starts_powered_fails(tmp_path):
    _write_all(tmp_path)
    _run(tmp_path / "wake_pu_1.4_300.raw", 1.4, 1.4, False, 360e-9, 445e-9)
    with pytest.raises(m.MeasureError, match="does not start unpowered"):
        wake.post_wake(str(tmp_path))


def test_a_missing_ready_run_fails_the_step(tmp_path, monkeypatch, capsys):
    _write_all(tmp_path)
    (tmp_path / "wake_rd_st_up.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["raksrc.wake"]) == 1


def test_masters_still_moving_at_the_end_give_no_ready_figure_but_the_rows(tmp_path, capsys):
    _write_all(tmp_path)
    _ready(tmp_path / "wake_rd_st_dn.raw", 1.4, 0.2, False, 6e-6)
    wake.post_wake(str(tmp_path))
    out = capsys.readouterr().out
    f = _figures(out)
    assert "wake_ready_step_ns" not in f
    assert "wake_ready_pu_ns" in f
    assert "wake_settle_fault" in f and "wake_stuck" in f and "wake_apart_mv" in f
    assert "# wake_ready_step_ns: not measured: wake_rd_st_dn.raw" in out
