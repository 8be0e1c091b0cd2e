"""The swing_iref post step (raksrc.benches.post_swing_iref): the least swing of its six runs,
the band's ends over iref's tolerance (highest f at 0.2 V, lowest at 1.4 V), and a failure when a
run is missing or its lines have not settled."""

import numpy as np
import pytest

from raksrc import benches
from raksrc import measure as m

from test_measure import write_raw


def _run(path, amp, vbp_offset_mv=0.0, f_ghz=1.0):
    """A run at f_ghz to 100 ns with peak amplitude amp (V differential / 2 a side), lines
    settled unless vbp carries vbp_offset_mv across its filter resistor after the enable edge."""
    t = np.linspace(0, 100e-9, 100001)
    v = amp * np.sin(2 * np.pi * f_ghz * 1e9 * t)
    names, cols = ["time", "v(outp)", "v(outn)"], [t, v, -v]
    for name, master, ring in m.FILTER_LINES:
        off = (vbp_offset_mv * 1e-3 * (t > 1e-9)) if name == "vbp" else np.zeros_like(t)
        names += [master, ring]
        cols += [0.7 + off, 0.7 + np.zeros_like(t)]
    write_raw(path, names, np.stack(cols, axis=1))


def _all_runs(d, amps, freqs=None):
    runs = [(ua, v) for ua in benches.SWING_IREF_UA for v in benches.SWING_IREF_CONTROLS]
    for (ua, v), amp, f in zip(runs, amps, freqs or [1.0] * len(runs)):
        _run(d / f"swing_iref_{ua}_{benches.tag(v)}.raw", amp, f_ghz=f)


def _figure(out, name):
    line = [s for s in out.splitlines() if s.startswith(name + " ")]
    assert len(line) == 1
    return float(line[0].split("=")[1])


def test_least_swing_of_the_six_runs(tmp_path, capsys):
    amps = [0.10, 0.08, 0.09, 0.12, 0.11, 0.13]
    _all_runs(tmp_path, amps)
    benches.post_swing_iref(str(tmp_path))
    out = capsys.readouterr().out
    line = [s for s in out.splitlines() if s.startswith("swing_min_mvpp")]
    assert len(line) == 1
    # each side swings +-amp: differential peak-to-peak is 4 amp
    assert float(line[0].split("=")[1]) == pytest.approx(4e3 * min(amps), rel=2e-3)


def test_missing_run_fails(tmp_path):
    _all_runs(tmp_path, [0.1] * 6)
    (tmp_path / "swing_iref_21_0.4.raw").unlink()
    with pytest.raises(m.MeasureError):
        benches.post_swing_iref(str(tmp_path))


def test_unsettled_line_fails(tmp_path):
    _all_runs(tmp_path, [0.1] * 6)
    _run(tmp_path / "swing_iref_19_1.4.raw", 0.1, vbp_offset_mv=0.6)
    with pytest.raises(m.MeasureError):
        benches.post_swing_iref(str(tmp_path))


def test_band_ends_over_iref(tmp_path, capsys):
    # runs in the deck's order: iref 19 uA at 0.2, 0.4, 1.4 V, then 21 uA at the same controls
    freqs = [0.43, 0.70, 1.62, 0.41, 0.68, 1.58]
    _all_runs(tmp_path, [0.1] * 6, freqs)
    benches.post_swing_iref(str(tmp_path))
    out = capsys.readouterr().out
    assert _figure(out, "f_lo_iref_ghz") == pytest.approx(0.43, rel=1e-3)
    assert _figure(out, "f_hi_iref_ghz") == pytest.approx(1.58, rel=1e-3)
