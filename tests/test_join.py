"""layout/join.py: the fingers of each extracted transistor joined into one device."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import join  # noqa: E402

HEAD = "* test\n.subckt t a b c vss\n"
TAIL = ".ends t\n"
MODEL = "sky130_fd_pr__nfet_01v8"


def devices(text):
    """{name: (terminals, params)} of the transistor lines of a netlist."""
    out = {}
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].startswith("X") and any("fet" in x for x in w):
            plain = [x for x in w[1:] if "=" not in x]
            params = dict(x.split("=") for x in w[1:] if "=" in x)
            out[w[0]] = (plain[:4], {k: float(v) for k, v in params.items()})
    return out


def test_swapped_fingers_join_with_summed_areas():
    text = (HEAD
            + f"X0 a c b vss {MODEL} ad=0.5 pd=3 as=0.8 ps=5 w=5 l=0.15\n"
            + f"X1 b c a vss {MODEL} ad=0.7 pd=4 as=0.6 ps=4.5 w=5 l=0.15\n"
            + TAIL)
    out, fingers, n = join.join(text)
    assert (fingers, n) == (2, 1)
    devs = devices(out)
    assert list(devs) == ["X0"]
    term, p = devs["X0"]
    assert term == ["a", "c", "b", "vss"]
    assert p["w"] == pytest.approx(10)
    assert p["nf"] == 2
    assert "m" not in p and "mult" not in p
    # X1's drain is X0's source: its ad joins the source side, its as the drain side
    assert p["ad"] == pytest.approx(0.5 + 0.6)
    assert p["as"] == pytest.approx(0.8 + 0.7)
    assert p["pd"] == pytest.approx(3 + 4.5)
    assert p["ps"] == pytest.approx(5 + 4)


def test_fingers_that_differ_in_l_or_a_terminal_stay_apart():
    text = (HEAD
            + f"X0 a c b vss {MODEL} ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.15\n"
            + f"X1 a c b vss {MODEL} ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.3\n"
            + f"X2 a b b vss {MODEL} ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.15\n"
            + f"X3 a c vss vss {MODEL} ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.15\n"
            + f"X4 a c b vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.15\n"
            + f"X5 a c b vss {MODEL} ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.15\n"
            + TAIL)
    out, fingers, n = join.join(text)
    assert (fingers, n) == (6, 5)
    devs = devices(out)
    assert sorted(devs) == ["X0", "X1", "X2", "X3", "X4"]
    assert devs["X0"][1]["nf"] == 2 and devs["X0"][1]["w"] == pytest.approx(10)
    for name in ["X1", "X2", "X3", "X4"]:
        assert devs[name][1]["nf"] == 1 and devs[name][1]["w"] == pytest.approx(5)


def test_other_lines_are_kept_and_suffixes_read():
    text = (HEAD
            + f"X0 vss vss vss vss {MODEL} ad=0.5 pd=3 as=248.6 ps=1.74964k w=3 l=0.15\n"
            + f"X1 vss vss vss vss {MODEL} ad=0.5 pd=3\n+ as=0 ps=0 w=3 l=0.15\n"
            + "X2 a b sky130_fd_pr__cap_mim_m3_1 l=4.6 w=4.6\n"
            + "X3 a b vss sky130_fd_pr__res_high_po_1p41 l=15.49\n"
            + TAIL + "Cw0 a b 2.9773e-16\n")
    out, fingers, n = join.join(text)
    assert (fingers, n) == (2, 1)
    p = devices(out)["X0"][1]
    assert p["ps"] == pytest.approx(1749.64) and p["pd"] == pytest.approx(6)
    assert "X2 a b sky130_fd_pr__cap_mim_m3_1 l=4.6 w=4.6" in out
    assert "X3 a b vss sky130_fd_pr__res_high_po_1p41 l=15.49" in out
    assert "Cw0 a b 2.9773e-16" in out


@pytest.mark.parametrize("bad", [
    f"X0 a c vss {MODEL} ad=0.5 w=5 l=0.15",                 # three terminals
    f"X0 a c b vss {MODEL} ad=0.5 w=5",                      # no l
    f"X0 a c b vss {MODEL} ad=0.5x w=5 l=0.15",              # not a number
    f"X0 a c b vss {MODEL} w=5 l=0.15 m=2",                  # multiplied
    f"X0 a c b vss {MODEL} w=5 l=0.15 sa=0.2",               # a parameter it does not know
    f"X0 a c b vss {MODEL} w=5 l=0.15 nf=2",                 # already fingered
])
def test_a_line_it_cannot_read_fails(bad):
    with pytest.raises(join.JoinError):
        join.join(HEAD + bad + "\n" + TAIL)


def test_command_fails_on_an_unreadable_netlist(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(HEAD + f"X0 a c vss {MODEL} w=5 l=0.15\n" + TAIL)
    dst = tmp_path / "out.spice"
    script = os.path.join(os.path.dirname(__file__), "..", "layout", "join.py")
    r = subprocess.run([sys.executable, script, str(src), str(dst)], capture_output=True, text=True)
    assert r.returncode != 0
    assert "four terminals" in r.stderr
    assert not dst.exists()
