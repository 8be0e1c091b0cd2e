"""raksrc/mm_budget.py: the per-device sigma of the kit's mismatch draw, the group shares and
their root-sum-square, and the reading of the netlists (no simulation)."""

import math

import pytest

from raksrc import mm_budget as b


def test_sigma_vt_scales_as_one_over_sqrt_area_with_total_width():
    # pfet_01v8_lvt: 10.89 mV um over sqrt(w l); w is the total width, nf does not enter
    assert b.sigma_vt_mv("sky130_fd_pr__pfet_01v8_lvt", 200, 2) == pytest.approx(10.89 / 20)
    assert b.sigma_vt_mv("sky130_fd_pr__nfet_01v8_lvt", 24, 0.15) == pytest.approx(5.456 / math.sqrt(3.6))
    assert b.sigma_vt_mv("sky130_fd_pr__pfet_01v8", 24, 0.15) == pytest.approx(5.856 / math.sqrt(3.6))
    # mult: copies in one instance share nothing here, the kit divides by sqrt(mult)
    assert b.sigma_vt_mv("sky130_fd_pr__pfet_01v8", 6, 0.15, 4) == pytest.approx(
        b.sigma_vt_mv("sky130_fd_pr__pfet_01v8", 24, 0.15))


def test_nfet_01v8_carries_the_models_geometry_factor():
    # the tail master W=16 L=0.3: 3.356/sqrt(4.8) times the factor the model puts on swx_vth
    g = (0.008 * 8 / 0.3 + 0.992) * (0.035 * 7 / 16 + 0.965) * (0.001 * 56 / 4.8 + 0.999)
    assert b.nfet_01v8_geometry(16, 0.3) == pytest.approx(g)
    assert b.sigma_vt_mv("sky130_fd_pr__nfet_01v8", 16, 0.3) == pytest.approx(3.356 / math.sqrt(4.8) * g)
    assert 1.18 < g < 1.21
    # at L=0.15 the factor is larger still; for a large device it tends to 0.992 x 0.965 x 0.999
    assert b.nfet_01v8_geometry(80, 0.15) > 1.35
    assert b.nfet_01v8_geometry(1e6, 1e6) == pytest.approx(0.992 * 0.965 * 0.999, rel=1e-6)


def test_unknown_model_has_no_sigma():
    with pytest.raises(ValueError):
        b.sigma_vt_mv("sky130_fd_pr__nfet_g5v0d10v5", 1, 1)


def test_res_high_po_sigma_weights_body_and_head():
    # body alone: 2.06 % over sqrt(w l)
    assert b.sigma_res_high_po(1.41, 15.49, 3000, 0) == pytest.approx(0.0206 / math.sqrt(1.41 * 15.49))
    # head alone: 6.3 % over sqrt(w)
    assert b.sigma_res_high_po(1.41, 15.49, 0, 200) == pytest.approx(0.063 / math.sqrt(1.41))
    # both: independent draws, each weighted by its share of the resistance
    sb, sh = 0.0206 / math.sqrt(1.41 * 15.49), 0.063 / math.sqrt(1.41)
    want = math.hypot(sb * 3000, sh * 200) / 3200
    assert b.sigma_res_high_po(1.41, 15.49, 3000, 200) == pytest.approx(want)


def test_mim_sigma():
    assert b.sigma_mim(4.6, 4.6) == pytest.approx(0.0047 / 4.6)


def test_group_share_and_rss():
    # a group of n alike devices counts sqrt(n) times one, of either sign
    assert b.group_share(-0.01, 6) == pytest.approx(0.01 * math.sqrt(6))
    assert b.group_share(0.02, 1) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        b.group_share(0.01, 0)
    assert b.rss([3.0, 4.0]) == pytest.approx(5.0)
    # three groups: a pair (n=2), three stages (n=3), one device
    shares = [b.group_share(1.0, 2), b.group_share(0.5, 3), b.group_share(-2.0, 1)]
    assert b.rss(shares) == pytest.approx(math.sqrt(2 * 1.0 + 3 * 0.25 + 4.0))
    assert b.rss([]) == 0.0


def test_sample_sigma_over_mean_uses_n_minus_one():
    assert b.sample_sigma_over_mean([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2)
    with pytest.raises(ValueError):
        b.sample_sigma_over_mean([1.0])
    with pytest.raises(ValueError):
        b.sample_sigma_over_mean([1.0, float("nan")])


NET = """* title
.subckt ring vdd vss o1p o1n o2p o2n vbn vbp
X1 xd2_tn vbn vss vss sky130_fd_pr__nfet_01v8 ad=11.6 as=13 w=80 l=0.3 nf=16
X38 vss vbn xd3_tn vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16
X433 o2p vdd vss sky130_fd_pr__res_high_po_1p41 l=15.49
X314 o2p vdd sky130_fd_pr__cap_mim_m3_1 l=4.6 w=4.6
.ends ring
.subckt bias vdd vss vbn
XMv vm vbn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=4 ; master
+ ad=1
XRdv vdd vrf vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 25 kohm
.ends bias
.subckt raksrc vdd vss
xbias vdd vss vbn bias
xring vdd vss a b c d vbn vbp ring
.ends raksrc
"""


def test_resolve_finds_paths_sizes_and_ring_devices_by_terminals():
    cells = b.subckts(NET)
    d = b.resolve(cells, b.Entry("tail master", "xbias.xmv"))
    assert (d.path, d.model, d.w, d.l, d.nf, d.kind) == ("xdut.xbias.xmv", "sky130_fd_pr__nfet_01v8",
                                                          16, 0.3, 4, "mos")
    r = b.resolve(cells, b.Entry("R_dv", "xbias.xrdv"))
    assert (r.path, r.kind, r.w, r.l) == ("xdut.xbias.xrdv", "res", 0.35, 25)
    t = b.resolve(cells, b.Entry("ring tail", b.Ring("vbn", "vss", "xd2_tn"), 3))
    assert t.path == "xdut.xring.x1"
    # the kit's fixed-width wrapper: the res_high_po inside it, w from its name
    rl = b.resolve(cells, b.Entry("load R", b.Ring("res", "vdd", "o2p"), 6))
    assert (rl.path, rl.model, rl.w, rl.l) == ("xdut.xring.x433.x0", "sky130_fd_pr__res_high_po", 1.41, 15.49)
    c = b.resolve(cells, b.Entry("cap", b.Ring("mim", "o2p", "vdd"), 6))
    assert (c.path, c.kind) == ("xdut.xring.x314", "mim")
    with pytest.raises(ValueError):
        b.resolve(cells, b.Entry("missing", b.Ring("vbn", "xd1_tn", "vss")))
    with pytest.raises(ValueError):
        b.resolve(cells, b.Entry("missing", "xbias.xmq"))


def test_perturbation_moves_the_kits_own_parameter():
    cells = b.subckts(NET)
    lines = b.perturbation(b.resolve(cells, b.Entry("tail master", "xbias.xmv")))
    s = b.sigma_vt_mv("sky130_fd_pr__nfet_01v8", 16, 0.3) * 1e-3
    assert f"alter @m.xdut.xbias.xmv.msky130_fd_pr__nfet_01v8[delvto] = mmb_d0 + {s:.6e}" in lines
    assert b.perturbation(None) == []


def test_draw_in_sigmas_and_the_linear_prediction():
    cells = b.subckts(NET)
    mv = b.resolve(cells, b.Entry("tail master", "xbias.xmv"))
    s = b.sigma_vt_mv("sky130_fd_pr__nfet_01v8", 16, 0.3)
    assert b.draw_in_sigmas(mv, [0.010 + 2 * s * 1e-3], [0.010]) == pytest.approx(2.0)
    r = b.resolve(cells, b.Entry("R_dv", "xbias.xrdv"))
    sr = b.sigma_res_high_po(0.35, 25, 22000, 600)
    assert b.draw_in_sigmas(r, [22000 * (1 - sr) - 600 * sr, 600], [22000, 600]) == pytest.approx(-1.0)
    c = b.resolve(cells, b.Entry("cap", b.Ring("mim", "o2p", "vdd")))
    assert b.draw_in_sigmas(c, [1e-14 * (1 + 0.5 * b.sigma_mim(4.6, 4.6))], [1e-14]) == pytest.approx(0.5)
    # two groups: a pair of opposite signs drawn at +1 and +1 sigma cancels; a single device adds
    assert b.predicted_pct([(2.0, [(1, 1.0), (-1, 1.0)]), (-0.5, [(1, 2.0)])]) == pytest.approx(-1.0)


def test_group_members_match_n():
    for e in b.DEVICES:
        assert len(e.members()) == e.n
    with pytest.raises(ValueError):
        b.Entry("bad", "xbias.xmv", 2).members()


def test_chance_of_spread():
    # one device of s = 1 %: the 20-sample sd exceeds 1 % about half the time, 2 % almost never
    assert 0.35 < b.chance_of_spread([1.0], 20, 1.0, sets=20000) < 0.6
    assert b.chance_of_spread([1.0], 20, 2.0, sets=20000) < 1e-3
    # fixed seed: the same answer twice
    assert b.chance_of_spread([1.0, 0.5], 20, 1.2, sets=5000) == b.chance_of_spread([1.0, 0.5], 20, 1.2, sets=5000)


def test_m_copies_are_refused():
    cells = b.subckts(".subckt bias vdd vss\nXMv a b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 m=4\n.ends bias\n"
                      ".subckt raksrc vdd vss\nxbias vdd vss bias\n.ends raksrc\n")
    with pytest.raises(ValueError):
        b.resolve(cells, b.Entry("copies", "xbias.xmv"))
