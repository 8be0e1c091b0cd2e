"""raksrc/corners.py: the operating-range grid and how its points are judged."""

from raksrc import corners


def pt(name):
    return next(p for p in corners.points() if p["name"] == name)


GOOD = {"f_lo_ghz": 0.40, "f_hi_ghz": 1.6, "step_min_pct": 3.0, "step_max_pct": 80.0,
        "swing_min_mvpp": 230.0, "p_top_mw": 30.0, "t_start_ns": 12.0, "stuck_runs": 0.0}


def test_grid_covers_the_range():
    pts = corners.points()
    assert len(pts) == 40
    assert {p["process"] for p in pts} == {"tt", "ss", "ff", "sf", "fs"}
    assert {(p["vdd"], p["temp"], p["rc"]) for p in pts if p["process"] == "sf"} == {
        (v, t, r) for v in (1.62, 1.98) for t in (-20, 85) for r in ("low", "high")}
    assert len({p["name"] for p in pts}) == 40


def test_rows_apply_where_the_specification_places_them():
    ss_hot = pt("ss_162_85_low")
    ff = pt("ff_198_m20_low")
    tt = pt("tt_198_85_high")
    slow_f = dict(GOOD, f_hi_ghz=1.2)
    assert corners.judge(ss_hot, slow_f, []) == ["f_hi_ghz = 1.2"]
    assert corners.judge(ff, slow_f, []) == []          # f_hi binds at ss, 1.62 V, 85 C only
    hot = dict(GOOD, p_top_mw=60.0)
    assert corners.judge(tt, hot, []) == ["p_top_mw = 60"]
    assert corners.judge(ff, hot, []) == []             # power binds at tt only
    assert corners.judge(ff, dict(GOOD, f_lo_ghz=0.46), []) == ["f_lo_ghz = 0.46"]
    assert corners.judge(ff, dict(GOOD, stuck_runs=1.0), []) == ["stuck_runs = 1"]


def test_a_missing_figure_or_run_fails():
    ff = pt("ff_198_m20_low")
    missing = dict(GOOD)
    del missing["t_start_ns"]
    assert corners.judge(ff, missing, []) == ["t_start_ns not measured"]
    assert corners.judge(ff, GOOD, ["startup: no run folder x"]) == ["startup: no run folder x"]


def test_collector_fails_on_an_empty_run_root(tmp_path):
    out = tmp_path / "corners.csv"
    assert corners.write_csv(str(out), str(tmp_path / "none"), 1.0) == 1
    text = out.read_text()
    assert text.count("no run folder") == 80
