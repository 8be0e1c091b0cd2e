"""Cases of the phase-noise estimate (raksrc.noise).

Two run ngspice on tiny decks (the kit's resistor model files only, so they take under a second):
each poly resistor must make 4kT/R once in a noise deck, whatever share of it the kit's model
makes. They fail, not skip, when ngspice or the kit is missing. The others check the formulas
and the fit against hand-computed figures."""

import math
import os

import numpy as np
import pytest

from raksrc import noise as nz

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                   "continuous")
TEMP_C = 27.0


def resistor_header(tmp_path) -> str:
    """A header with the kit's resistor models alone (and the few parameters they read)."""
    files = ["parameters_fet_tt.spice",      # sw_polycd, read by the poly resistors
             "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice",
             "models_resistors.spice", "models_capacitors.spice"]
    for f in files:
        assert os.path.isfile(os.path.join(KIT, f)), f"kit file {f} missing (PDK_ROOT?)"
    text = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]
    text += [f".include {os.path.join(KIT, f)}" for f in files]
    # the fixed-width variants (res_high_po_0p35 ...) and the sheet figures, as signoff's header
    rescap = os.path.join(os.path.dirname(KIT), "rescap", "res_typical__cap_typical.spice")
    assert os.path.isfile(rescap), f"kit file {rescap} missing (PDK_ROOT?)"
    text.append(f".include {rescap}")
    # a test-only poly resistor whose body makes no noise (as the kit's libs.ref models, which
    # set isnoisy=0) and one with a noiseless half, to exercise the added element
    text += [".subckt sky130_fd_pr__res_generic_po_quiet r0 r1 w=1 l=1",
             "r1 r0 r1 {48.2*l/w} noisy=0", ".ends",
             ".subckt sky130_fd_pr__res_generic_po_half r0 r1 w=1 l=1",
             "r1 r0 m {24.1*l/w} noisy=0", "r2 m r1 {24.1*l/w}", ".ends",
             f".temp {TEMP_C}", ".param vdd=1.8"]
    path = tmp_path / "header.spice"
    path.write_text("\n".join(text) + "\n")
    return str(path)


RESISTORS = """* poly resistors as the cells write them
.subckt dut a b c vss
XR1 a b vss sky130_fd_pr__res_high_po w=1.41 l=15.6 ; a ring load resistor
XR2 b c vss sky130_fd_pr__res_high_po_0p35
+ l = 25
XR3 c vss sky130_fd_pr__res_generic_po w=1 l=13.7
XR4 a c vss sky130_fd_pr__res_xhigh_po w=1.41 l=15.6
XR5 a vss sky130_fd_pr__res_generic_po_quiet w=1 l=20
XR6 b vss sky130_fd_pr__res_generic_po_half w=1 l=20
M1 a b c vss nmos_not_a_resistor
.ends dut
"""


def total_noise(tmp_path, header, res: nz.PolyRes, added) -> tuple[float, float]:
    """R (ohm) and the total current noise (A^2/Hz) of one resistor with the added element,
    both from ngspice."""
    sim = nz.Sim(str(tmp_path))
    line = " ".join([res.name, "nt", "0"] + ["0"] * (len(res.nodes) - 2) + [res.model] + res.params)
    deck = nz.with_noise_elements([line], added)
    text = "\n".join([f".include {header}", *deck, "vt nt 0 dc 10m", "hnt nh 0 vt 1",
                      "vin nin 0 dc 0 ac 1", "rin nin 0 1", ".control", "op",
                      "write tot_op.raw all", "noise v(nh) vin lin 2 1e3 2e3", "setplot previous",
                      "write tot.raw onoise_spectrum", ".endc", ".end"])
    sim.run_text("tot", text + "\n")
    i = -float(sim.raw("tot_op.raw").vec("i(vt)").real[0])
    r = 10e-3 / i
    s = float(np.mean(sim.spectrum("tot.raw") ** 2))
    return r, s


def test_poly_resistors_make_4kt_over_r_once(tmp_path):
    """Every kind (the kit's high, xhigh and generic poly, and two resistors whose model makes
    none or half of the noise) ends with 4kT/R within 3 %, R from the operating point."""
    header = resistor_header(tmp_path)
    subs, outside = nz.parse_subckts(nz.logical_lines(RESISTORS))
    found = nz.poly_resistors(subs, outside)
    assert [r.name for r in found] == ["XR1", "XR2", "XR3", "XR4", "XR5", "XR6"]
    added, table = nz.calibrate_resistors(nz.Sim(str(tmp_path)), header, found, TEMP_C)
    share = {t["kind"].split()[0]: t["kit_share"] for t in table}
    # the kit's own share is whatever its model makes (signoff's combined models: all of 4kT/R
    # in high and generic poly, the heads' few per cent in xhigh; libs.ref: none); the test
    # resistors make what they were built to
    assert all(-0.02 <= v <= 1.02 for v in share.values())
    assert share["sky130_fd_pr__res_generic_po_quiet"] == pytest.approx(0.0, abs=0.01)
    assert share["sky130_fd_pr__res_generic_po_half"] == pytest.approx(0.5, abs=0.01)
    for res in found:
        d = tmp_path / res.name
        d.mkdir()
        r, s = total_noise(d, header, res, added)
        want = nz.thermal_current_psd(r, TEMP_C)
        assert want == pytest.approx(4 * 1.380649e-23 * 300.15 / r, rel=1e-12)
        assert s == pytest.approx(want, rel=0.03), f"{res.name}: {s:.4g} against 4kT/R {want:.4g}"


def test_resistor_noise_element_is_needed(tmp_path):
    """Without the added element, the noiseless resistor reads (nearly) no noise: the case above
    would catch a deck that lost it."""
    header = resistor_header(tmp_path)
    subs, outside = nz.parse_subckts(nz.logical_lines(RESISTORS))
    res = next(r for r in nz.poly_resistors(subs, outside) if r.name == "XR5")
    r, s = total_noise(tmp_path, header, res, {res.kind: None})
    assert s < 0.01 * 4 * nz.K_B * (TEMP_C + 273.15) / r


# ---------------------------------------------------------------------------------------------
# Formulas

def test_hajimiri_formula_by_hand():
    # Gamma_rms 0.5, i_n^2/df 1e-22 A^2/Hz, q_max 100 fC, 1 MHz:
    # 0.25e-22 / (2 * 1e-26 * (2 pi 1e6)^2) = 0.25e-22 / 7.8957e-13 = 3.1663e-11 -> -104.994 dBc/Hz
    assert nz.hajimiri_l(0.5, 1e-22, 100e-15, 1e6) == pytest.approx(-104.994, abs=0.005)


def test_cells_psd_reduces_to_hajimiri_for_stationary_white_noise():
    n = 64
    x = 2 * np.pi * np.arange(n) / n
    q = 100e-15
    gam = np.cos(x) + 0.3 * np.sin(2 * x)            # rms^2 = 0.5 + 0.045
    node = {"x": x, "g": gam / q, "s_th": np.full(n, 1e-22), "s_fl": np.zeros(n)}
    white, flick = nz.cells_phase_psd([node, node], 1e6)
    assert flick == 0.0
    l_one = nz.hajimiri_l(math.sqrt(0.545), 1e-22, q, 1e6)
    assert nz.l_from_phase_psd(white) == pytest.approx(l_one + 10 * math.log10(2), abs=1e-6)
    assert nz.gamma_rms(x, gam) == pytest.approx(math.sqrt(0.545), rel=1e-9)


def test_one_generator_on_one_node_is_hajimiri():
    # a white generator into node p only: c0 + harmonic parts = mean(Gamma^2) S / (q w)^2
    n, q, fm, s = 32, 80e-15, 1e6, 2e-22
    x = 2 * np.pi * np.arange(n) / n
    gam = 0.1 + np.cos(x)
    pp = np.full((1, n, 2), s)
    zero = np.zeros((1, n, 2))
    c0, harm = nz.stage_phase_psd(gam / q, -gam / q, pp, zero, zero, fm)
    assert c0 + harm == pytest.approx(nz.gamma_rms(x, gam) ** 2 * s / (q * 2 * np.pi * fm) ** 2, rel=1e-9)
    assert nz.l_from_phase_psd(c0 + harm) == pytest.approx(
        nz.hajimiri_l(nz.gamma_rms(x, gam), s, q, fm), abs=1e-9)
    # its c0 part is the mean's: 0.1^2 of 0.01 + 0.5
    assert c0 / (c0 + harm) == pytest.approx(0.01 / 0.51, rel=1e-9)


def test_differential_and_common_mode_generators():
    # a stage whose nodes have opposite ISFs (Gamma_n = -Gamma_p): a generator that draws i/2
    # from p and gives i/2 to n (a pair device) counts twice what two independent halves would;
    # one that feeds both nodes alike (the tail) does not move the phase at all
    n, fm, s = 16, 1e6, 1e-22
    x = 2 * np.pi * np.arange(n) / n
    gp, gn = np.cos(x), -np.cos(x)
    quarter = np.full((1, n, 2), s / 4)
    c0, harm = nz.stage_phase_psd(gp, gn, quarter, quarter, -quarter, fm)
    assert c0 + harm == pytest.approx(0.5 * s / (2 * np.pi * fm) ** 2, rel=1e-9)
    c0, harm = nz.stage_phase_psd(gp, gn, quarter, quarter, quarter, fm)
    assert c0 + harm == pytest.approx(0.0, abs=1e-30)


def test_slow_noise_goes_through_the_isf_mean():
    # flicker at fm (S_fm) only through the mean of Gamma (0.2), thermal at f0 (S_f0) through
    # the rest (var(cos) = 0.5)
    n, fm = 32, 1e6
    x = 2 * np.pi * np.arange(n) / n
    g = 0.2 + np.cos(x)
    pp = np.zeros((1, n, 2))
    pp[0, :, 0], pp[0, :, 1] = 9e-22, 1e-22
    zero = np.zeros((1, n, 2))
    c0, harm = nz.stage_phase_psd(g, g, pp, zero, zero, fm)
    w2 = (2 * np.pi * fm) ** 2
    assert c0 == pytest.approx(0.04 * 9e-22 / w2, rel=1e-9)
    assert harm == pytest.approx(0.5 * 1e-22 / w2, rel=1e-9)


def test_cells_psd_flicker_goes_with_the_isf_mean():
    # Gamma = 0.2 + cos x: only the mean (0.2) takes noise near DC: S_phi = 0.04 S_fl / (q w)^2
    n = 32
    x = 2 * np.pi * np.arange(n) / n
    q, fm, s_fl = 50e-15, 1e6, 4e-22
    node = {"x": x, "g": (0.2 + np.cos(x)) / q, "s_th": np.zeros(n), "s_fl": np.full(n, s_fl)}
    white, flick = nz.cells_phase_psd([node], fm)
    assert white == 0.0
    assert flick == pytest.approx(0.04 * s_fl / (q ** 2 * (2 * np.pi * fm) ** 2), rel=1e-9)


def test_cyclostationary_noise_weights_the_isf():
    # noise only on the half period where Gamma = +1 (Gamma = -1 on the other): half the power
    n = 40
    x = 2 * np.pi * (np.arange(n) + 0.5) / n
    gam = np.where(x < np.pi, 1.0, -1.0)
    s = np.where(x < np.pi, 2e-22, 0.0)
    node = {"x": x, "g": gam, "s_th": s, "s_fl": np.zeros(n)}
    white, _ = nz.cells_phase_psd([node], 1e6)
    assert white == pytest.approx(1e-22 / (2 * np.pi * 1e6) ** 2, rel=0.06)


def test_frequency_noise_budget_of_the_architecture():
    # 1e-7/sqrt(Hz) fractional at 1 GHz: S_f = (100 Hz)^2/Hz -> 1e4 / (2 * 1e12) -> -83.01 dBc/Hz
    assert nz.l_from_freq_psd(1e4, 1e6) == pytest.approx(-83.0103, abs=1e-3)


def test_fom_and_scaling_by_hand():
    # -(-90) + 20 log10(1e9 / 1e6) - 10 log10(2 mW / 1 mW) = 90 + 60 - 3.0103
    assert nz.fom_db(-90.0, 1e9, 1e6, 2e-3) == pytest.approx(146.9897, abs=1e-4)
    # 0.5 GHz to 1 GHz: + 6.0206 dB
    assert nz.to_1ghz(-90.0, 0.5e9) == pytest.approx(-83.9794, abs=1e-4)
    assert nz.to_1ghz(-90.0, 1e9) == -90.0
    assert nz.db_sum(-90.0, -90.0) == pytest.approx(-86.9897, abs=1e-4)


def test_added_resistor_sizes():
    assert nz.added_noise_resistor(1e3, 1.0) is None
    assert nz.added_noise_resistor(1e3, 0.0) == pytest.approx(1e3)
    assert nz.added_noise_resistor(1e3, 0.75) == pytest.approx(4e3)
    with pytest.raises(nz.NoiseError):
        nz.added_noise_resistor(1e3, 1.5)
    with pytest.raises(nz.NoiseError):
        nz.added_noise_resistor(-1.0, 0.0)


# ---------------------------------------------------------------------------------------------
# Crossings and the ISF fit

def test_crossings_of_a_coarse_sine_are_exact():
    f = 1e9
    t = np.sort(np.concatenate([np.arange(0, 20e-9, 37e-12), [20e-9]]))
    v = np.sin(2 * np.pi * f * t + 0.3)
    up = nz.crossings(t, v, True)
    want = (np.arange(len(up)) + 1 - 0.3 / (2 * np.pi)) / f
    assert np.max(np.abs(up - want)) < 5e-15          # 37 ps steps on a 1 ns period: < 5 fs
    down = nz.crossings(t, v, False)
    assert np.max(np.abs(down - (want[:len(down)] - 0.5 / f))) < 5e-15


def test_isf_fit_recovers_known_shifts():
    period, n = 1e-9, 16
    gamma = lambda x: np.sin(x) + 0.2
    t_first = 5e-9
    kicks = t_first + (3 + 4 * np.arange(n) + np.arange(n) / n) * period + 0.1e-12
    shift = -0.01 * gamma(2 * np.pi * np.arange(n) / n) * period / (2 * np.pi)   # Gamma dq/q = 0.01 Gamma
    offs = [0.0, 0.31, 0.5, 0.62, 0.81, 0.13]          # six event kinds, phase 0 = kind 0
    events = []
    for o in offs:
        ts = []
        for k in range(int(n * 4 + 8)):
            tv = (k + o) * period + 4e-9
            tv += np.sum(shift[kicks < tv])               # each kick shifts what follows it
            ts.append(tv)
        events.append(np.array(ts))
    isf = nz.isf_from_crossings(events, 0, kicks, t_first, period)
    assert isf.period_s == pytest.approx(period, rel=1e-9)
    assert np.allclose(isf.shift_s, shift, atol=1e-18)
    # phases within one part in 1e3 of the design (kicks land 0.1 ps after their nominal phase,
    # and the kicks before shift the reference)
    x = np.mod(isf.x + np.pi, 2 * np.pi) - np.pi
    want = np.mod(2 * np.pi * np.arange(n) / n + np.pi, 2 * np.pi) - np.pi
    assert np.max(np.abs(x - want + np.cumsum(np.concatenate([[0], shift[:-1]])) * 2 * np.pi / period)) < 2e-3
    assert isf.settle_err_s < 1e-18


def test_isf_fit_fails_without_crossings():
    with pytest.raises(nz.NoiseError):
        nz.isf_from_crossings([np.array([1e-9, 2e-9])], 0, np.array([10e-9]), 0.0, 1e-9)


# ---------------------------------------------------------------------------------------------
# Netlist reading

def test_poly_resistors_and_noise_elements():
    subs, outside = nz.parse_subckts(nz.logical_lines(RESISTORS))
    found = nz.poly_resistors(subs, outside)
    xr2 = next(r for r in found if r.name == "XR2")
    assert xr2.nodes == ["b", "c", "vss"] and xr2.params == ["l=25"]
    added = {r.kind: None for r in found}
    added[xr2.kind] = 2e3
    out = nz.with_noise_elements(subs["dut"].body, added)
    assert "Rnzp_XR2 b c 2000" in out and "Rnzm_XR2 b c -2000 noisy=0" in out
    assert sum(l.startswith("Rnz") for l in out) == 2
    with pytest.raises(nz.NoiseError):
        nz.with_noise_elements(subs["dut"].body, {})


def test_design_from_the_top_cell():
    ring = ".subckt ring vdd vss o1p o1n o2p o2n o3p o3n vbn vbnc vbl vbp en\n.ends ring\n"
    subs, _ = nz.parse_subckts(nz.logical_lines(ring))
    design = nz.read_design(open(nz.TOP_CELL).read(), subs)
    assert design.ring_nodes == ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
    assert {"vbn", "vbnc", "vbl", "vbp"} <= set(design.lines)
