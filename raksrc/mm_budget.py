"""Mismatch budget of the band's ends (design review R1, R10), on the extracted ring (make mmbudget).

    python -m raksrc.mm_budget RUN_ROOT OUT.csv OUT.md SECONDS_BEFORE [--jobs N]
    python -m raksrc.mm_budget check RUN_ROOT OUT.csv SECONDS_BEFORE [--jobs N]

RUN_ROOT holds the signoff sim runs of the two band-end benches, one folder a point:
RUN_ROOT/mm_lo_ff_cold, RUN_ROOT/mm_lo_ss_cold_rclow, RUN_ROOT/mm_hi_ss_hot (each signoff sim's
--out: its 20 fixed-seed samples, spec/BENCH/CORNER_sample_K/). SECONDS_BEFORE is the wall time
those runs took (the Makefile measures it), added to this script's own in the CSV's header.

Method, at each point (ff_cold and ss_cold_rclow at 0.2 V control, bench mm_lo; ss_hot at 1.4 V,
bench mm_hi):
  - the measured spread: f of every sample, as the bench's post step measures it, read from the
    sample's post.log; sigma/mean with the sample standard deviation (n - 1);
  - the sensitivity decks: sample 1's deck (run.sp, which holds signoff's model header, corner,
    temperature, seed and the bench) and its cells.spice (the ring extracted from the layout, its
    fingers joined), with the kit's mismatch switched off (MC_MM_SWITCH=0): one nominal run, then
    one run for each device of the list below with that device alone moved by one sigma of the
    kit's own mismatch draw, in the simulator (alter of the device's own parameter, so nothing is
    added to the netlist); f measured as the bench measures it (benches.settled_tone);
  - a device's share: s = |f / f_nominal - 1| at +1 sigma; a group of n alike devices (matched
    halves, the three stages) counts sqrt(n) times its one device, so it adds n s^2;
  - the budget: sigma(f)/f = sqrt(sum over groups of n s^2), set against the measured sigma/mean.

The per-device sigma is the one the kit's mismatch statements draw (sky130A, libs.tech/combined/
continuous: models_fet.spice, models_resistors.spice, models_capacitors.spice, matching constants
in models_global.spice), with w the total width and l, mult as written on the instance (nf does
not enter):
  - FET: the threshold alone, delvto += A_vt g(w, l) N(0, 1) / sqrt(w l mult); the kit's
    current-factor and oxide terms (mulu0, deltox) are commented out, so there is no other term.
    g = 1 except for nfet_01v8, whose draw sits inside swx_vth, which the model multiplies by
    (0.008 8/l + 0.992)(0.035 7/w + 0.965)(0.001 56/(w l) + 0.999): 1.19 for the tail master
    (W=16 L=0.3), 1.38 for a ring tail cascode (W=80 L=0.15).
    The run moves the device's own delvto, exactly the kit's term (a gate offset source matches it
    only to first order, and moves the gate's charge with it).
  - res_high_po: body sheet resistance x (1 + 2.06 % N / sqrt(w l mult)) and head resistance
    x (1 + 6.3 % N' / sqrt(w mult)), two draws: one sigma of the whole resistor is
    sqrt((sb Rb)^2 + (sh Rh)^2), applied to its body (Rb, Rh read from the simulator at the corner).
  - MIM (cap_mim_m3_1): C x (1 + 0.47 % N / sqrt(w l mult)).

The sample check (second form, after the first): each sample's draws printed by a deck that is
the sample's own (same netlist and seed, so the same draws, and no analysis), each device's draw
in units of its sigma, and the linear budget's prediction of that sample's f change, the sum over
the groups' devices of s x sign x draw, set against the change the bench measured. The members
of a group and their signs are listed with it (Entry.others). It says how much of the measured
spread the linear budget of these devices explains, and the spread of the draws in sigmas tests
the per-device sigma (1 if it is the kit's).

The CSVs (generated files) name this generator, the commit, the run folders and the time taken.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from raksrc import benches
from raksrc import measure as m

# ---------------------------------------------------------------------------------------------
# The kit's matching constants (models_global.spice: sw_mm_*), in mV um for thresholds and as a
# fraction times sqrt(um^2) (body) or sqrt(um) (head) for resistors and capacitors.
# ---------------------------------------------------------------------------------------------
A_VT_MV_UM = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}
A_RES_HIGH_PO_BODY = 2.06e-2      # sw_mm_sky130_fd_pr__res_high_po, over sqrt(w l mult)
A_RES_HEAD = 6.3e-2               # sw_mm_sky130_fd_pr__res_generic_po_head, over sqrt(w mult)
A_MIM = 4.7e-3                    # sw_mm_cmim, over sqrt(w l mult)


def nfet_01v8_geometry(w: float, l: float) -> float:
    """The factor by which sky130_fd_pr__nfet_01v8 scales swx_vth, and with it the mismatch draw
    that swx_vth holds (models_fet.spice, the nfet_01v8 subcircuit's delvto)."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vt_mv(model: str, w: float, l: float, mult: float = 1.0) -> float:
    """One sigma (mV) of a transistor's threshold draw; w is the total width (um), l in um."""
    if model not in A_VT_MV_UM:
        raise ValueError(f"no matching constant for {model}")
    s = A_VT_MV_UM[model] / math.sqrt(w * l * mult)
    if model == "sky130_fd_pr__nfet_01v8":
        s *= nfet_01v8_geometry(w, l)
    return s


def sigma_res_high_po(w: float, l: float, r_body: float, r_head: float, mult: float = 1.0) -> float:
    """One sigma of a res_high_po's whole resistance as a fraction: the body's and the head's
    independent draws, weighted by their resistances at the corner."""
    sb = A_RES_HIGH_PO_BODY / math.sqrt(w * l * mult)
    sh = A_RES_HEAD / math.sqrt(w * mult)
    return math.hypot(sb * r_body, sh * r_head) / (r_body + r_head)


def sigma_mim(w: float, l: float, mult: float = 1.0) -> float:
    """One sigma of a MIM capacitor's value as a fraction."""
    return A_MIM / math.sqrt(w * l * mult)


def group_share(s: float, n: int) -> float:
    """A group of n alike devices, each moving f by s at its one sigma: sqrt(n) s."""
    if n < 1:
        raise ValueError("a group has at least one device")
    return math.sqrt(n) * abs(s)


def rss(shares: list[float]) -> float:
    """Root-sum-square of independent group shares."""
    return math.sqrt(sum(x * x for x in shares))


def sample_sigma_over_mean(values: list[float]) -> float:
    """Sample standard deviation (n - 1) over the mean."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("need at least two finite values")
    return float(np.std(v, ddof=1) / np.mean(v))


# ---------------------------------------------------------------------------------------------
# The devices: every one that carries or mirrors a current that sets f, or sets the swing, the
# node capacitance or a line. (group, where, n): where is an instance path under the top cell
# (the bench's xdut), or for the extracted ring a terminal pattern, ring(gate, node, node), since
# its instance names are Magic's. Stage 2 stands for the three stages (n counts all of them);
# it carries no kick.
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Ring:
    """A device of the extracted ring found by its terminals: a transistor by its gate and its
    two channel ends, a resistor ("res") or a MIM capacitor ("mim") by its two ends; ends in
    either order."""
    gate: str
    a: str
    b: str


@dataclass(frozen=True)
class Entry:
    """A group: its name, the device the run moves, n alike devices in all, and (for the sample
    check only) the others with the sign of their effect relative to the one moved."""
    group: str
    where: str | Ring
    n: int = 1
    others: tuple = ()

    def members(self) -> list[tuple[str | Ring, int]]:
        out = [(self.where, 1)] + list(self.others)
        if len(out) != self.n:
            raise ValueError(f"{self.group}: {len(out)} members listed for n = {self.n}")
        return out


def _stage(k: int) -> dict[str, Ring]:
    """The devices of ring stage k (1 to 3) of the extracted ring, by terminals."""
    prev = {1: 3, 2: 1, 3: 2}[k]
    return {"tail": Ring("vbn", f"xd{k}_tn", "vss"), "tailc": Ring(f"gc{k}", f"xd{k}_tn", f"xd{k}_cs"),
            "ltail": Ring("vbl", f"xd{k}_ln", "vss"), "ltailc": Ring(f"gc{k}", f"xd{k}_ln", f"xd{k}_cl"),
            "loadp": Ring("vbp", f"o{k}p", "vdd"), "loadn": Ring("vbp", f"o{k}n", "vdd"),
            "rp": Ring("res", "vdd", f"o{k}p"), "rn": Ring("res", "vdd", f"o{k}n"),
            "cp": Ring("mim", f"o{k}p", "vdd"), "cn": Ring("mim", f"o{k}n", "vdd"),
            "m1": Ring(f"o{prev}p", f"o{k}p", f"xd{k}_cs"), "m2": Ring(f"o{prev}n", f"o{k}n", f"xd{k}_cs"),
            "m5": Ring(f"o{k}n", f"o{k}p", f"xd{k}_cl"), "m6": Ring(f"o{k}p", f"o{k}n", f"xd{k}_cl")}


S1, S2, S3 = _stage(1), _stage(2), _stage(3)


def _ring(name: str, key: str, key2: str | None = None, sign2: int = 1) -> Entry:
    """A ring group moved on stage 2's device `key`; the others: that device on stages 1 and 3,
    and `key2` (the other half of the stage) on all three with sign2."""
    others = [(S1[key], 1), (S3[key], 1)]
    if key2:
        others += [(S[key2], sign2) for S in (S1, S2, S3)]
    return Entry(name, S2[key], 1 + len(others), tuple(others))


DEVICES = [
    # V-I converter: I_vi = vctl/(3 R_vi) - I_off (R_off + R_vi)/R_vi
    Entry("op-amp input device (vi.opamp XM1, XM2)", "xvi.xoa.xm1", 2, (("xvi.xoa.xm2", -1),)),
    Entry("op-amp mirror load (vi.opamp XM3, XM4)", "xvi.xoa.xm3", 2, (("xvi.xoa.xm4", -1),)),
    Entry("op-amp second stage (vi.opamp XM5)", "xvi.xoa.xm5"),
    Entry("op-amp second-stage source (vi.opamp XM6)", "xvi.xoa.xm6"),
    Entry("divider upper units (vi XRD1, XRD2)", "xvi.xrd1", 2, (("xvi.xrd2", 1),)),
    Entry("divider lower unit (vi XRD3)", "xvi.xrd3"),
    Entry("R_off (vi XROF)", "xvi.xrof"),
    Entry("R_vi units (vi XRV1, XRV2)", "xvi.xrv1", 2, (("xvi.xrv2", 1),)),
    Entry("output mirror (vi XMD, XMO)", "xvi.xmo", 2, (("xvi.xmd", -1),)),
    Entry("output mirror cascodes (vi XMDC, XMOC)", "xvi.xmoc", 2, (("xvi.xmdc", -1),)),
    Entry("cascode-gate diode (vi XMRB)", "xvi.xmrb"),
    # bias: reference, PMOS master and copies (I_off, floor), cascode lines
    Entry("iref diode (bias XMr)", "xbias.xmr"),
    Entry("PMOS master's NMOS feed (bias XMn1)", "xbias.xmn1"),
    Entry("PMOS master (bias XMpm)", "xbias.xmpm"),
    Entry("PMOS master cascode (bias XMpmc)", "xbias.xmpmc"),
    Entry("I_off copy (bias XMpo)", "xbias.xmpo"),
    Entry("I_off copy cascode (bias XMpoc)", "xbias.xmpoc"),
    Entry("floor copy (bias XMpf)", "xbias.xmpf"),
    Entry("floor copy cascode (bias XMpfc)", "xbias.xmpfc"),
    Entry("vbnc feed (bias XMpn)", "xbias.xmpn"),
    Entry("vbnc diode (bias XMbc)", "xbias.xmbc"),
    Entry("vbnci feed (bias XMpi)", "xbias.xmpi"),
    Entry("vbnci diode (bias XMbi)", "xbias.xmbi"),
    # tail master and the latch line's copy chain
    Entry("tail master (bias XMv)", "xbias.xmv"),
    Entry("tail master cascode (bias XMvc)", "xbias.xmvc"),
    Entry("latch chain NMOS copy (bias XMq)", "xbias.xmq"),
    Entry("latch chain copy cascode (bias XMqc)", "xbias.xmqc"),
    Entry("latch chain PMOS diode (bias XMpl)", "xbias.xmpl"),
    Entry("latch chain PMOS copy (bias XMpl2)", "xbias.xmpl2"),
    Entry("latch master (bias XMl)", "xbias.xml"),
    Entry("latch master cascode (bias XMlc)", "xbias.xmlc"),
    # load replica and swing reference
    Entry("replica PMOS (bias XMrp)", "xbias.xmrp"),
    Entry("replica resistor (bias XRrp)", "xbias.xrrp"),
    Entry("replica tail copy (bias XMrt)", "xbias.xmrt"),
    Entry("replica tail copy cascode (bias XMrtc)", "xbias.xmrtc"),
    Entry("replica latch copy (bias XMrl)", "xbias.xmrl"),
    Entry("replica latch copy cascode (bias XMrlc)", "xbias.xmrlc"),
    Entry("swing reference sink (bias XMn5)", "xbias.xmn5"),
    Entry("swing reference R_dv (bias XRdv)", "xbias.xrdv"),
    Entry("replica OTA input (bias XMa, XMb)", "xbias.xma", 2, (("xbias.xmb", -1),)),
    # XMla mirrors into XMlo, XMlb into XMlm: a diode's threshold and its copy's act oppositely,
    # and the b side oppositely to the a side
    Entry("replica OTA PMOS mirrors (bias XMla, XMlo, XMlb, XMlm)", "xbias.xmla", 4,
          (("xbias.xmlo", -1), ("xbias.xmlb", -1), ("xbias.xmlm", 1))),
    Entry("replica OTA NMOS mirror (bias XMnb, XMno)", "xbias.xmnb", 2, (("xbias.xmno", -1),)),
    Entry("replica OTA tail (bias XMn3)", "xbias.xmn3"),
    # line filters: the switches that stay on or open onto the lines (charge injection); vbl's
    # are taken as alike to vbn's
    Entry("vbn/vbl bypass switch (lfilt XSbn, XSbl)", "xlf.xsbn", 2, (("xlf.xsbl", 1),)),
    Entry("vbn/vbl C_f switch (lfilt XScn, XScl)", "xlf.xscn", 2, (("xlf.xscl", 1),)),
    # the ring (extracted): stage 2 moved, standing for the three stages and both halves
    _ring("ring tail (dcell XMt)", "tail"),
    _ring("ring tail cascode (dcell XMtc)", "tailc"),
    _ring("ring latch tail (dcell XMl)", "ltail"),
    _ring("ring latch cascode (dcell XMlc)", "ltailc"),
    _ring("ring load PMOS (dcell XMp1, XMp2)", "loadp", "loadn"),
    _ring("ring load resistor (dcell XRp1, XRp2)", "rp", "rn"),
    _ring("ring delay capacitor (dcell XCp, XCn)", "cp", "cn"),
    _ring("ring pair device (dcell XM1, XM2)", "m1", "m2", -1),
    _ring("ring latch device (dcell XM5, XM6)", "m5", "m6", -1),
    Entry("start kick bottom (ring XMk1)", Ring("vbn", "k1", "vss")),
]

# The points: (bench, corner, control) as the specification's rows f_lo_mm and f_hi_mm place them.
POINTS = [("mm_lo", "ff_cold", 0.2), ("mm_lo", "ss_cold_rclow", 0.2), ("mm_hi", "ss_hot", 1.4)]


# ---------------------------------------------------------------------------------------------
# Netlist reading: the subcircuits of the deck and of cells.spice, to find each device's model,
# size and simulator path.
# ---------------------------------------------------------------------------------------------

@dataclass
class Inst:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, float] = field(default_factory=dict)


def _number(text: str) -> float:
    mt = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", text.lower())
    if not mt:
        raise ValueError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(mt.group(1)) * scale.get(mt.group(2) or "", 1.0)


def subckts(text: str) -> dict[str, list[Inst]]:
    """{subcircuit name: its X instances}, names lowercased, from a netlist's text."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out: dict[str, list[Inst]] = {}
    cur = None
    for ln in lines:
        ln = re.split(r"\s[;$]", ln, maxsplit=1)[0].strip().lower()
        if not ln or ln.startswith("*"):
            continue
        w = ln.split()
        if w[0] == ".subckt":
            cur = w[1]
            out[cur] = []
        elif w[0] == ".ends":
            cur = None
        elif cur is not None and w[0].startswith("x"):
            plain = [x for x in w[1:] if "=" not in x]
            params = {}
            for x in w[1:]:
                if "=" in x:
                    k, v = x.split("=", 1)
                    try:
                        params[k] = _number(v)
                    except ValueError:
                        params[k] = float("nan")
            out[cur].append(Inst(w[0], plain[:-1], plain[-1], params))
    return out


@dataclass
class Device:
    entry: Entry
    path: str          # simulator path of the instance, e.g. xdut.xbias.xmv
    model: str
    w: float
    l: float
    nf: float
    mult: float

    @property
    def kind(self) -> str:
        if "fet" in self.model:
            return "mos"
        if self.model.startswith("sky130_fd_pr__res_high_po"):
            return "res"
        if self.model == "sky130_fd_pr__cap_mim_m3_1":
            return "mim"
        raise ValueError(f"{self.path}: no mismatch rule for {self.model}")

    @property
    def unit(self) -> str:
        return "mV" if self.kind == "mos" else "%"


def resolve(cells: dict[str, list[Inst]], e: Entry, top: str = "raksrc", prefix: str = "xdut") -> Device:
    """The device an entry names, with its path, model and size; raises if it is missing or
    ambiguous."""
    if isinstance(e.where, Ring):
        ring = [i for i in cells[top] if i.model == "ring"]
        if len(ring) != 1:
            raise ValueError("the top cell holds no single ring instance")
        sub, path = "ring", f"{prefix}.{ring[0].name}"
        r = e.where
        hits = []
        for i in cells[sub]:
            if r.gate == "res":
                ok = i.model.startswith("sky130_fd_pr__res_high_po")
            elif r.gate == "mim":
                ok = i.model == "sky130_fd_pr__cap_mim_m3_1"
            else:
                ok = "fet" in i.model and len(i.nodes) == 4 and i.nodes[1] == r.gate
            ends = {i.nodes[0], i.nodes[2]} if "fet" in i.model and len(i.nodes) == 4 else set(i.nodes[:2])
            if ok and ends == {r.a, r.b}:
                hits.append(i)
        if len(hits) != 1:
            raise ValueError(f"{e.group}: {len(hits)} ring devices match {r}")
        inst = hits[0]
    else:
        names = e.where.split(".")
        sub, path = top, prefix
        inst = None
        for k, name in enumerate(names):
            found = [i for i in cells[sub] if i.name == name]
            if len(found) != 1:
                raise ValueError(f"{e.group}: no instance {name} in {sub}")
            inst = found[0]
            path += "." + name
            if k < len(names) - 1:
                sub = inst.model
    if isinstance(e.where, Ring):
        path = f"{path}.{inst.name}"
    model, p = inst.model, inst.params
    if "m" in p:
        raise ValueError(f"{e.group}: {path} has m=, whose copies share one draw")
    w = p.get("w", float("nan"))
    mt = re.match(r"^(sky130_fd_pr__res_high_po)_(\d+)p(\d+)$", model)
    if mt:      # the kit's fixed-width wrapper: res_high_po_1p41 holds x0, a res_high_po w=1.41
        w = float(f"{mt.group(2)}.{mt.group(3)}")
        model = mt.group(1)
        path += ".x0"
    dev = Device(e, path, model, w, p.get("l", float("nan")), p.get("nf", 1.0), p.get("mult", 1.0))
    if not (np.isfinite(dev.w) and np.isfinite(dev.l)):
        raise ValueError(f"{e.group}: {dev.path} has no w or l")
    dev.kind  # raises for a device with no rule
    return dev


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RAW = "out.raw"


def base_deck(run_sp: str, cells_path: str) -> tuple[str, str, str]:
    """From a signoff run's deck: (netlist without its control block and with the kit's mismatch
    off, the tran line, the write line's vector list). Raises if any piece is not found."""
    text = open(run_sp).read()
    a, b = text.find(".control"), text.find(".endc")
    if a < 0 or b < a:
        raise ValueError(f"{run_sp}: no control block")
    control = text[a:b]
    tran = [ln for ln in control.splitlines() if ln.strip().startswith("tran ")]
    write = [ln for ln in control.splitlines() if ln.strip().startswith("write ")]
    if len(tran) != 1 or len(write) != 1:
        raise ValueError(f"{run_sp}: expected one tran and one write line")
    vectors = write[0].split()[2:]
    net = text[:a] + text[b + len(".endc"):]
    n_on = net.count("MC_MM_SWITCH=1")
    if n_on == 0:
        raise ValueError(f"{run_sp}: the kit's mismatch switch is not there to turn off")
    net = net.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    if net.count(".include cells.spice") != 1:
        raise ValueError(f"{run_sp}: expected one '.include cells.spice'")
    net = net.replace(".include cells.spice", f".include {cells_path}")
    net = net.replace("\n.end\n", "\n").rstrip()
    if net.endswith(".end"):
        net = net[:-4]
    return net, tran[0].strip(), " ".join(vectors)


def perturbation(dev: Device | None) -> list[str]:
    """Control lines that move one device by one sigma of the kit's draw (none: nominal)."""
    if dev is None:
        return []
    if dev.kind == "mos":
        inner = f"@m.{dev.path}.m{dev.model}[delvto]"
        s = sigma_vt_mv(dev.model, dev.w, dev.l, dev.mult) * 1e-3
        return [f"let mmb_d0 = {inner}", f"alter {inner} = mmb_d0 + {s:.6e}",
                f"let mmb_d1 = {inner}", "print mmb_d0 mmb_d1"]
    if dev.kind == "res":
        body, head = f"@r.{dev.path}.rbody[resistance]", f"@r.{dev.path}.rhead[resistance]"
        sb = A_RES_HIGH_PO_BODY / math.sqrt(dev.w * dev.l * dev.mult)
        sh = A_RES_HEAD / math.sqrt(dev.w * dev.mult)
        return [f"let mmb_rb = {body}", f"let mmb_rh = {head}",
                f"let mmb_dr = sqrt(({sb:.6e}*mmb_rb)*({sb:.6e}*mmb_rb) + ({sh:.6e}*mmb_rh)*({sh:.6e}*mmb_rh))",
                f"alter {body} = mmb_rb + mmb_dr", f"let mmb_r1 = {body}",
                "print mmb_rb mmb_rh mmb_dr mmb_r1"]
    cap = f"@c.{dev.path}.c1[capacitance]"
    s = sigma_mim(dev.w, dev.l, dev.mult)
    return [f"let mmb_c0 = {cap}", f"alter {cap} = mmb_c0 * (1 + {s:.6e})",
            f"let mmb_c1 = {cap}", "print mmb_c0 mmb_c1"]


def write_job(folder: str, net: str, tran: str, vectors: str, dev: Device | None) -> None:
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    what = "nominal (no mismatch)" if dev is None else f"{dev.path} at +1 sigma"
    # the first line of a deck is its title: signoff's title line stays first
    title, rest = net.split("\n", 1)
    lines = [title, f"* mm_budget sensitivity run: {what}", rest, ".control", "set num_threads=1",
             *perturbation(dev), tran, f"write {RAW} {vectors}", ".endc", ".end", ""]
    with open(os.path.join(folder, "deck.sp"), "w") as fh:
        fh.write("\n".join(lines))


def run_job(folder: str, timeout: float = 1800.0, raw: bool = True) -> None:
    with open(os.path.join(folder, "run.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT, timeout=timeout)
    text = open(os.path.join(folder, "run.log")).read()
    if r.returncode != 0 or (raw and not os.path.exists(os.path.join(folder, RAW))):
        raise m.MeasureError(f"{folder}: ngspice exit {r.returncode} or no raw file")
    for bad in ("rror", "nable to find", "not available", "unknown"):
        if bad in text:
            raise m.MeasureError(f"{folder}: the log says '{bad}' (run.log)")


def logged(folder: str, name: str) -> float:
    text = open(os.path.join(folder, "run.log")).read()
    mt = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(mt) != 1:
        raise m.MeasureError(f"{folder}: {name} not printed once")
    return float(mt[0])


def applied_sigma(folder: str, dev: Device) -> float:
    """The perturbation the run applied, read back from its log (mV or %), checked against the
    sigma the kit's rule gives."""
    if dev.kind == "mos":
        d = (logged(folder, "mmb_d1") - logged(folder, "mmb_d0")) * 1e3
        want = sigma_vt_mv(dev.model, dev.w, dev.l, dev.mult)
    elif dev.kind == "res":
        rb, rh = logged(folder, "mmb_rb"), logged(folder, "mmb_rh")
        d = (logged(folder, "mmb_r1") - rb) / (rb + rh) * 100
        want = sigma_res_high_po(dev.w, dev.l, rb, rh, dev.mult) * 100
    else:
        d = (logged(folder, "mmb_c1") / logged(folder, "mmb_c0") - 1) * 100
        want = sigma_mim(dev.w, dev.l, dev.mult) * 100
    if not math.isclose(d, want, rel_tol=1e-3):
        raise m.MeasureError(f"{folder}: applied {d:.5g} against the rule's {want:.5g}")
    return d


def frequency(folder: str, vctl: float) -> float:
    p = m.transient(os.path.join(folder, RAW))
    return benches.settled_tone(p, benches.t_from(vctl), os.path.join(folder, RAW))[0].f_hz


def measured(run: str, bench: str, corner: str) -> list[float]:
    """f (GHz) of every sample of a signoff sim run, from each sample's post.log."""
    d = os.path.join(run, "spec", bench)
    names = sorted((x for x in os.listdir(d) if x.startswith(f"{corner}_sample_")),
                   key=lambda x: int(x.rsplit("_", 1)[1]))
    if not names or [int(x.rsplit("_", 1)[1]) for x in names] != list(range(1, len(names) + 1)):
        raise m.MeasureError(f"{d}: samples missing or not numbered 1..N")
    out = []
    for x in names:
        text = open(os.path.join(d, x, "post.log")).read()
        mt = re.findall(r"^f_ghz = (\S+)", text, re.M)
        if len(mt) != 1:
            raise m.MeasureError(f"{d}/{x}: no single f_ghz in post.log")
        out.append(float(mt[0]))
    return out


# ---------------------------------------------------------------------------------------------

def run_budget(root: str, jobs: int) -> dict:
    if not 1 <= jobs <= 2:
        raise ValueError("at most 2 ngspice runs at once")
    work = os.path.join(root, "sens")
    shutil.rmtree(work, ignore_errors=True)
    points = []
    tasks = []
    for bench, corner, vctl in POINTS:
        run = os.path.join(root, f"{bench}_{corner}")
        src = os.path.join(run, "spec", bench, f"{corner}_sample_1")
        net, tran, vectors = base_deck(os.path.join(src, "run.sp"), os.path.abspath(os.path.join(src, "cells.spice")))
        cells = subckts(open(os.path.join(src, "cells.spice")).read() + "\n" + net)
        devs = [resolve(cells, e) for e in DEVICES]
        pt = {"bench": bench, "corner": corner, "vctl": vctl, "run": run,
              "f_samples": measured(run, bench, corner), "devs": devs, "dirs": []}
        base = os.path.join(work, f"{bench}_{corner}")
        for k, dev in enumerate([None] + devs):
            folder = os.path.join(base, "nominal" if dev is None else f"d{k:02d}")
            write_job(folder, net, tran, vectors, dev)
            pt["dirs"].append(folder)
            tasks.append(folder)
        points.append(pt)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for _ in pool.map(run_job, tasks):
            pass
    for pt in points:
        f0 = frequency(pt["dirs"][0], pt["vctl"])
        pt["f0"] = f0
        pt["rows"] = []
        for dev, folder in zip(pt["devs"], pt["dirs"][1:]):
            sig = applied_sigma(folder, dev)
            s = frequency(folder, pt["vctl"]) / f0 - 1
            pt["rows"].append({"sigma": sig, "s_pct": 100 * s,
                               "share_pct": 100 * group_share(s, dev.entry.n)})
        pt["rss_pct"] = rss([r["share_pct"] for r in pt["rows"]])
        fs = pt["f_samples"]
        pt["meas_pct"] = 100 * sample_sigma_over_mean(fs)
    return {"points": points, "runs": len(tasks)}


def chance_of_spread(s_pct: list[float], n_samples: int, sd: float, sets: int = 100000,
                     seed: int = 1) -> float:
    """The share of sets of n_samples independent unit normal draws of every device (s_pct: each
    device's f change at +1 sigma, one entry a device) whose predicted f spread (sample standard
    deviation, n - 1) is at least sd: how rare the measured spread is for the linear budget.
    Fixed seed."""
    rng = np.random.default_rng(seed)
    s = np.asarray(s_pct, dtype=float)
    hits, done = 0, 0
    while done < sets:
        k = min(5000, sets - done)
        pred = rng.standard_normal((k, n_samples, s.size)) @ s
        hits += int(np.count_nonzero(np.std(pred, axis=1, ddof=1) >= sd))
        done += k
    return hits / sets


def _probes(dev: Device) -> list[str]:
    """The simulator quantities that hold a device's mismatch draw."""
    if dev.kind == "mos":
        return [f"@m.{dev.path}.m{dev.model}[delvto]"]
    if dev.kind == "res":
        return [f"@r.{dev.path}.rbody[resistance]", f"@r.{dev.path}.rhead[resistance]"]
    return [f"@c.{dev.path}.c1[capacitance]"]


def draw_in_sigmas(dev: Device, drawn: list[float], nominal: list[float]) -> float:
    """A device's draw in a sample, in units of the kit's sigma for it (the quantities of
    _probes, in the sample and with the mismatch off)."""
    if dev.kind == "mos":
        return (drawn[0] - nominal[0]) * 1e3 / sigma_vt_mv(dev.model, dev.w, dev.l, dev.mult)
    if dev.kind == "res":
        rel = (drawn[0] + drawn[1]) / (nominal[0] + nominal[1]) - 1
        return rel / sigma_res_high_po(dev.w, dev.l, nominal[0], nominal[1], dev.mult)
    return (drawn[0] / nominal[0] - 1) / sigma_mim(dev.w, dev.l, dev.mult)


def predicted_pct(shares: list[tuple[float, list[tuple[int, float]]]]) -> float:
    """The linear model's f change (%) in one sample: for each group, its device's s (%, at
    +1 sigma) times each member's draw (in sigmas) with the member's sign."""
    return sum(s * sign * z for s, members in shares for sign, z in members)


def write_draw_deck(folder: str, run_sp: str, cells_path: str, devs: list[Device], mismatch: bool) -> None:
    """A deck that prints the draws of the listed devices in a sample (same netlist, same seed,
    so the same draws as the sample's run; no analysis)."""
    net, _, _ = base_deck(run_sp, cells_path)
    if mismatch:
        net = net.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    title, rest = net.split("\n", 1)
    probes = [f"print {q}" for d in devs for q in _probes(d)]
    with open(os.path.join(folder, "deck.sp"), "w") as fh:
        fh.write("\n".join([title, "* mm_budget draws of the budget's devices", rest, ".control",
                            "set num_threads=1", *probes, "quit 0", ".endc", ".end", ""]))


def read_draws(folder: str, devs: list[Device]) -> list[list[float]]:
    text = open(os.path.join(folder, "run.log")).read()
    vals = dict(re.findall(r"^(@\S+) = (\S+)$", text, re.M))
    out = []
    for d in devs:
        try:
            out.append([float(vals[q]) for q in _probes(d)])
        except KeyError as exc:
            raise m.MeasureError(f"{folder}: {exc} not printed") from exc
    return out


def run_check(root: str, jobs: int) -> dict:
    """The sample check: each sample's f change predicted by the linear budget from that
    sample's own draws, against the change the bench measured (f_k / f_nominal - 1)."""
    if not 1 <= jobs <= 2:
        raise ValueError("at most 2 ngspice runs at once")
    work = os.path.join(root, "draws")
    shutil.rmtree(work, ignore_errors=True)
    budget = read_budget(os.path.join(root, "sens"), root)
    tasks, plan = [], []
    for pt in budget:
        bench, corner = pt["bench"], pt["corner"]
        d = os.path.join(pt["run"], "spec", bench)
        cells = subckts(open(os.path.join(d, f"{corner}_sample_1", "cells.spice")).read() + "\n"
                        + base_deck(os.path.join(d, f"{corner}_sample_1", "run.sp"), "cells.spice")[0])
        members = [[(resolve(cells, Entry(e.group, w)), sign) for w, sign in e.members()] for e in DEVICES]
        flat = [dev for grp in members for dev, _ in grp]
        folders = []
        for k in range(0, len(pt["f_samples"]) + 1):
            src = os.path.join(d, f"{corner}_sample_{max(k, 1)}")
            folder = os.path.join(work, f"{bench}_{corner}", "nominal" if k == 0 else f"sample_{k}")
            write_draw_deck(folder, os.path.join(src, "run.sp"),
                            os.path.abspath(os.path.join(src, "cells.spice")), flat, k > 0)
            folders.append(folder)
            tasks.append(folder)
        plan.append((pt, members, flat, folders))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda f: run_job(f, raw=False), tasks))
    out = []
    for pt, members, flat, folders in plan:
        nominal = read_draws(folders[0], flat)
        rows, zs, zall, by_group = [], {"mos": [], "res": [], "mim": []}, [], []
        for k, folder in enumerate(folders[1:], start=1):
            drawn = read_draws(folder, flat)
            i, shares, zk = 0, [], []
            for e, grp, srow in zip(DEVICES, members, pt["rows"]):
                mem = []
                for dev, sign in grp:
                    z = draw_in_sigmas(dev, drawn[i], nominal[i])
                    zs[dev.kind].append(z)
                    zk.append(z)
                    mem.append((sign, z))
                    i += 1
                shares.append((srow["s_pct"], mem))
            zall.append(zk)
            by_group.append([predicted_pct([sh]) for sh in shares])
            meas = 100 * (pt["f_samples"][k - 1] * 1e9 / pt["f0"] - 1)
            rows.append({"sample": k, "f_ghz": pt["f_samples"][k - 1], "meas_pct": meas,
                         "pred_pct": predicted_pct(shares)})
        meas = np.array([r["meas_pct"] for r in rows])
        pred = np.array([r["pred_pct"] for r in rows])
        # the prediction's variance over the samples = the groups' own variances + the cross
        # terms (the samples' covariances of independent draws, zero on average)
        g = np.array(by_group)
        own = float(np.sum(np.var(g, axis=0, ddof=1)))
        cmat = np.corrcoef(np.array(zall).T)
        off = cmat[np.triu_indices(len(flat), 1)]
        out.append({**pt, "samples": rows, "corr": float(np.corrcoef(meas, pred)[0, 1]),
                    "sd_meas": float(np.std(meas, ddof=1)), "sd_pred": float(np.std(pred, ddof=1)),
                    "sd_resid": float(np.std(meas - pred, ddof=1)),
                    "sd_own": math.sqrt(own), "cross": float(np.var(pred, ddof=1)) - own,
                    "zcorr": (float(np.mean(off)), float(np.std(off)), 1 / math.sqrt(len(rows) - 1)),
                    "p_meas": chance_of_spread([r["s_pct"] for e, r in zip(DEVICES, pt["rows"])
                                                for _ in range(e.n)], len(rows),
                                               float(np.std(meas, ddof=1))),
                    "z_sd": {k: float(np.std(v, ddof=1)) for k, v in zs.items() if len(v) > 1}})
    return {"points": out, "runs": len(tasks)}


def read_budget(work: str, root: str) -> list[dict]:
    """The budget's figures from its sensitivity runs' folders (as run_budget measured them)."""
    out = []
    for bench, corner, vctl in POINTS:
        run = os.path.join(root, f"{bench}_{corner}")
        src = os.path.join(run, "spec", bench, f"{corner}_sample_1")
        net = base_deck(os.path.join(src, "run.sp"), "cells.spice")[0]
        cells = subckts(open(os.path.join(src, "cells.spice")).read() + "\n" + net)
        devs = [resolve(cells, e) for e in DEVICES]
        base = os.path.join(work, f"{bench}_{corner}")
        f0 = frequency(os.path.join(base, "nominal"), vctl)
        rows = []
        for k, dev in enumerate(devs, start=1):
            folder = os.path.join(base, f"d{k:02d}")
            sig = applied_sigma(folder, dev)
            sv = frequency(folder, vctl) / f0 - 1
            rows.append({"sigma": sig, "s_pct": 100 * sv, "share_pct": 100 * group_share(sv, dev.entry.n)})
        out.append({"bench": bench, "corner": corner, "vctl": vctl, "run": run, "f0": f0, "devs": devs,
                    "rows": rows, "f_samples": measured(run, bench, corner)})
    return out


def write_check(res: dict, csv: str, seconds: float, root: str) -> None:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    with open(csv, "w") as fh:
        fh.write("# raksrc mismatch budget, sample check; generated by raksrc/mm_budget.py "
                 f"(make mmbudget) on commit {commit} from the signoff sim runs in "
                 f"{root}/<bench>_<corner>, the budget's sensitivity runs in {root}/sens and "
                 f"{res['runs']} runs in {root}/draws that print each sample's draws; "
                 f"{seconds:.0f} s wall time\n")
        fh.write("# meas: f_k / f_nominal - 1 (%) of sample k as the bench measured it; pred: the "
                 "linear budget's sum over its devices of s (at +1 sigma) x sign x the device's "
                 "draw in that sample (in sigmas); last rows per point: correlation, sample "
                 "standard deviations (n - 1) of meas, pred and meas - pred (%), and the "
                 "standard deviation of all draws in sigmas by kind (1 if the budget's sigma is "
                 "the kit's), the prediction's sd from the groups' own variances alone and the "
                 "variance its cross terms add (the samples' covariances of independent draws), "
                 "the chance that independent unit normal draws of every device (100000 sets of as "
                 "many samples, numpy seed 1) give the linear budget a spread at least meas's, "
                 "and the mean and sd of the draws' correlations between devices over the "
                 "samples\n")
        fh.write("point,sample,f_ghz,meas_pct,pred_pct\n")
        for p in res["points"]:
            name = f"{p['bench']} {p['corner']}"
            for r in p["samples"]:
                fh.write(f"{name},{r['sample']},{r['f_ghz']:.5f},{r['meas_pct']:+.3f},{r['pred_pct']:+.3f}\n")
            fh.write(f"{name},correlation,,{p['corr']:.3f},\n")
            fh.write(f"{name},sd,,{p['sd_meas']:.3f},{p['sd_pred']:.3f}\n")
            fh.write(f"{name},sd of meas - pred,,{p['sd_resid']:.3f},\n")
            fh.write(f"{name},sd of draws in sigmas," + ",".join(
                f"{k} {v:.3f}" for k, v in p["z_sd"].items()) + ",\n")
            fh.write(f"{name},pred sd from the groups' own variances,,,{p['sd_own']:.3f}\n")
            fh.write(f"{name},pred variance from cross terms (%^2),,,{p['cross']:.2f}\n")
            fh.write(f"{name},chance of a spread at least meas's sd (linear budget; 100000 sets),,"
                     f"{p['p_meas']:.4f},\n")
            fh.write(f"{name},correlation of draws between devices: mean sd (expected 0 and),,"
                     f"{p['zcorr'][0]:.4f} {p['zcorr'][1]:.3f},{p['zcorr'][2]:.3f}\n")
    for p in res["points"]:
        worst = max(p["samples"], key=lambda r: abs(r["meas_pct"] - r["pred_pct"]))
        print(f"{p['bench']} {p['corner']}: correlation {p['corr']:.3f}, sd meas {p['sd_meas']:.2f} %, "
              f"pred {p['sd_pred']:.2f} %, meas - pred {p['sd_resid']:.2f} %; largest miss sample "
              f"{worst['sample']} ({worst['meas_pct']:+.2f} against {worst['pred_pct']:+.2f} %); draws in "
              "sigmas: " + ", ".join(f"{k} {v:.2f}" for k, v in p["z_sd"].items())
              + f"; pred sd from own variances {p['sd_own']:.2f} %, cross terms {p['cross']:+.1f} %^2; "
              f"draws' correlation between devices {p['zcorr'][0]:+.3f} +- {p['zcorr'][1]:.3f} "
              f"(expected 0 +- {p['zcorr'][2]:.3f}); chance of a 20-sample spread at least the "
              f"measured: {p['p_meas']:.4f}")


def write_outputs(res: dict, csv: str, md: str, seconds: float, root: str) -> None:
    pts = res["points"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout"],
                           capture_output=True, text=True, check=True).stdout.strip()
    names = [f"{p['corner']}" for p in pts]
    with open(csv, "w") as fh:
        fh.write("# raksrc mismatch budget at the band's ends, extracted ring; generated by "
                 "raksrc/mm_budget.py (make mmbudget) on commit "
                 f"{commit}{' with uncommitted changes to cells, benches or layout' if dirty else ''}"
                 f" from the signoff sim runs in {root}/<bench>_<corner> (their samples) and "
                 f"{res['runs']} sensitivity runs in {root}/sens; {seconds:.0f} s wall time in all\n")
        fh.write("# sigma: one sigma of the kit's draw for one device (mV of threshold, or % of "
                 "R or C); s: f / f_nominal - 1 with that device alone at +1 sigma (%); share: "
                 "sqrt(n) |s| (%); last rows: nominal f, root-sum-square of the shares, and the "
                 "samples' sigma/mean (n - 1) with their count, least and largest f\n")
        fh.write("group,device,model,w_um,l_um,nf,n,sigma,unit,"
                 + ",".join(f"{c}_s_pct,{c}_share_pct" for c in names) + "\n")
        for i, dev in enumerate(pts[0]["devs"]):
            cells = [f'"{dev.entry.group}"', dev.path, dev.model, f"{dev.w:g}", f"{dev.l:g}",
                     f"{dev.nf:g}", str(dev.entry.n), f"{pts[0]['rows'][i]['sigma']:.4g}", dev.unit]
            for p in pts:
                r = p["rows"][i]
                cells += [f"{r['s_pct']:+.4f}", f"{r['share_pct']:.4f}"]
            fh.write(",".join(cells) + "\n")
        for label, key in (("nominal f (GHz)", None), ("root-sum-square (%)", "rss_pct"),
                           ("measured sigma/mean (%)", "meas_pct")):
            cells = [f'"{label}"'] + [""] * 8
            for p in pts:
                if key is None:
                    cells += [f"{p['f0'] / 1e9:.5f}", ""]
                elif key == "meas_pct":
                    fs = p["f_samples"]
                    cells += [f"{p[key]:.3f}", f"{len(fs)} samples {min(fs):.4f} to {max(fs):.4f} GHz"]
                else:
                    cells += [f"{p[key]:.3f}", ""]
            fh.write(",".join(cells) + "\n")
    with open(md, "w") as fh:
        fh.write("| Group (device moved) | n | sigma a device | s at +1 sigma, % (" +
                 " / ".join(names) + ") | " + " | ".join(f"share {c} (%)" for c in names) + " |\n")
        fh.write("|---|---|---|---|" + "---|" * len(pts) + "\n")
        for i, dev in enumerate(pts[0]["devs"]):
            sig = pts[0]["rows"][i]["sigma"]
            sig_txt = f"{sig:.2f} mV" if dev.unit == "mV" else f"{sig:.3f} %"
            if dev.kind == "res":   # the head's weight moves with the corner's sheet resistances
                sig_txt = " / ".join(f"{p['rows'][i]['sigma']:.3f}" for p in pts) + " %"
            fh.write(f"| {dev.entry.group} | {dev.entry.n} | {sig_txt} | "
                     + " / ".join(f"{p['rows'][i]['s_pct']:+.3f}" for p in pts) + " | "
                     + " | ".join(f"{p['rows'][i]['share_pct']:.2f}" for p in pts) + " |\n")
        fh.write("| **root-sum-square** | | | | " + " | ".join(f"**{p['rss_pct']:.2f}**" for p in pts) + " |\n")
        fh.write("| measured sigma/mean (20 samples) | | | | "
                 + " | ".join(f"{p['meas_pct']:.2f}" for p in pts) + " |\n")
        fh.write("| budget / measured | | | | "
                 + " | ".join(f"{p['rss_pct'] / p['meas_pct']:.2f}" for p in pts) + " |\n")
    for p in pts:
        top = sorted(zip(p["devs"], p["rows"]), key=lambda x: -x[1]["share_pct"])[:5]
        print(f"{p['bench']} {p['corner']}: f0 {p['f0'] / 1e9:.4f} GHz, rss {p['rss_pct']:.2f} %, "
              f"measured {p['meas_pct']:.2f} % ({len(p['f_samples'])} samples), ratio "
              f"{p['rss_pct'] / p['meas_pct']:.2f}; largest: "
              + "; ".join(f"{d.entry.group} {r['share_pct']:.2f}" for d, r in top))


def main(argv: list[str]) -> int:
    args = argv[1:]
    jobs = 2
    if "--jobs" in args:
        k = args.index("--jobs")
        jobs = int(args[k + 1])
        del args[k:k + 2]
    start = time.time()
    if len(args) == 4 and args[0] == "check":
        root, csv, before = args[1], args[2], float(args[3])
        return m.run_step(lambda: write_check(run_check(root, jobs), csv, before + time.time() - start, root))
    if len(args) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    root, csv, md, before = args[0], args[1], args[2], float(args[3])

    def step():
        res = run_budget(root, jobs)
        write_outputs(res, csv, md, before + time.time() - start, root)
    return m.run_step(step)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
