"""raksrc ring core layout: writes build/gds/ring.gds (run from the project root: $PYTHON_EXE layout/ring.py).

Devices are drawn by the kit's Magic generators (build/gds/dev/devices.tcl, written and run here);
this script places them and routes by hand-written coordinates. Floor plan, per stage column
(three alike, side by side; y upward): control row (enable inverter, cascode-gate switch),
tail row (XMl/2 | XMt | XMl/2), cascode row (XMlc/2 | XMtc | XMlc/2), input pair, latch,
PMOS loads (n-well strip), kick row (XMk drain devices and the buffer-copy gate loads XMd),
kick tail row (XMk1, a shorted dummy in stages 2 and 3); the two MIMs sit over the kick rows.
Pair, latch and loads: each device split into two halves placed A B B A with a shorted dummy at
each row end. Ring nodes: m3 verticals at the column edges (p left, n right), six m4 trunks over the pair rows
(p trunks above the row centre, n trunks mirrored below), each as long as the closing wire
o3 -> stage 1. Load resistors (res_high_po snakes) between latch and loads; the kick release
block (the release detector XMds..XMdm2, its inverters XMr1, XMr3 and the re-arm pull-up XMka) left of stage 1. Bias lines, en, kg, vdd and vss are m2
tracks across the ring; vdd/vss m3 verticals in every gap; p-tap and n-tap guard bars around
every row. Sizes: the constants below (from cells/dcell.spice and cells/ring.spice).
"""
import os, subprocess, sys
import klayout.db as db

# ---- device sizes: one constant per device group (kind, total W, L, fingers) ----------------
PAIR = ("nfet_01v8_lvt", 24, 0.15, 8)    # XM1, XM2 (each drawn as two halves)
LATCH = ("nfet_01v8_lvt", 16, 0.15, 4)   # XM5, XM6 (two halves each)
LOAD = ("pfet_01v8", 36, 0.15, 8)        # XMp1, XMp2 (two halves each)
TAILC = ("nfet_01v8", 80, 0.15, 16)      # XMtc tail cascode
TAIL = ("nfet_01v8", 80, 0.30, 16)       # XMt tail
LATCHC = ("nfet_01v8", 32, 0.15, 8)      # XMlc latch cascode (two halves, either side of XMtc)
LATCHT = ("nfet_01v8", 32, 0.30, 8)      # XMl latch tail (two halves, either side of XMt)
INVP = ("pfet_01v8", 0.84, 0.15, 1)      # XMie_p
INVN = ("nfet_01v8", 0.42, 0.15, 1)      # XMie_n
SWN = ("nfet_01v8", 1.0, 0.15, 1)        # XMsw_n
SWP = ("pfet_01v8_lvt", 8, 0.35, 2)      # XMsw_p (drawn turned by 90 degrees)
OFF = ("nfet_01v8", 0.42, 0.15, 1)       # XMoff
KICKC = ("nfet_01v8", 80, 0.15, 16)      # XMk1c and its off copies XMk1p, XMk2p/n, XMk3p/n
KICKT = ("nfet_01v8", 80, 0.30, 16)      # XMk1 (stage 1); shorted dummy in stages 2 and 3
DLOAD = ("nfet_01v8_lvt", 4, 0.15, 2)    # XMd1p/n, XMd2p/n (gate loads); shorted dummy in stage 3
MIM = (3.5, 3.5)                         # XCp, XCn: cap_mim_m3_1 W, L (um)
RES = (1.41, 15.6, 4)                    # XRp1, XRp2: res_high_po w, total l, legs of the snake
RES_LEG = 4.27                           # leg of the 4-leg snake that Magic extracts as l = 15.6 (4.26 to
                                         # 4.28 match; 5.155 gave 19.5): after a change of l, set it from the
                                         # l that `signoff extract` reports
R1P = ("pfet_01v8", 0.84, 0.15, 1)       # kick release block (stage 1, left of it): XMr1p, first inverter on kc
R1N = ("nfet_01v8", 0.42, 0.15, 1)       # XMr1n
KPU = ("pfet_01v8", 1.0, 0.15, 1)        # XMka, re-arms kc while en is low
R3P = ("pfet_01v8", 4, 0.15, 2)          # XMr3p, drives kg
R3N = ("nfet_01v8", 2, 0.15, 1)          # XMr3n
DSC = ("nfet_01v8", 20, 0.15, 8)         # XMds, sense cascode (gate gc1): a quarter of XMtc
DSB = ("nfet_01v8", 20, 0.30, 8)         # XMdsb, sense bottom (gate vbn): a quarter of XMt
DRC = ("nfet_01v8", 12.5, 0.15, 5)       # XMdr, reference cascode (gate vbnc): 5 of the sense's 8 fingers
DRB = ("nfet_01v8", 12.5, 0.30, 5)       # XMdrb, reference bottom (gate vbn)
DMP = ("pfet_01v8_lvt", 40, 1.0, 4)      # XMdm1, XMdm2: the reference mirror
DUMMY_NF = 2                             # fingers of each row-end dummy (finger W as its row)

OUT = "build/gds/ring.gds"
DEV = "build/gds/dev"
NODES = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

L = {k: v for k, v in dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
     li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
     via3=(70, 44), m4=(71, 20), nsdm=(93, 44), psdm=(94, 20)).items()}
LBL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}


# ---- devices from Magic ----------------------------------------------------------------------
def dev_name(d, half=1, nf=None):
    kind, w, l, f = d
    nf = nf or f // half
    wt = w / f                             # Magic's w is the width of one finger
    return ("%s_w%g_l%g_nf%d" % (kind, wt, l, nf)).replace(".", "p"), kind, wt, l, nf


def make_devices(specs):
    os.makedirs(DEV, exist_ok=True)
    tcl = ["proc mk {name kind w l nf} {", "  load $name -silent",
           "  set p [sky130::sky130_fd_pr__${kind}_defaults]", "  dict set p w $w", "  dict set p l $l",
           "  dict set p nf $nf", "  dict set p guard 0", "  sky130::sky130_fd_pr__${kind}_draw $p",
           "  gds write $name.gds", "}",
           "proc mim {name w l} {", "  load $name -silent",
           "  set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]", "  dict set p w $w", "  dict set p l $l",
           "  sky130::sky130_fd_pr__cap_mim_m3_1_draw $p", "  gds write $name.gds", "}"]
    for name, kind, w, l, nf in specs:
        tcl.append("mk %s %s %g %g %d" % (name, kind, w, l, nf))
    tcl += ["mim mim %g %g" % MIM, "load res -silent", "set p [sky130::sky130_fd_pr__res_high_po_%s_defaults]"
            % ("%.2f" % RES[0]).replace(".", "p"), "dict set p l %g" % RES_LEG, "dict set p nx %d" % RES[2],
            "dict set p snake 1", "dict set p guard 0",
            "sky130::sky130_fd_pr__res_high_po_%s_draw $p" % ("%.2f" % RES[0]).replace(".", "p"), "gds write res.gds",
            "quit -noprompt"]
    with open(os.path.join(DEV, "devices.tcl"), "w") as f:
        f.write("\n".join(tcl) + "\n")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                        PDK + "/sky130A/libs.tech/magic/sky130A.magicrc", "devices.tcl"],
                       cwd=DEV, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit("magic failed:\n" + r.stdout[-2000:] + r.stderr[-2000:])


ly = db.Layout()
ly.dbu = 0.001
TOP = ly.create_cell("ring")
LI = {k: ly.layer(*v) for k, v in L.items()}


def um(v):
    return int(round(v * 1000))


def snap(v):                        # the kit's 5 nm grid
    return round(v * 200) / 200


def box(layer, x0, y0, x1, y1, cell=None):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    (cell or TOP).shapes(LI[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def label(layer, text, x, y):
    TOP.shapes(ly.layer(*LBL[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))


def via1(x, y):
    x, y = snap(x), snap(y)
    box("via1", x - .075, y - .075, x + .075, y + .075); box("m1", x - .145, y - .175, x + .145, y + .175)
    box("m2", x - .16, y - .16, x + .16, y + .16)


def via2(x, y):
    x, y = snap(x), snap(y)
    box("via2", x - .1, y - .1, x + .1, y + .1); box("m2", x - .185, y - .185, x + .185, y + .185)
    box("m3", x - .2, y - .2, x + .2, y + .2)


def via3(x, y):
    x, y = snap(x), snap(y)
    box("via3", x - .1, y - .1, x + .1, y + .1); box("m3", x - .2, y - .2, x + .2, y + .2)
    box("m4", x - .2, y - .2, x + .2, y + .2)


def hw(layer, x0, x1, y, w):      # horizontal wire
    y = snap(y)
    box(layer, x0, y - w / 2, x1, y + w / 2)


def vw(layer, x, y0, y1, w):      # vertical wire
    x = snap(x)
    if layer == "m3" and abs(y1 - y0) < .6:           # m3 minimum area (0.24 um2)
        ym = (y0 + y1) / 2; y0, y1 = ym - .3, ym + .3
    box(layer, x - w / 2, y0, x + w / 2, y1)


class Dev:
    """A generated device cell: its box and, in its own coordinates, S/D stripes and gate pads."""
    def __init__(self, name):
        tmp = db.Layout(); tmp.read(os.path.join(DEV, name + ".gds"))
        c = tmp.top_cell()
        self.cell = ly.create_cell(name)
        self.cell.copy_tree(c)
        self.cell.shapes(ly.layer(235, 4)).clear()          # no second cell boundary in the flat GDS
        bb = c.bbox(); self.bb = [bb.left / 1e3, bb.bottom / 1e3, bb.right / 1e3, bb.top / 1e3]
        d = db.Region(c.begin_shapes_rec(tmp.layer(65, 20))).bbox()
        self.dy = (d.bottom / 1e3, d.top / 1e3)
        m1 = [s.bbox() for s in db.Region(c.begin_shapes_rec(tmp.layer(68, 20))).merged().each()]
        self.stripes = sorted(((b.left + b.right) / 2e3 for b in m1 if b.bottom <= d.bottom and b.top >= d.top))
        self.top = [(b.left / 1e3, b.right / 1e3, b.bottom / 1e3, b.top / 1e3) for b in m1 if b.bottom > d.top]
        self.bot = [(b.left / 1e3, b.right / 1e3, b.bottom / 1e3, b.top / 1e3) for b in m1 if b.top < d.bottom]
        self.alt = sorted(p[0] for p in self.top) != sorted(p[0] for p in self.bot)
        self.xl = self.bb[0] - (0.62 if self.alt else 0)   # room for the gate side bar
        self.width = self.bb[2] - self.xl
        self.lo, self.hi = self.bb[1] - .06, self.bb[3] + .06


def place(dev, x, y, rot=False, pads=False):
    x, y = snap(x), snap(y)
    if pads:                   # every gate pad at least 0.29 x 0.35 (m1 minimum area)
        for a, b, c, e in dev.top:
            box("m1", x + a, y + c, x + b, y + c + .35)
        for a, b, c, e in dev.bot:
            box("m1", x + a, y + e - .35, x + b, y + e)
    t = db.Trans(db.Trans.R90 if rot else db.Trans.R0, um(x), um(y))
    TOP.insert(db.CellInstArray(dev.cell.cell_index(), t))


class Placed:
    def __init__(self, dev, x, y, g, d, s, dummy=False):
        x, y = snap(x), snap(y)
        self.dev, self.x, self.y, self.g, self.d, self.s, self.dummy = dev, x, y, g, d, s, dummy
        place(dev, x, y)
        st = [x + v for v in dev.stripes]
        self.sd = [(v, s if i % 2 == 0 else d) for i, v in enumerate(st)]
        tp = [(x + a, x + b, y + c, y + e) for a, b, c, e in dev.top]
        bt = [(x + a, x + b, y + c, y + e) for a, b, c, e in dev.bot]
        self.tstrap = (min(p[0] for p in tp), max(p[1] for p in tp), tp[0][2], tp[0][3])
        self.bstrap = (min(p[0] for p in bt), max(p[1] for p in bt), bt[0][2], bt[0][3])
        xs = st[0] - .145 - .16 - .23 if dev.alt else None
        x0, x1 = (xs if dev.alt else self.tstrap[0]), self.tstrap[1]
        box("m1", x0, self.tstrap[2], x1, self.tstrap[2] + .35)       # straps 0.35 tall, as a via pad
        box("m1", xs if dev.alt else self.bstrap[0], self.bstrap[3] - .35, self.bstrap[1], self.bstrap[3])
        if dev.alt:
            box("m1", xs, self.bstrap[3] - .35, xs + .23, self.tstrap[2] + .35)
        if dummy:   # shorted dummy: one m1 plate over every terminal
            box("m1", min(xs or st[0], st[0]) - .115, self.bstrap[3] - .35, max(st[-1] + .115, self.tstrap[1]), self.tstrap[2] + .35)
        self.gx = (self.tstrap[0] + self.tstrap[1]) / 2

    def gate_via(self, side):      # via1 on the top or bottom gate strap; returns its y
        if side == "top":
            y, x = self.tstrap[2] + .175, self.gx
        else:
            y, x = self.bstrap[3] - .175, (self.bstrap[0] + self.bstrap[1]) / 2
        via1(x, y)
        return y

    def sd_vias(self, net, y):
        for v, n in self.sd:
            if n == net:
                via1(v, y)


def row(devs, xc, yc):
    """devs: list of (Dev, g, d, s, dummy) packed left to right, centred on xc; returns Placed list."""
    gap = .4                      # n-implant spacing 0.38 between neighbours
    tot = sum(d[0].width for d in devs) + gap * (len(devs) - 1)
    x = xc - tot / 2
    out = []
    for dv, g, d, s, dm in devs:
        out.append(Placed(dv, x - dv.xl, yc, g, d, s, dm))
        x += dv.width + gap
    return out


def row_halfwidth(devs):
    return (sum(d[0].width for d in devs) + .4 * (len(devs) - 1)) / 2


def sd_tracks(placed, nets, x0, x1, yc, span):
    """m2 tracks over the diffusion, one per net (top to bottom), vias on that net's stripes."""
    ys = {}
    n = len(nets)
    for i, net in enumerate(nets):
        y = yc + span / 2 - (i + .5) * span / n
        ys[net] = y
        hw("m2", x0, x1, y, .32)
        for p in placed:
            if not p.dummy:
                p.sd_vias(net, y)
    return ys


def gate_track(placed, net, side, x0, x1):
    """m2 track above (top) or below (bot) a row on one y; straps nearer the row reach it in m1."""
    ps = [p for p in placed if p.g == net and not p.dummy]
    if not ps:
        return None
    if side == "top":
        y = max(p.tstrap[2] for p in ps) + .175
        for p in ps:
            box("m1", p.gx - .145, p.tstrap[2], p.gx + .145, y)
            via1(p.gx, y)
    else:
        y = min(p.bstrap[3] for p in ps) - .175
        for p in ps:
            bx = (p.bstrap[0] + p.bstrap[1]) / 2
            box("m1", bx - .145, y, bx + .145, p.bstrap[3])
            via1(bx, y)
    hw("m2", x0, x1, y, .32)
    return y


def bar(kind, x0, x1, y=None, x=None, y0=None, y1=None):
    """Guard bar: p-tap (kind 'p') or n-tap ('n'), tap+li+m1 0.29 wide with contacts every 0.5 um;
    horizontal (x0..x1 at y, contacts from 0.2 um of the ends) or vertical (y0..y1 at x, from 0.5)."""
    imp = "psdm" if kind == "p" else "nsdm"
    horiz = y is not None
    a0, a1, c, end = (x0, x1, y, .2) if horiz else (y0, y1, x, .5)
    put = (lambda lay, p0, p1, q0, q1: box(lay, p0, q0, p1, q1)) if horiz else \
          (lambda lay, p0, p1, q0, q1: box(lay, q0, p0, q1, p1))      # along, across -> x, y
    for lay in ("tap", "li", "m1"):
        put(lay, a0, a1, c - .145, c + .145)
    put(imp, a0 - .125, a1 + .125, c - .27, c + .27)
    for i in range(int((a1 - a0 - 2 * end) / .5) + 1):
        ca = a0 + end + .085 + i * .5
        if ca + .085 > a1 - end:
            break
        for lay in ("licon", "mcon"):
            put(lay, ca - .085, ca + .085, c - .085, c + .085)


# ---- generate and read devices ---------------------------------------------------------------
groups = {"pair": (PAIR, 2), "latch": (LATCH, 2), "load": (LOAD, 2), "tailc": (TAILC, 1), "tail": (TAIL, 1),
          "latchc": (LATCHC, 2), "latcht": (LATCHT, 2), "invp": (INVP, 1), "invn": (INVN, 1), "swn": (SWN, 1),
          "swp": (SWP, 1), "off": (OFF, 1), "kickc": (KICKC, 1), "kickt": (KICKT, 1), "dload": (DLOAD, 1),
          "r1p": (R1P, 1), "r1n": (R1N, 1), "kpu": (KPU, 1), "r3p": (R3P, 1), "r3n": (R3N, 1),
          "dsc": (DSC, 1), "dsb": (DSB, 1), "drc": (DRC, 1), "drb": (DRB, 1), "dmp": (DMP, 1)}
specs, names = {}, {}
for k, (d, h) in groups.items():
    nm = dev_name(d, h)
    names[k] = nm[0]; specs[nm[0]] = nm
for k in ("pair", "latch", "load"):
    nm = dev_name(groups[k][0], 1, DUMMY_NF)
    names[k + "_dum"] = nm[0]; specs[nm[0]] = nm
make_devices(list(specs.values()))
D = {k: Dev(v) for k, v in names.items()}
tmp = db.Layout(); tmp.read(os.path.join(DEV, "mim.gds"))
MIMC = ly.create_cell("mim"); MIMC.copy_tree(tmp.top_cell()); MIMC.shapes(ly.layer(235, 4)).clear()
mb = tmp.top_cell().bbox(); MIMBB = [mb.left / 1e3, mb.bottom / 1e3, mb.right / 1e3, mb.top / 1e3]
tmp2 = db.Layout(); tmp2.read(os.path.join(DEV, "res.gds"))
RESC = ly.create_cell("res"); RESC.copy_tree(tmp2.top_cell()); RESC.shapes(ly.layer(235, 4)).clear()
rb = tmp2.top_cell().bbox(); RESBB = [rb.left / 1e3, rb.bottom / 1e3, rb.right / 1e3, rb.top / 1e3]
RESH = sorted([b.bbox() for b in db.Region(tmp2.top_cell().begin_shapes_rec(tmp2.layer(67, 20))).merged().each()],
              key=lambda b: b.left)                       # the two heads (li), left and right
top_r = db.Region(tmp.top_cell().begin_shapes_rec(tmp.layer(71, 20))).merged()
MIMTOP = max((p.bbox() for p in top_r.each()), key=lambda b: b.area())   # top-plate m4



# ---- rows of one stage: (device, gate, drain, source, shorted dummy); stage k+1 (k = 0, 1, 2) ---
def rows_of(k):
    i, o = (k + 2) % 3 + 1, k + 1          # stage 1 takes o3 and drives o1; stage 2 takes o1 ...
    ip, inn, op, on = "o%dp" % i, "o%dn" % i, "o%dp" % o, "o%dn" % o
    s1, s3 = k == 0, k == 2
    dm = lambda key, n: (D[key + "_dum"], n, n, n, 1)
    R = {"load": [dm("load", "vdd")] + [(D["load"], "vbp", n, "vdd", 0) for n in (op, on, on, op)] + [dm("load", "vdd")],
         "latch": [dm("latch", "vss")] + [(D["latch"], g, n, "cl", 0) for g, n in ((on, op), (op, on), (op, on), (on, op))]
         + [dm("latch", "vss")],
         "pair": [dm("pair", "vss")] + [(D["pair"], g, n, "cs", 0) for g, n in ((ip, op), (inn, on), (inn, on), (ip, op))]
         + [dm("pair", "vss")],
         "casc": [(D["latchc"], "gc", "cl", "ln", 0), (D["tailc"], "gc", "cs", "tn", 0), (D["latchc"], "gc", "cl", "ln", 0)],
         "tail": [(D["latcht"], "vbl", "ln", "vss", 0), (D["tail"], "vbn", "tn", "vss", 0), (D["latcht"], "vbl", "ln", "vss", 0)],
         "kick": [(D["kickc"], "vss", op, "vss", 0), (D["kickc"], "kg" if s1 else "vss", on, "k1" if s1 else "vss", 0)],
         "kickt": [(D["dload"], "vss" if s3 else op, "vss", "vss", int(s3)), (D["kickt"], "vbn", "k1", "vss", int(not s1)),
                   (D["dload"], "vss" if s3 else on, "vss", "vss", int(s3))]}
    return R, (ip, inn, op, on)


# control row, drawn by hand: XMsw_p turned by 90 degrees and XMie_p in an n-well island, then
# XMie_n, XMoff, XMsw_n; its size
SW = D["swp"]
SWL = (SW.bb[3] - SW.bb[1]) / 2           # half its length once turned
SWH = (SW.bb[2] - SW.bb[0]) / 2           # half its height once turned
CH = max(SWH, *[(D[k].bb[3] - D[k].bb[1]) / 2 for k in ("invp", "invn", "off", "swn")])
ctrl_w = 2 * SWL + 2.2 + (D["invp"].bb[2] - D["invp"].bb[0]) + 1.3 + sum(D[k].bb[2] - D[k].bb[0] + .5 for k in ("invn", "off", "swn"))

R0, _ = rows_of(0)
HW = max([row_halfwidth(v) for v in R0.values()] + [ctrl_w / 2 + .3, MIMBB[2] - MIMBB[0] + 1.5])   # m3 1.2 um from the MIM plates
HW = snap(HW)
XE = HW + .75                         # ring-node verticals (m3) at the column edges
XB = HW + .5                          # column-edge guard bars
PITCH = 2 * XE + 2.4
XL0, XR = -XE - 2.2, 2 * PITCH + XE + 3.0
CHW = 15.0                                 # the kick release block, left of stage 1
XL = XL0 - CHW
XN = 2 * PITCH + XE + 2.4             # vbn link between the bottom and top vbn tracks

# ---- vertical stack ----------------------------------------------------------------------------
order = ["ctrl", "tail", "casc", "pair", "latch", "res", "load", "kick", "kickt"]
ext = {"ctrl": (-CH - 1.75, CH + 1.75)}          # en and vdd tracks below; enb_l and vbnc above
ext["res"] = (RESBB[1] - .25, RESBB[3] + .25)
for nm in order[1:]:
    if nm == "res":
        continue
    ext[nm] = (min(d[0].lo for d in R0[nm]), max(d[0].hi for d in R0[nm]))
M = .5
ybar, yc = [(1.4, "p")], {}
y = 1.4
for nm in order:
    if nm == "load":                     # p-tap bar, then the n-well's n-tap bar
        y += .95; ybar.append((y, "n"))
    yc[nm] = y + M - ext[nm][0]
    y = yc[nm] + ext[nm][1] + M
    if nm == "load":
        ybar.append((y, "n")); y += .95
    ybar.append((y, "p"))
YTOP = y
nb = [b[0] for b in ybar if b[1] == "n"]
for i, (yb, kind) in enumerate(ybar):
    bar(kind, (XL if i == 0 else XL0) + .3, XR - .3, y=yb)
box("nwell", XL, nb[0] - .45, XR, nb[1] + .45)

# supply rails (m3): vss at the bottom (tied to the bottom p-tap bar), vdd at the top
box("m3", XL, -.2, XR, 1.0)
box("m3", XL, YTOP + .6, XR, YTOP + 1.8)
box("m4", XL, YTOP + .6, XR, YTOP + 1.8)
for x in [XL + .6 + i * 1.0 for i in range(int((XR - XL - 1.2) / 1.0) + 1)]:
    via3(x, YTOP + 1.2)
hw("m2", XL + .3, XR - .3, .6, .5)
for x in [XL + .8 + i * 1.0 for i in range(int((XR - XL - 1.6) / 1.0) + 1)]:
    vw("m1", x, .4, 1.4, .29); via1(x, .6); via2(x, .6)
gaps = [-PITCH, 0, PITCH, 2 * PITCH]
VDDX = [g + XE + .8 for g in gaps]
VSSX = [g + XE + 1.6 for g in gaps]
for x in VDDX:
    vw("m3", x, 1.4, YTOP + 1.8, .4)
for x in VSSX:
    vw("m3", x, -.2, YTOP + .3, .4)
YT = {}
yt = ybar[-1][0]                          # the p-taps above the n-well: tied to the vss verticals
hw("m2", XL0 + .3, XR - .3, yt, .32)
for x in VSSX:
    via2(x, yt)
for x in [XL0 + 1.0 + i * 2.0 for i in range(int((XR - XL0 - 2.0) / 2.0) + 1)]:
    via1(x, yt)


def full(net, y):
    """A track across the ring; supply tracks get vias to every gap vertical."""
    hw("m2", XL0 + .3, XR - .3, y, .32)
    for x in {"vdd": VDDX, "vss": VSSX, "vbn": [XN]}.get(net, []):
        via2(x, y)
    YT.setdefault(net, []).append(y)


def far(*xs, keep=.8):
    return all(abs(a - b) >= keep for i, a in enumerate(xs) for b in xs[i + 1:])


MIMX = MIMTOP.left / 1e3, MIMTOP.right / 1e3
MW = MIMBB[2] - MIMBB[0]
yk = (yc["kick"] + yc["kickt"]) / 2          # MIM band centre, over the kick rows
D_TR = [0.45, 1.2, 1.95]                     # trunk offsets from the pair row centre (p up, n down)


def ytr(n):
    d = D_TR[int(n[1]) - 1]
    return yc["pair"] + (d if n.endswith("p") else -d)


C = 3.0                                      # input taps at +-C from a column's centre


def need(n):                                 # x from the driving stage's edge to the next one's tap
    k, sg = int(n[1]), (-1 if n[2] == "p" else 1)
    return sorted(((k - 1) * PITCH + sg * XE, (k % 3) * PITCH + sg * C))


LT = max(b - a for a, b in map(need, NODES)) + .4      # every trunk as long as the closing one (o3)
for n in NODES:
    a = min(need(n)[0] - .2, XR - .3 - LT)
    hw("m4", a, a + LT, ytr(n), .4)
    label("m4", n, a + .3, ytr(n))

for k in range(3):
    X = k * PITCH
    R, (ip, inn, op, on) = rows_of(k)
    pl = {nm: row(R[nm], X, yc[nm]) for nm in order[1:] if nm != "res"}
    for j in range(len(ybar) - 1):              # column-edge guard bars
        if ybar[j][1] == ybar[j + 1][1]:
            for x in (X - XB, X + XB):
                bar(ybar[j][1], 0, 0, x=x, y0=ybar[j][0] - .145, y1=ybar[j + 1][0] + .145)
    x0, x1 = X - XE - .2, X + XE + .2
    for nm in ("load", "latch", "pair"):             # row-end dummies: plate up to the bar above
        yab = [b[0] for b in ybar if b[0] > yc[nm]][0]
        for p in pl[nm]:
            if p.dummy:
                vw("m1", p.gx, p.tstrap[2], yab, .29)

    def span(nm):
        return min(p.dev.dy[1] - p.dev.dy[0] for p in pl[nm]) - .5

    # loads: outp / vdd / outn tracks, gates vbp (across the ring); n-tap bars to vdd
    tl = sd_tracks(pl["load"], [op, "vdd", on], x0, x1, yc["load"], span("load"))
    full("vdd", tl["vdd"])
    for x in (X - XB, X + XB):
        via1(x, tl["vdd"])
    full("vbp", gate_track(pl["load"], "vbp", "top", x0, x1))
    # latch: outp / cl / outn; gates XM5 (outn) on top, XM6 (outp) below
    ta = sd_tracks(pl["latch"], [op, "cl", on], x0, x1, yc["latch"], span("latch"))
    g5 = gate_track(pl["latch"], on, "top", x0, x1)
    g6 = gate_track(pl["latch"], op, "bot", x0, x1)
    # pair: outp / cs / outn; gates XM1 (inp) on top, XM2 (inn) below
    tp = sd_tracks(pl["pair"], [op, "cs", on], x0, x1, yc["pair"], span("pair"))
    gi = gate_track(pl["pair"], ip, "top", x0, x1)
    gn = gate_track(pl["pair"], inn, "bot", x0, x1)
    # cascodes: cs / cl / ln / tn; gates gc below
    tc = sd_tracks(pl["casc"], ["cs", "cl", "ln", "tn"], x0, x1, yc["casc"], span("casc"))
    ggc = gate_track(pl["casc"], "gc", "bot", x0, x1)
    # tails: tn / ln / vss; gates vbl on top, vbn below (both across the ring)
    tt = sd_tracks(pl["tail"], ["tn", "ln", "vss"], x0, x1, yc["tail"], span("tail"))
    full("vss", tt["vss"])
    for x in (X - XB, X + XB):
        via1(x, tt["vss"])
    full("vbl", gate_track(pl["tail"], "vbl", "top", x0, x1))
    full("vbn", gate_track(pl["tail"], "vbn", "bot", x0, x1))
    # internal verticals (m3): cs and tn on the centre line, cl and ln at +-a (over the XMlc halves)
    a = pl["casc"][2].x + (pl["casc"][2].dev.bb[0] + pl["casc"][2].dev.bb[2]) / 2 - X
    assert far(0, a, C, XE) and a < XE - .8
    for yy0, yy1, xs in ((tc["cs"], tp["cs"], [X]), (tt["tn"], tc["tn"], [X]),
                         (tc["cl"], ta["cl"], [X - a, X + a]), (tt["ln"], tc["ln"], [X - a, X + a])):
        for xx in xs:
            vw("m3", xx, yy0 - .2, yy1 + .2, .4); via2(xx, yy0); via2(xx, yy1)

    # load resistors: heads up; outer head to the node vertical, inner head to the n-tap bar (vdd)
    ynb = [b[0] for b in ybar if b[1] == "n"][0]
    for sg, xe in ((-1, X - XE), (1, X + XE)):
        xm = X + sg * (.5 + (RESBB[2] - RESBB[0]) / 2)       # rpm 1.0 um apart (rule 0.84)
        TOP.insert(db.CellInstArray(RESC.cell_index(), db.Trans(db.Trans.M0 if sg < 0 else db.Trans.R180, um(snap(xm)), um(snap(yc["res"])))))
        for h in RESH:
            hx = snap(xm + (h.left + h.right) / 2e3 * (1 if sg < 0 else -1))
            hy0, hy1 = yc["res"] - h.top / 1e3, yc["res"] - h.bottom / 1e3
            box("m1", hx - .6, hy0 + .1, hx + .6, hy1 - .1)
            for cx in (hx - .36, hx, hx + .36):
                for j in range(int((hy1 - hy0 - .4) / .36) + 1):
                    cy = hy0 + .3 + j * .36
                    if cy + .085 <= hy1 - .2:
                        box("mcon", cx - .085, cy - .085, cx + .085, cy + .085)
            yh = snap((hy0 + hy1) / 2)
            via1(hx, yh)
            if (hx - xm) * sg > 0:                            # outer head: the ring node
                hw("m2", min(hx, xe), max(hx, xe), yh, .32); via2(xe, yh); ygd_res = yh
            else:                                             # inner head: vdd
                vw("m2", hx, yh, ynb, .32); via1(hx, ynb)
    # kick row: S track (upper) and D track (lower) of XMk_p and XMk_n
    mp, mn = pl["kick"]
    hk = (mp.dev.dy[1] - mp.dev.dy[0]) / 2
    yS, yD = yc["kick"] + hk - .35, yc["kick"] - hk + .35
    for p in (mp, mn):
        p.sd_vias(p.s, yS); p.sd_vias(p.d, yD)
    hw("m2", X - XE - .2, mp.sd[-1][0] + .16, yD, .32)          # o_p: XMk drain to the node vertical
    hw("m2", mn.sd[0][0] - .16, X + XE + .2, yD, .32)           # o_n
    hw("m2", X - XB, mp.sd[-1][0] + .16, yS, .32); via1(X - XB, yS)   # vss
    if k == 0:
        hw("m2", mn.sd[0][0] - .16, mn.sd[-1][0] + .16, yS, .32)   # k1
    else:
        hw("m2", mn.sd[0][0] - .16, X + XB, yS, .32); via1(X + XB, yS)
    ybk = [b[0] for b in ybar if b[0] > yc["kick"]][0]          # bar above the kick row
    for p in (mp, mn):
        if p.g == "vss":
            vw("m1", p.gx, p.tstrap[2], ybk, .29)
    if k == 0:
        full("kg", mn.gate_via("bot"))
    # kick tail row: XMd_p | XMk1 | XMd_n. XMk1: S (vss) upper, D (k1) lower, gate vbn on top
    dk, kt, dn = pl["kickt"]
    hk = (kt.dev.dy[1] - kt.dev.dy[0]) / 2
    ytS, ytD = yc["kickt"] + hk - .35, yc["kickt"] - hk + .35
    if k == 0:
        kt.sd_vias("vss", ytS); kt.sd_vias("k1", ytD)
        hw("m2", X - XB, kt.sd[-1][0] + .16, ytS, .32); via1(X - XB, ytS)
        hw("m2", kt.sd[0][0] - .16, kt.sd[-1][0] + .16, ytD, .32)
        xk = mn.sd[1][0] + .24                                   # between two stripes of XMk1c, over XMk1
        vw("m2", xk, yS - .16, ytD + .16, .32)
        full("vbn", kt.gate_via("top"))
    else:
        vw("m1", kt.gx, kt.tstrap[2], ybar[-1][0], .29)
    ygd = []
    for p, xe, xb in ((dk, X - XE, X - XB), (dn, X + XE, X + XB)):
        for v, _ in p.sd:                                        # XMd drain and source: vss
            via1(v, yc["kickt"])
        hw("m2", min(xb, p.sd[0][0] - .16), max(xb, p.sd[-1][0] + .16), yc["kickt"], .32); via1(xb, yc["kickt"])
        if p.g != "vss":                                         # gate to the node vertical
            yg = p.gate_via("top"); ygd.append(yg)
            hw("m2", min(xe, p.gx), max(xe, p.gx), yg, .32); via2(xe, yg)
        else:
            vw("m1", p.gx, p.tstrap[2], ybar[-1][0], .29)
    # MIMs: the p one left of the centre line, the n one mirrored; top plate m4 out to the node
    for s, xe in ((-1, X - XE), (1, X + XE)):
        xm = X + s * (.3 + MW / 2)
        ox = -(MIMBB[0] + MIMBB[2]) / 2
        TOP.insert(db.CellInstArray(MIMC.cell_index(),
                   db.Trans(db.Trans.M90 if s > 0 else db.Trans.R0, um(xm - s * ox), um(yk))))
        bs = [b for b in top_r.each() if b.bbox() != MIMTOP][0].bbox()     # bottom-plate m4 strip
        bx = (xm + ox + (bs.left + bs.right) / 2e3) if s < 0 else (xm - ox - (bs.left + bs.right) / 2e3)
        box("m4", bx - (bs.right - bs.left) / 2e3, yk + bs.bottom / 1e3, bx + (bs.right - bs.left) / 2e3, YTOP + 1.0)
        px = xm + (ox + MIMX[0] if s < 0 else -(ox + MIMX[0]))  # the plate's outer edge
        hw("m4", min(px - s * .4, xe), max(px - s * .4, xe), yk, 1.0)
        via3(xe, yk)
    # ring-node verticals at the column edges, and the input taps
    for n, xe, ys in ((op, X - XE, [tp[op], g6, ta[op], tl[op], yD, ygd_res]), (on, X + XE, [tp[on], g5, ta[on], tl[on], yD, ygd_res])):
        vw("m3", xe, min(ys + [ytr(n)]) - .2, max(ys + ygd + [yk]) + .5, .4)
        for yy in ys:
            via2(xe, yy)
        via3(xe, ytr(n))
    for n, xs, yg in ((ip, X - C, gi), (inn, X + C, gn)):
        vw("m3", xs, min(yg, ytr(n)) - .2, max(yg, ytr(n)) + .2, .4)
        via2(xs, yg); via3(xs, ytr(n))

    # ---- control row --------------------------------------------------------------------------
    y0 = yc["ctrl"]
    yen, yvd = y0 - CH - .55, y0 - CH - 1.15           # en, vdd tracks (across the ring)
    yeb, yvb = y0 + CH + .55, y0 + CH + 1.15           # enb_l (local), vbnc (across)
    full("en", yen); full("vdd", yvd); full("vbnc", yvb)
    xsw = X - HW + .7 + SWL
    place(SW, xsw, y0, rot=True)                       # turned: (x, y) -> (-y, x)
    sy = [y0 + v for v in SW.stripes]                  # stripes now horizontal: gc, vbnc, gc
    for pads in (SW.top, SW.bot):                      # join each end's gate pads
        xs = [xsw - p[3] for p in pads] + [xsw - p[2] for p in pads]
        box("m1", min(xs), y0 + min(p[0] for p in pads), max(xs), y0 + max(p[1] for p in pads))
    xpr = xsw - (min(p[2] for p in SW.bot) + max(p[3] for p in SW.bot)) / 2   # right-end pads' centre
    xv, xa = xsw - SWL + 1.0, xsw + SWL - 1.3
    via1(xv, sy[1]); vw("m2", xv, sy[1], yvb, .32)     # vbnc: middle stripe up to its track
    via1(xa, sy[0]); via1(xa, sy[2]); vw("m2", xa, sy[0], sy[2], .32); via2(xa, y0)   # gc
    via1(xpr, y0); vw("m2", xpr, y0, yeb, .32)        # gate (enb_l)
    ip_ = D["invp"]
    xi = xsw + SWL + .5 - ip_.bb[0]
    place(ip_, xi, y0, pads=True)
    xt = xi + ip_.bb[2] + .45                           # n-tap bar in the island
    bar("n", 0, 0, x=xt, y0=y0 - CH + .1, y1=y0 + CH - .1)
    box("nwell", xsw - SWL - .3, y0 - SWH - .2, xt + .5, y0 + SWH + .2)
    hw("m1", xi + ip_.stripes[-1], xt, y0, .23)        # XMie_p source to the tap
    vw("m1", xt, yvd, y0, .29); via1(xt, yvd)          # tap to the vdd track
    xn = xt + .5 + .4 - D["invn"].bb[0]
    xo = xn + D["invn"].bb[2] + .5 - D["off"].bb[0]
    xs_ = xo + D["off"].bb[2] + .5 - D["swn"].bb[0]
    for key, xx in (("invn", xn), ("off", xo), ("swn", xs_)):
        place(D[key], xx, y0, pads=True)
    iPl = xi + ip_.stripes[0]
    iNl, iNr = xn + D["invn"].stripes[0], xn + D["invn"].stripes[-1]
    oL, oR = xo + D["off"].stripes[0], xo + D["off"].stripes[-1]
    wL, wR = xs_ + D["swn"].stripes[0], xs_ + D["swn"].stripes[-1]
    hw("m1", iNr, oL, y0, .23); vw("m1", (iNr + oL) / 2, ybar[0][0], y0, .29)     # vss
    hw("m1", oR, wL, y0, .23)                                                     # gc joint
    xg = (oR + wL) / 2
    via1(xg, y0); via2(xg, y0)
    hw("m3", xa, xg, y0, .4)                                                       # gc (m3)
    if k == 0:
        GC1 = (xa, y0)
    cands = [xa + i * .1 for i in range(int((xg - xa) / .1) + 1)]
    xgv = min((c for c in cands if far(c, X, X - a, X + a, keep=.9)), key=lambda c: abs(c - (X - a / 2)))
    vw("m3", xgv, y0 - .2, ggc + .2, .4); via2(xgv, ggc)                          # up to the cascode gates
    for xx in (iPl, iNl):                                                          # enb_l
        via1(xx, y0); vw("m2", xx, y0, yeb, .32)
    og = xo + (D["off"].top[0][0] + D["off"].top[0][1]) / 2
    yo = y0 + D["off"].top[0][2] + .175
    via1(og, yo); vw("m2", og, yo, yeb, .32)
    hw("m2", xpr, og, yeb, .32)
    for key, xx in (("invp", xi), ("invn", xn), ("swn", xs_)):                    # en
        dv = D[key]
        gx, yb_ = xx + (dv.bot[0][0] + dv.bot[0][1]) / 2, y0 + dv.bot[0][3] - .175
        via1(gx, yb_); vw("m2", gx, yen, yb_, .32)
    via1(wR, y0); vw("m2", wR, y0, yvb, .32)                                        # vbnc

# ---- kick release block (ring.spice XMds..XMr3n, stage 1), left of stage 1: the release detector
# and its two inverters, stacked upward from y = 10.5; n rows over a p-tap bar, p rows over an n-tap
# bar in one n-well, both bars at the block's left edge. Sense copies left, reference copies right,
# side by side in one row each (cascodes, then bottoms), same orientation and finger width, so the
# pair matches as its sigma assumes; the mirror's two devices side by side likewise. Nets run in m3
# lanes (m2 tracks over each row, via2 where a lane meets its own net); vbn, vbnc and kg come in as
# m2 stubs from the ends of their tracks across the ring, gc1 by m4 from stage 1's control row.
xbar = XL + .5                                # p-tap bar (n rows) and n-tap bar (p rows)
x_dev = XL + 1.3                              # left edge of every row
LANE = {"gc1": XL + .9, "dsb": XL + 2.1, "en": XL + 7.3, "vbn": XL + 9.4, "vbnc": XL + 10.2, "kc": XL + 11.0,
        "dr": XL + 11.8, "kr1": XL + 12.6, "vdd": XL + 13.4, "kg": XL + 14.2}
yl = {}                                       # each lane's y span: (low, high)


def lane(net, y):
    lo, hi = yl.get(net, (y, y))
    yl[net] = (min(lo, y), max(hi, y))
    via2(LANE[net], y)


def bx(p):                                    # x of a device's bottom gate via
    return (p.bstrap[0] + p.bstrap[1]) / 2


def put_row(keys, nets, y0, gap=.4):
    """Devices left to right from x_dev with their bottom edge at y0; returns (placed, centre y, top)."""
    hgt = max(D[k[0]].hi - D[k[0]].lo for k in keys)
    yc_ = y0 + hgt / 2
    x, out = x_dev, []
    for (k, g, d, s_) in keys:
        out.append(Placed(D[k], x - D[k].xl, yc_, g, d, s_))
        x += D[k].width + gap
    return out, yc_, y0 + hgt


def tracks(pl, nets, x0, x1):
    yc_ = pl[0].y
    span = min(p.dev.dy[1] - p.dev.dy[0] for p in pl) - .5
    return sd_tracks(pl, nets, x0, x1, yc_, span)


X1 = XL0 - .3                                 # right end of the rows' m2 tracks
y = 10.5
# cascodes: sense (gate gc1, bottom strap) | reference (gate vbnc, top strap)
pc, _, top = put_row([("dsc", "gc1", "kc", "dsb"), ("drc", "vbnc", "dr", "drb")], None, y)
t = tracks(pc, ["kc", "dsb", "drb", "dr"], x_dev - .2, X1 - 1.2)
for n in ("kc", "dsb", "dr"):
    lane(n, t[n])
yd_rb = t["drb"]
yg = pc[0].gate_via("bot"); hw("m2", LANE["gc1"], bx(pc[0]), yg, .32); lane("gc1", yg)
yg = pc[1].gate_via("top"); hw("m2", pc[1].gx, LANE["vbnc"], yg, .32); lane("vbnc", yg)
y = top + 1.0
# bottoms: sense | reference, gates vbn (one top track), sources vss to the p-tap bar
pb, _, top = put_row([("dsb", "vbn", "dsb", "vss"), ("drb", "vbn", "drb", "vss")], None, y)
t = tracks(pb, ["dsb", "drb", "vss"], xbar - .2, X1 - 1.2)
lane("dsb", t["dsb"]); via1(xbar, t["vss"])
xdrb = pb[1].sd[1][0] + .24                  # the reference's drb lane, over its own fingers
vw("m3", xdrb, yd_rb - .2, t["drb"] + .2, .4); via2(xdrb, yd_rb); via2(xdrb, t["drb"])
lane("vbn", gate_track(pb, "vbn", "top", x_dev, LANE["vbn"] + .2))
y_nmos_top = top
# inverters' n devices, one row each: source (left stripe) to the p-tap bar in m1
yrow = {}
for k, g, d in (("r1n", "kc", "kr1"), ("r3n", "kr1", "kg")):
    y = y_nmos_top + 1.0
    (pn,), yy, top = put_row([(k, g, d, "vss")], None, y)
    hw("m1", xbar, pn.sd[0][0], yy, .23)
    via1(pn.sd[1][0], yy); hw("m2", pn.sd[1][0], LANE[d], yy, .32); lane(d, yy)
    yg = pn.gate_via("bot"); hw("m2", bx(pn), LANE[g], yg, .32); lane(g, yg)
    y_nmos_top = top
ynw0 = y_nmos_top + .8                          # n-well from here up
# inverters' p devices
y = ynw0 + .6
(pp,), yy, top = put_row([("r1p", "kc", "kr1", "vdd")], None, y)
hw("m1", xbar, pp.sd[0][0], yy, .23)
via1(pp.sd[1][0], yy); hw("m2", pp.sd[1][0], LANE["kr1"], yy, .32); lane("kr1", yy)
yg = pp.gate_via("bot"); hw("m2", bx(pp), LANE["kc"], yg, .32); lane("kc", yg)
y = top + 1.0
# kc's re-arm pull-up (XMka, gate en): source to the n-tap bar, drain to kc's lane
(pk,), yy, top = put_row([("kpu", "en", "kc", "vdd")], None, y)
hw("m1", xbar, pk.sd[0][0], yy, .23)
via1(pk.sd[1][0], yy); hw("m2", pk.sd[1][0], LANE["kc"], yy, .32); lane("kc", yy)
yg = pk.gate_via("bot"); hw("m2", bx(pk), LANE["en"], yg, .32); lane("en", yg)
y = top + 1.0
(pp,), yy, top = put_row([("r3p", "kr1", "kg", "vdd")], None, y)       # two fingers: S D S
for v in (pp.sd[0][0], pp.sd[2][0]):
    via1(v, yy + .6)
hw("m2", xbar, pp.sd[2][0] + .16, yy + .6, .32); via1(xbar, yy + .6); lane_vdd_y = [yy + .6]
hw("m2", pp.sd[2][0] + .16, LANE["vdd"], yy + .6, .32); lane("vdd", yy + .6)
via1(pp.sd[1][0], yy - .6); hw("m2", pp.sd[1][0], LANE["kg"], yy - .6, .32); lane("kg", yy - .6)
yg = pp.gate_via("bot"); hw("m2", bx(pp), LANE["kr1"], yg, .32); lane("kr1", yg)
y = top + 1.0
# reference mirror: diode (dr) | copy into kc, gates dr (one bottom track)
pm, _, top = put_row([("dmp", "dr", "dr", "vdd"), ("dmp", "dr", "kc", "vdd")], None, y)
t = tracks(pm, ["vdd", "dr", "kc"], xbar - .2, LANE["vdd"] + .3)
via1(xbar, t["vdd"])
for n in ("vdd", "dr", "kc"):
    lane(n, t[n])
lane("dr", gate_track(pm, "dr", "bot", x_dev, LANE["dr"] + .2))
ynw1 = top + .5
if ynw1 > nb[0] - 2.0:                          # closer than the well spacing to the loads' n-well: join it
    ynw1 = nb[0] - .4
box("nwell", XL + .05, ynw0, XL0 - .1, ynw1)
bar("p", 0, 0, x=xbar, y0=1.4, y1=ynw0 - .5)
bar("n", 0, 0, x=xbar, y0=ynw0 + .45, y1=ynw1 - .45)
# outside nets: vbn and vbnc from their tracks' left ends, gc1 by m4, kg out to its track, vdd to the rail
for n in ("vbn", "vbnc", "en"):
    ys_ = min(YT[n])
    hw("m2", LANE[n], XL0 + .5, ys_, .32); lane(n, ys_)
ykg = YT["kg"][0]
hw("m2", LANE["kg"], XL0 + .5, ykg, .32); lane("kg", ykg)
yh = GC1[1] - 1.2                                                       # gc1: m3 -> m4 -> m3
via3(GC1[0], GC1[1]); hw("m4", LANE["gc1"], GC1[0], yh, .4)
vw("m4", GC1[0], yh - .2, GC1[1], .4); via3(LANE["gc1"], yh); yl["gc1"] = (yh, yl["gc1"][1])
yl["vdd"] = (yl["vdd"][0], YTOP + 1.2)
for n, (lo, hi) in yl.items():
    vw("m3", LANE[n], lo - .2, hi + .2, .4)

vw("m3", XN, min(YT["vbn"]) - .2, max(YT["vbn"]) + .2, .4)
for net in ("vbn", "vbnc", "vbl", "vbp", "en"):
    label("m2", net, XL0 + .6, min(YT[net]))
label("m3", "vdd", XL + .6, YTOP + 1.2)
label("m3", "vss", XL + .6, .4)
# Close notches narrower than the metal spacing rule in the hand-drawn routing (a via landing
# pad beside a same-net wire leaves one when the MIM size moves the rows): only gaps that
# would break the rule are filled.
for name in ("m1", "m2", "m3", "m4"):
    li = ly.layer(*L[name])
    own = db.Region(TOP.shapes(li)).merged()
    TOP.shapes(li).clear()
    TOP.shapes(li).insert(own.sized(70).sized(-70))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("ring.gds: %.1f x %.1f um (core %.0f um2)" % (XR - XL, YTOP + 2.0, (XR - XL) * (YTOP + 2.0)))
