#!/usr/bin/env python3
"""wisp_crgroup layout generator: the drawn core of wisp.

Reads the subcircuit wisp_crgroup from cells/wisp_crgroup.spice (devices, sizes, nets, port
order), draws every MOS and the MIM capacitor itself with klayout.db, places them from the
placement spec below, wires every net on a grid by paths it computes, and writes
build/gds/wisp_crgroup.gds.

Style (standard-cell-like, placed by connectivity):
  - strips: a row of NMOS and a row of PMOS facing each other across one gap, where their
    gate contacts sit; a column whose NMOS and PMOS share a gate net has one poly line across
    both; neighbours share diffusion wherever their facing source/drain is one net (a series
    stack's inner node takes no contact at all); supply rails (li1 and metal 1, with their
    substrate or n-well taps under them) on the outer sides, shared by facing strips;
  - an output whose NMOS and PMOS contacts fall in one column is joined across the gap on
    li1 (a "through" column; the gates beside it keep 0.5 um from it);
  - a row may be cut into n-well segments of different nets (WELL:NET), 1.27 um apart;
  - sources and drains are strapped on li1; a supply terminal's strap runs to its rail;
  - every other connection is a path on a 0.25 um grid over the strips: metal 1 (mostly
    horizontal), metal 2 (mostly vertical), metal 3 (rarely), computed here by a maze search
    with negotiated congestion (no router tool); the nets that move in a write are routed
    first, with a higher weight on their length, and every net pays for running beside them;
  - the data lines DU/DUB and DL/DLB are routed as mirror images of each other about the
    chain's axis; DL and DLB, which must cross it, meet at a fixed staircase crossing (DL on
    metal 1, DLB on metal 2); no other net enters their zone (DATA_ZONE);
  - the MIM sits in metal 3/4 over the kick, no other net's metal 3 within 1.2 um of its
    bottom plate; the schematic's first MIM node goes on the top plate (capm, via3, metal 4),
    the second on the bottom plate (metal 3), as in the kit's order.
Every port is labelled on metal in the top cell, at the block's edge (supplies on their
rails). The script fails (exit 1) on a device of the schematic that it does not place, on a
device it places twice, on a net it cannot wire, and on a short; after drawing, it extracts
the connectivity of the drawn li1 and metal and checks it against the schematic.

Run: $PYTHON_EXE layout/wisp_crgroup.py [--spice FILE] [--out FILE]  (make layout)
"""
import argparse
import collections
import heapq
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "wisp_crgroup"


class LayoutError(Exception):
    pass


def fail(msg):
    raise LayoutError(msg)


def nm(x):
    return int(round(float(x) * 1000))


# ---------------------------------------------------------------------------------------
# Placement spec.
#
# STRIPS, top to bottom. A strip is one row of NMOS ("n") and/or one of PMOS ("p"); `top`
# names the row above the gap. Each row's items, left to right:
#   XNAME        a device of the schematic; it shares diffusion with its left neighbour when
#                one of its source/drain is the neighbour's right one (else a break is made)
#   XNAME/s      the same, source on the left (XNAME/d: drain on the left)
#   XNAME*K      drawn as K parallel fingers (W/K each)
#   XNAME~       its gate 0.5 um from its source and drain columns (room for a via beside
#                each of them), in place of 0.25; XNAME~N: N x 0.25 um
#   |            a forced diffusion break
#   FT           (joint columns) a break with an empty column, where wires cross the gap
#   @X           the next device's first gate at X um from the block's left edge
#   @=XREF+D     the next device's first gate D um right of XREF's first gate (any row)
#   WELL:NET     (PMOS rows) a new n-well segment on NET, with its own rail and taps
# Rows of one strip whose gates share a column (same x, same gate net) get one poly line
# across both; gates of the two rows that would collide take two contact lines.
# PORT_SIDE: the block edge each port leaves at (N E S W); supplies are labelled on a rail.
# ---------------------------------------------------------------------------------------
def tower(k):
    # one column's link, its held-off twin and the lower equaliser, mirror-symmetric about
    # the equaliser's gate: BU |VSS| BBL |rg| BL |PL| BBU (the mirror swaps BUk with BBUk
    # and BLk with BBLk); the dumps sit above it, the upper equaliser above them
    return [f"XPM{k}/d", f"XQL{k}", f"XPL{k}"]


def inv(n, p, out_left=True):
    # an inverter, its output column joined across the gap (left or right of its gate)
    o = "d" if out_left else "s"
    return [f"{n}/{o}:{p}/{o}"]


def colpow(k):
    # NAND(colf, CSk), then its inverter: vg |colf| v |CSk| VSS |vg| vp over
    # vg |colf| VDDAK |CSk| vg  VDDAK |vg| vp (vg joined on the left, vp on the right)
    return [f"XV{k}A/d:XV{k}C/d", f"XV{k}B:XV{k}D", f"XV{k}E/s:XV{k}F/s"]


def tgpair(*cols):
    # two steered gates from one input: in |a| outA |b| VSS |a| outB |b| in over
    # outA |b| in |a| outB (the holders pull the unchosen output to its off level); the
    # outputs cross the gap on li1; the input's end columns keep 0.5 um to their gates, so
    # that it crosses the gap beside them
    out = list(cols)
    for i in (0, -1):
        out[i] = ":".join(t if t == "-" else t + "~" for t in out[i].split(":"))
    return out


def starved(p, nn=3, np_=3, out_left=True):
    # a starved inverter: the input's column shared, its output joined across the gap
    # beside it; on the other side the held-on NMOS (gates at VDDK), then the held-on PMOS
    # (gates at VSS): each group's gates join on the contact line, and reach their supply
    # across the other row where it has no contact
    c = ([f"{p}N1/d:{p}P1/d"] + [f"{p}N{i}:-" for i in range(2, nn + 1)]
         + [f"-:{p}P{i}" for i in range(2, np_ + 1)])
    if out_left:
        return c
    c = c[::-1]
    c[-1] = f"{p}N1:{p}P1"
    c[0] = c[0] + "/s" if c[0].startswith("-") else c[0].replace(":-", "/s:-")
    return c


def nor2(a, b, c, d, out_left=True):
    # a NOR of two: N a (on the left) and b parallel, P c (series, at the output) and d.
    # out |A| VSS |B| out over out |A| x |B| VDD (out joined on the left), or mirrored
    if out_left:
        return [f"{a}/d:{c}/d", f"{b}:{d}"]
    return [f"{a}/d:{c}/s", f"{b}:{d}"]


TOWER_PITCH = 1.75      # one column's last gate to the next column's first (um)

STRIPS = [
    # the columns' dumps and upper equalisers above their links and lower equalisers (the
    # bit lines meet them on their sources and drains, crossing no gate contacts; the
    # upper equaliser's source and drain 0.75 um from its gate, over the link's); the kick
    # beside them: GK's restore and sensing on VDDAK, its pre-discharge stack; the MIM over
    # the kick. Nothing above the chain: the data lines leave there
    dict(name="eq", top="p", pnet="VDDA",
         p=sum([[f"@=XQL{k}", f"XQU{k}~3"] for k in range(4)], [])
         + ["WELL:VDDAK", "@=XKSN", "XKSP", "XKXD", "XKXC", "XGKR"],
         n=sum([[f"@=XQL{k}-0.25", f"XPDB{k}/d", f"XPD{k}"] for k in range(4)], [])
         + ["@=XQL3+3.0", "XKSN", "XKXB", "XKXA", "|", "XGKC", "XGKB", "XGKA"]),
    # the chain on the data lines over the steering's middle (mirror-symmetric about its
    # middle VSS: DU <-> DUB, DL <-> DLB; the lines leave at the top edge), the columns'
    # preset devices (their bit lines leave upwards), the columns' VSSM switches over their
    # column power; under them on VDDA the chain's top switches at its two ends (so that DU
    # and DUB cross the gate contacts outside the chain) and the VDDM switches
    dict(name="lines", top="n", pnet="VDDA",
         n=["@=XB1L-1.25", "XFDU/d", "XFDL", "XS01", "XS00", "XSB1", "XSB0", "XS11", "XS10",
            "XFDLB", "XFDUB", "@=XFDUB+3.0"]
         + tower(0) + sum([["|"] + tower(k) for k in range(1, 4)], [])
         + sum([["|", f"@=XV{k}A", f"XV{k}S*2/s"] for k in range(4)], []),
         p=["@=XFDU-1.0", "XSTU*2/s", "|", "@=XFDUB+0.5", "XSTB*2/s"]
         + sum([["|", f"@=XV{k}E", f"XV{k}P~"] for k in range(4)], [])),
    # the steering under the chain (VDDK), the chain's gates from its middle outwards;
    # EQ's gates under the columns, near the kick (VDDK; rg's inverter on VDDAK)
    dict(name="logic", top="n", pnet="VDDK", cols=(
        ["@0.5"]
        + tgpair("XG01N:-", "XG01L:XG01P", "XG00L:XG00P", "XG00N:-") + ["FT"]
        + tgpair("XU0N:-", "XU0L:XU0P", "XU1L:XU1P", "XU1N:-")
        + tgpair("XB1N:-", "XB1L:XB1P", "XB0L:XB0P", "XB0N:-") + ["FT"]
        + tgpair("XTUN/s:XTUH/s", "-:XTUP", "-:XTBP", "XTBN/d:XTBH/d") + ["FT"]
        + tgpair("XG11N:-", "XG11L:XG11P", "XG10L:XG10P", "XG10N:-") + ["FT"]
        # e1 = NOR(ev, PS) (e1 on the right), eqb = NAND3(e1, CRW, CLK) (eqb on the
        # right), eq from eqb (VDDK); rg from eqb (VDDAK)
        + ["XE1N0/d:XE1P0/s", "XE1N1:XE1P1", "XEQN2/s:XEQP2/s", "XEQN1:XEQP1", "XEQN0:XEQP0"]
        + inv("XEQIN", "XEQIP") + ["WELL:VDDAK"] + inv("XRGN", "XRGP", False))),
    # the static complements; the CR window flowing to the left (its NOR under EQ's NAND,
    # EV under the steering), COLF beside the NOR, the column power under the VSSM switches
    dict(name="power", top="n", pnet="VDDK", cols=(
        inv("XIXUN", "XIXUP") + inv("XIXLN", "XIXLP", False)
        + ["@=XB1L-1.0"] + inv("XEVBN", "XEVBP") + inv("XEVN", "XEVP", False)
        + starved("XDB", 6, 2) + starved("XDA", 2, 6)
        + ["XWN2/d:XWP2/d", "XWN1:XWP1", "XWN0:XWP0"]
        + ["WELL:VDDAK", "XCFN0/d:XCFP0/s", "XCFN1:XCFP1"] + inv("XCFIN", "XCFIP", False)
        + colpow(0) + colpow(1) + colpow(2) + colpow(3))),
    # the full-swing write: its drivers' gates under the chain, the delays, its window
    # under the CR window (CLK), the mode complements
    dict(name="fs", top="n", pnet="VDDK", cols=(
        ["@3.0"]
        + nor2("XFU0A", "XFU0B", "XFU0C", "XFU0D", False) + nor2("XFU1B", "XFU1A", "XFU1D", "XFU1C")
        + nor2("XFL0A", "XFL0B", "XFL0C", "XFL0D", False) + nor2("XFL1B", "XFL1A", "XFL1D", "XFL1C")
        + inv("XF3AN", "XF3AP") + starved("XFB") + starved("XFA", out_left=False)
        + ["XFWN2/d:XFWP2/d", "XFWN1:XFWP1", "XFWN0:XFWP0"]
        + inv("XICRN", "XICRP") + inv("XIFSN", "XIFSP"))),
]
PLACE_ORDER = ["logic", "power", "lines", "eq", "fs"]

# the MIM: the centre of its capm, (DX, DY) um from the gate contact of a device's first finger
MIM_PLACE = {"XCB": ("XKXA", 0.0, 0.5)}

PORT_SIDE = {}
for _n in ["DU", "DUB", "DL", "DLB"] + [f"{a}{k}" for k in range(4) for a in ("BU", "BBU", "BL", "BBL")]:
    PORT_SIDE[_n] = "N"
for _n in [f"{a}{k}" for k in range(4) for a in ("VSSM", "VDDM", "CS")] + ["VSL", "PD", "PL"]:
    PORT_SIDE[_n] = "E"
for _n in ["VDDAL"]:
    PORT_SIDE[_n] = "W"
SUPPLIES = ["VSS", "VDDK", "VDDAK", "VDDA"]   # labelled on their rails
# line pairs routed as mirror images of each other about the chain's axis (midway between
# the gates of the two devices named), so that both lines carry the same wire
MIRROR_PAIRS = [("DU", "DUB"), ("DL", "DLB")]
# a pair whose lines must cross the axis (each link joins an upper and a lower line): see
# Router.crossing
CROSSING_PAIRS = {"DL": "DLB"}
MIRROR_RUNTIME = []
# the data lines' zone: the chain's contacts DATA_ZONE um either side, from its diffusion up
# to the block's top edge; no other net's wire enters it
DATA_ZONE = 1.75
DATA_NETS = {"DU", "DUB", "DL", "DLB"}
MIRROR_AXIS = ("XSB1", "XSB0")
# nets that move in every CR write, then in full-swing writes: routed first, their length
# weighted
TOGGLE_CR = ("CLK wcr da d1 evb ev eu0 eu1 g00 g01 g10 g11 bg0 bg1 tpu tpub colfb colf e1 "
             "eqb eq rg kx gkl GK gka gkb vg0 vg1 vg2 vg3 vp0 vp1 vp2 vp3").split()
TOGGLE_FS = "wfs fa fsd fsdb fu0 fu1 fl0 fl1".split()
TOGGLE_WEIGHT = 3.0

# ---------------------------------------------------------------------------------------
# geometry (nm). Layers are GDS (layer, datatype) of sky130A.
# ---------------------------------------------------------------------------------------
LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "li1.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
}
GRID = 250            # routing grid; every contact column, gate, pin, rail and contact line
                      # sits on it
LICON = 170
LICON_SP = 340        # licon pitch in a column
DIFF_ENC = 60         # diffusion around a licon (licon.5a/5c)
END_EXT = 145         # diffusion beyond the licon column's centre at a free end
POLY_DIFF = 250       # diffusion beyond a gate (S/D extension)
POLY_FIELD = 75       # poly on field to unrelated diffusion
ENDCAP = 130          # poly beyond the diffusion
GATE_LICON = 140      # gate edge to a contact column's centre: 0.055 + half a licon
PAD_POLY = (135, 165)     # poly pad around a gate licon: half-sizes x, y
PAD_LI = (165, 85)        # li1 pad over a gate licon (0.08 beyond it on two sides)
NPC_ENC = 100
LINE_DIFF = {"n": 275, "p": 320}   # a contact line's centre from the diffusion: 0.19 (licon.14)
                      # or 0.235 to P diffusion (licon.9 with psdm.5a), plus half a licon
LINE_LINE = 750       # two contact lines of one gap
RAIL_DIFF = 445       # a rail's centre to a diffusion edge: half the tap, then 0.27
RAIL_NP = 750         # an NMOS row's rail to a PMOS row's rail
RAIL_WELLS = 2000     # two n-well rails of different nets (1.27 between the wells)
TAP_HALF = 175
RAIL_M1 = 160         # half the met1 rail
RAIL_LI = 85
IMP_ENC = 125
WELL_ENC = 180
BREAK = 750           # contact to contact across a diffusion break
WELL_BREAK = 2000     # contact to contact across a well break (0.18 + 1.27 + 0.18 + ends)
RAIL_EXT = 300        # rails beyond the outermost diffusion
THROUGH_HALF = 500    # a gate to a contact column joined across the gap on li1
SUPPLY_NETS = {"VSS", "VDDK", "VDDAK", "VDDA", "VDDAL", "VSL"}
STRAP_W = 170
# router pads: half-sizes (short, long)
M3_PAD = (185, 185)       # met3 around a via2: half-sizes (met1 and met2 pads are 0.32 um
                          # squares, 0.37 um on metal 2 at a via2)
WIRE = {0: 140, 1: 140, 2: 300}
CLOSE = {0: 70, 1: 70, 2: 150}
HALO = {0: 1, 1: 1, 2: 2}     # nodes of another net closer than this (Chebyshev) collide


# ---------------------------------------------------------------------------------------
# schematic
# ---------------------------------------------------------------------------------------
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        fail(f"cannot read the value {text!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"


class Device:
    def __init__(self, name, kind, model, nets, w, l):
        self.name, self.kind, self.model, self.nets, self.w, self.l = name, kind, model, nets, w, l
        self.placed = False

    def __repr__(self):
        return f"{self.name}({self.model} W={self.w} L={self.l} {self.nets})"


def um(v):
    v = spice_value(v)
    return v * 1e6 if v < 1e-3 else v


def read_subckt(path, name):
    lines, cur = [], ""
    with open(path) as f:
        for raw in f:
            line = raw.split(";")[0].rstrip("\n")
            if line.startswith("*") or not line.strip():
                continue
            if line.startswith("+"):
                cur += " " + line[1:]
                continue
            if cur:
                lines.append(cur)
            cur = line
    if cur:
        lines.append(cur)
    ports, devices, inside = None, {}, False
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports = [t for t in tok[2:] if "=" not in t]
            inside = True
            continue
        if not inside:
            continue
        if tok[0].lower() == ".ends":
            break
        if tok[0][0] not in "xX":
            fail(f"{path}: only kit devices are drawn here, not {tok[0]}")
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1]
        for key in ("m", "nf", "mult"):
            if key in params and int(spice_value(params[key])) != 1:
                fail(f"{tok[0]}: {key}={params[key]}: give the schematic single devices")
        if model in MOS_MODELS:
            if len(pos) != 5:
                fail(f"{tok[0]}: a MOS needs d g s b and a model")
            d, g, s, b = pos[:4]
            dev = Device(tok[0], MOS_MODELS[model], model, {"d": d, "g": g, "s": s, "b": b},
                         um(params["w"]), um(params["l"]))
        elif model == CAP_MODEL:
            if len(pos) != 3:
                fail(f"{tok[0]}: a MIM needs its two plates and a model")
            # the kit's first terminal (c0) is the top plate (capm, reached through via3
            # from metal 4), the second (c1) the bottom plate (metal 3)
            dev = Device(tok[0], "c", model, {"top": pos[0], "bot": pos[1]},
                         um(params["w"]), um(params["l"]))
        else:
            fail(f"{tok[0]}: model {model} is not one this generator draws")
        if tok[0] in devices:
            fail(f"{tok[0]} appears twice in the schematic")
        devices[tok[0]] = dev
    if ports is None:
        fail(f"{path}: no subcircuit {name}")
    return ports, devices


# ---------------------------------------------------------------------------------------
# placement along a row
# ---------------------------------------------------------------------------------------
def snap_up(v):
    return -(-int(v) // GRID) * GRID


def snap_dn(v):
    return (int(v) // GRID) * GRID


class Finger:
    """One gate of a device: its x, length, width, gate net, and the nets of its source
    and drain columns (left, right)."""

    def __init__(self, dev, x, l, w, net, left, right):
        self.dev, self.x, self.l, self.w, self.net, self.left, self.right = dev, x, l, w, net, left, right
        self.side = None
        self.pad = None       # (x, y) of its gate contact, set by the strip


class Contact:
    def __init__(self, x, net, side):
        self.x, self.net, self.side = x, net, side
        self.fingers = []     # fingers beside it
        self.extra_w = []     # a narrower diffusion that reaches it from the left
        self.mate = None      # the other row's contact at the same x on the same net: the
                              # two are joined on li1 across the gap (an output)

    def width(self):
        return min([f.w for f in self.fingers] + self.extra_w)


ITEM = re.compile(r"^(X\w+?)(?:\*(\d+))?(?:/([sd]))?(~\d?)?$")


class Side:
    """One row of a strip: its devices' gates, contact columns and diffusion rectangles,
    in x; its y is set by the strip."""

    def __init__(self, gen, strip, kind, net, items):
        self.gen, self.strip, self.kind, self.items = gen, strip, kind, items
        self.fingers, self.contacts, self.rects = [], [], []
        self.segments = [[net, None, None]]     # n-well segments (PMOS) / one VSS segment
        self.open = None                       # the diffusion open at the right: its
        self.open_contact = None               # contact, net, last finger and rect
        self.open_finger = None
        self.open_rect = None
        self.cursor = 0
        self.width = 0                          # the tallest device (nm)

    def seg_net(self, x):
        for net, a, b in self.segments:
            if a is not None and a - 1000 <= x <= b + 1000:
                return net
        return self.segments[-1][0]

    def xrange(self):
        return min(r[0] for r in self.rects), max(r[1] for r in self.rects)

    def device(self, tok):
        m = ITEM.match(tok)
        if not m:
            fail(f"{self.strip}: cannot read the item {tok!r}")
        name, k, flip = m.group(1), int(m.group(2) or 1), m.group(3)
        self.wide = 0 if not m.group(4) else int(m.group(4)[1:] or 2)
        dev = self.gen.devices.get(name)
        if dev is None:
            fail(f"{self.strip}: {name} is not a device of the schematic")
        if dev.kind != self.kind:
            fail(f"{self.strip}: {name} is a {dev.kind}MOS in a {self.kind}MOS row")
        if dev.placed:
            fail(f"{name} is placed twice")
        return dev, k, flip

    def well(self, net):
        if self.kind != "p":
            fail(f"{self.strip}: WELL in an NMOS row")
        self.segments.append([net, None, None])
        self.well_break = True

    def plan(self, dev, k, flip, nxt, brk):
        """Where the device's first gate may go at the earliest, and how it joins the
        diffusion open at the row's right."""
        if self.kind == "p" and dev.nets["b"] != self.segments[-1][0]:
            fail(f"{dev.name}: PMOS bulk {dev.nets['b']} on an n-well of {self.segments[-1][0]}")
        if self.kind == "n" and dev.nets["b"] != "VSS":
            fail(f"{dev.name}: NMOS bulk {dev.nets['b']}, not VSS")
        d, s = dev.nets["d"], dev.nets["s"]
        if d == s:
            fail(f"{dev.name}: drain and source on one net")
        wbrk = getattr(self, "well_break", False)
        brk = brk or wbrk
        nn = (nxt.nets["d"], nxt.nets["s"]) if nxt is not None else ()
        if flip == "s":
            left = s
        elif flip == "d":
            left = d
        elif self.open is not None and not brk and self.open in (d, s):
            left = self.open
        elif k % 2 == 1 and d in nn and s not in nn:
            left = s             # the drain ends the device, beside the next one
        elif k % 2 == 0 and s in nn and d not in nn:
            left = s             # an even finger count ends where it starts
        else:
            left = d
        right = s if left == d else d
        seq = [left if j % 2 == 0 else right for j in range(k + 1)]
        l, w = nm(dev.l), nm(dev.w / k)
        if w < 420 and k == 1 or w < 360:
            fail(f"{dev.name}: finger width {w} nm is too narrow to contact")
        half = max(GRID, snap_up(l / 2 + GATE_LICON))
        if getattr(self, "wide", 0):
            half = max(half, self.wide * GRID)      # room beside the gate's own via
        share = self.open is not None and not brk and self.open == seq[0]
        if share:
            c = self.open_contact
            pf = self.open_finger
            g = c.x + (THROUGH_HALF if getattr(c, "tb", False) else half)
            g = max(g, pf.x + (pf.l + l) // 2 + 210, pf.x + (max(pf.l, 270) + max(l, 270)) // 2 + 210)
            if pf.w > w:      # the wider neighbour's diffusion reaches past the contact
                ext = max(0, pf.x + pf.l // 2 + POLY_DIFF - c.x)
                g = max(g, c.x + ext + POLY_FIELD + l // 2)
        elif self.open is not None:
            g = self.open_contact.x + (WELL_BREAK if wbrk else BREAK + getattr(self, "feed", 0)) + half
        else:
            g = self.cursor + half
        return dict(dev=dev, k=k, seq=seq, l=l, w=w, half=half, share=share, g=snap_up(g))

    def commit(self, pl, g, half_left=None, half_right=None):
        dev, k, seq, l, w, half, share = (pl[x] for x in ("dev", "k", "seq", "l", "w", "half", "share"))
        if g < pl["g"]:
            fail(f"{dev.name}: its anchor at {g / 1000:.2f} um is left of the row's cursor "
                 f"({pl['g'] / 1000:.2f} um)")
        if share and g - half >= self.open_contact.x + 500:
            # a long shared region: a second contact column of the same net
            c0 = Contact(g - half, seq[0], self)
            c0.extra_w.append(self.open_finger.w)
            self.contacts.append(c0)
        elif share:
            c0 = self.open_contact
        else:
            c0 = Contact(g - (half_left or half), seq[0], self)
            self.contacts.append(c0)
        fingers = []
        cl = c0
        x = g
        for j in range(k):
            cr = Contact(x + (half_right if half_right and j == k - 1 else half), seq[j + 1], self)
            self.contacts.append(cr)
            f = Finger(dev, x, l, w, dev.nets["g"], seq[j], seq[j + 1])
            f.side = self
            cl.fingers.append(f)
            cr.fingers.append(f)
            f.cl, f.cr = cl, cr
            fingers.append(f)
            cl = cr
            x += 2 * half
        # diffusion: one rectangle for the device, x0 .. x1 (nm), width w; at a shared
        # column the wider of the two reaches POLY_DIFF beyond its own gate
        if share:
            pf = self.open_finger
            if pf.w > w:
                self.open_rect[1] = c0.x + max(0, pf.x + pf.l // 2 + POLY_DIFF - c0.x)
            else:
                self.open_rect[1] = c0.x
            x0 = c0.x
            if w > pf.w:
                x0 -= max(0, POLY_DIFF - (fingers[0].x - l // 2 - c0.x))
                if pf.x + pf.l // 2 > x0 - POLY_FIELD:
                    fail(f"{dev.name}: too close to {pf.dev.name} for their widths")
        else:
            x0 = c0.x - END_EXT
        rect = [x0, cl.x + END_EXT, w, dev.name]
        self.rects.append(rect)
        self.fingers += fingers
        self.open, self.open_contact, self.open_finger, self.open_rect = seq[-1], cl, fingers[-1], rect
        seg = self.segments[-1]
        seg[1] = rect[0] if seg[1] is None else min(seg[1], rect[0])
        seg[2] = rect[1] if seg[2] is None else max(seg[2], rect[1])
        self.width = max(self.width, w)
        self.well_break = False
        self.feed = 0
        dev.placed = True
        dev.fingers = fingers
        self.gen.finger_of[dev.name] = fingers


def place_rows(gen, strip, sides, cols):
    """Places a strip's rows. cols: for separate rows, {kind: [items]}; for joint columns,
    a list of items "XN:XP" (either may be "-"), which put both devices' first gates at one
    x."""
    def nxt_of(seq, i, kind):
        for t in seq[i + 1:]:
            if t in ("|",) or t.startswith("@") or t.startswith("WELL:"):
                return None
            parts = t.split(":") if ":" in t else [t]
            tt = parts[0 if kind == "n" else 1] if len(parts) == 2 else parts[0]
            if tt == "-":
                continue
            m = ITEM.match(tt)
            return gen.devices.get(m.group(1)) if m else None
        return None

    if isinstance(cols, dict):
        for kind in ("n", "p"):
            side, seq = sides[kind], cols[kind]
            anchor, brk = None, False
            for i, tok in enumerate(seq):
                if tok == "|":
                    brk = True
                elif tok.startswith("WELL:"):
                    side.well(tok[5:])
                elif tok.startswith("@"):
                    anchor = gen.anchor(tok[1:], strip)
                else:
                    dev, k, flip = side.device(tok)
                    pl = side.plan(dev, k, flip, nxt_of(seq, i, kind), brk)
                    side.commit(pl, pl["g"] if anchor is None else anchor)
                    anchor, brk = None, False
        return
    # joint columns: a first pass finds where an output's NMOS and PMOS contacts meet at
    # one column boundary; the second places the gates beside such a boundary
    # THROUGH_HALF from it, and joins the two contacts across the gap
    names = [m.group(1) for t in cols if ":" in t for part in t.split(":")
             for m in [ITEM.match(part)] if m]
    dummy = {k: Side(gen, strip + "." + k, k, sides[k].segments[0][0], None) for k in sides}
    rec = joint_pass(gen, strip, dummy, cols, nxt_of, set())
    for n in names:
        gen.devices[n].placed = False
        gen.finger_of.pop(n, None)
    through = set()      # ("b", ci): the boundary between columns ci and ci + 1, one
                         # contact on each row; ("l"/"r", ci): the left / right end of
                         # column ci's devices, where both rows' diffusions end
    def ok(net):
        return net is not None and net not in SUPPLY_NETS

    for ci in range(len(rec)):
        a = rec[ci]
        b = rec[ci + 1] if ci + 1 < len(rec) else None
        if ci == 0 or a["brk"]:
            if "n" in a["dev"] and "p" in a["dev"] and a["dev"]["n"][0] == a["dev"]["p"][0] \
                    and ok(a["dev"]["n"][0]):
                through.add(("l", ci))
        if b is None or b["brk"]:
            if "n" in a["dev"] and "p" in a["dev"] and a["dev"]["n"][1] == a["dev"]["p"][1] \
                    and ok(a["dev"]["n"][1]):
                through.add(("r", ci))
            continue
        state = {}
        for kind in ("n", "p"):
            ra, lb = a["dev"].get(kind), b["dev"].get(kind)
            if ra and lb:
                state[kind] = ("one", ra[1]) if ra[1] == lb[0] else ("two", ra[1], lb[0])
            elif ra:
                state[kind] = ("one", ra[1])
            elif lb:
                state[kind] = ("one", lb[0])
            else:
                state[kind] = ("none",)
        sn, sp = state["n"], state["p"]
        if sn[0] == sp[0] == "one" and sn[1] == sp[1] and ok(sn[1]):
            through.add(("b", ci))
        elif sn[0] == sp[0] == "two":
            # both rows break here: each side of the break may still join across the gap
            if sn[1] == sp[1] and ok(sn[1]):
                through.add(("r", ci))
            if sn[2] == sp[2] and ok(sn[2]):
                through.add(("l", ci + 1))
    joint_pass(gen, strip, sides, cols, nxt_of, through)
    # the two contacts of each such boundary, where they did come to one x
    for kind in ("n",):
        for c in sides["n"].contacts:
            for d in sides["p"].contacts:
                if c.x == d.x and c.net == d.net and getattr(c, "tb", False) and getattr(d, "tb", False):
                    c.mate, d.mate = d, c


def joint_pass(gen, strip, sides, cols, nxt_of, through):
    rec = []
    anchor, brk = None, False
    ci = 0
    last_g = None
    for i, tok in enumerate(cols):
        if tok == "|":
            brk = True
            continue
        if tok == "FT":
            # a feedthrough: a break with an empty column where wires cross the gap
            brk = True
            for side in sides.values():
                side.feed = 2 * GRID
            continue
        if tok.startswith("WELL:"):
            sides["p"].well(tok[5:])
            brk = True
            continue
        if tok.startswith("@"):
            anchor = gen.anchor(tok[1:], strip)
            continue
        if ":" not in tok:
            fail(f"{strip}: a joint column needs NMOS:PMOS, not {tok!r}")
        tn, tp = tok.split(":")
        hl = THROUGH_HALF if (("b", ci - 1) in through or ("l", ci) in through) else None
        hr = THROUGH_HALF if (("b", ci) in through or ("r", ci) in through) else None
        plans = {}
        for kind, t in (("n", tn), ("p", tp)):
            if t != "-":
                dev, k, flip = sides[kind].device(t)
                pl = sides[kind].plan(dev, k, flip, nxt_of(cols, i, kind), brk)
                if hl and not pl["share"]:
                    # a new diffusion whose left contact joins the other row's
                    pl["g"] = max(pl["g"], snap_up(pl["g"] - pl["half"] + THROUGH_HALF))
                plans[kind] = pl
        if not plans:
            fail(f"{strip}: an empty column")
        if "n" in plans and "p" in plans and plans["n"]["dev"].nets["g"] != plans["p"]["dev"].nets["g"]:
            fail(f"{strip}: column {tok} joins two gates of different nets")
        g = max(pl["g"] for pl in plans.values())
        if hl:
            # the other row's contact at this boundary, if it has one from the last column
            for kind, side in sides.items():
                if kind not in plans and side.open_contact is not None and getattr(side.open_contact, "tb", False):
                    g = max(g, side.open_contact.x + THROUGH_HALF)
                elif kind in plans and plans[kind]["share"]:
                    g = max(g, side.open_contact.x + THROUGH_HALF)
        if last_g is not None:
            g = max(g, last_g + 2 * GRID)     # gate pads of one line 0.5 um apart
        if anchor is not None:
            g = anchor
        last_g = g
        rec.append({"brk": brk, "dev": {}})
        for kind, pl in plans.items():
            sides[kind].commit(pl, g, hl if not pl["share"] else None, hr)
            rec[-1]["dev"][kind] = (pl["seq"][0], pl["seq"][-1])
            side = sides[kind]
            if hl and not pl["share"]:
                side.fingers[-1].cl.tb = True
            if hl and pl["share"]:
                side.fingers[-1].cl.tb = True
            if hr:
                side.open_contact.tb = True
        anchor, brk = None, False
        ci += 1
    return rec


# ---------------------------------------------------------------------------------------
# strips: two rows facing each other across their gate contacts, rails outside
# ---------------------------------------------------------------------------------------
class Strip:
    def __init__(self, gen, spec):
        self.gen, self.name = gen, spec["name"]
        top, bot = spec["top"], "p" if spec["top"] == "n" else "n"
        net = {"n": spec.get("nnet", "VSS"), "p": spec["pnet"]}
        self.sides = {}
        for kind in ("n", "p"):
            self.sides[kind] = Side(gen, self.name + "." + kind, kind, net[kind], None)
        self.cols = spec["cols"] if "cols" in spec else {"n": spec["n"], "p": spec["p"]}
        self.top, self.bot = self.sides[top], self.sides[bot]
        self.top.sd, self.bot.sd = +1, -1     # y = gate edge + sd * u (u into the diffusion)

    def gate_lines(self):
        """Decides the gap's contact lines: shared columns (one poly across both rows) and
        whether the two rows' pads need two lines. Sets each finger's line ('t' or 'b')."""
        tf = {f.x: f for f in self.top.fingers}
        bf = {f.x: f for f in self.bot.fingers}
        self.shared = set()
        for x in tf:
            if x in bf and tf[x].net == bf[x].net:
                self.shared.add(x)
        pads = [(f.x, max(f.l, 2 * PAD_POLY[0]), "t") for f in self.top.fingers if f.x not in self.shared] + \
               [(f.x, max(f.l, 2 * PAD_POLY[0]), "b") for f in self.bot.fingers if f.x not in self.shared]
        shared = [(x, max(tf[x].l, bf[x].l, 2 * PAD_POLY[0])) for x in self.shared]
        self.double = False
        allp = sorted(pads + [(x, w, "s") for x, w in shared])
        for (x1, w1, s1), (x2, w2, s2) in zip(allp, allp[1:]):
            if x2 - x1 < (w1 + w2) // 2 + 210:
                self.double = True
        for f in self.top.fingers:
            f.line = "t"
        for f in self.bot.fingers:
            f.line = "b"
        if self.double:
            # a shared column's pad goes to the line where it collides with nothing
            for x, w in shared:
                for line in ("b", "t"):
                    ok = True
                    for f in (self.top.fingers if line == "t" else self.bot.fingers):
                        if f.x != x and abs(f.x - x) < (w + max(f.l, 2 * PAD_POLY[0])) // 2 + 210:
                            ok = False
                    if ok:
                        tf[x].line = bf[x].line = line
                        break
                else:
                    fail(f"{self.name}: no room for the shared gate contact at x = {x / 1000:.2f}")
        else:
            for x in self.shared:
                tf[x].line = bf[x].line = "t"


class Rail:
    def __init__(self, y, kind):
        self.y, self.kind = y, kind
        self.sides = []
        self.segments = []     # [net, x0, x1]


# ---------------------------------------------------------------------------------------
# the generator
# ---------------------------------------------------------------------------------------
class Gen:
    def __init__(self, spice, out, verbose=False):
        self.spice, self.out, self.verbose = spice, out, verbose
        self.ports, self.devices = read_subckt(spice, CELL)
        self.finger_of = {}
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(CELL)
        self.L = {k: self.ly.layer(*v) for k, v in LAY.items()}
        self.shapes = collections.defaultdict(list)     # layer -> boxes / polygons
        self.probes = []                                # (net, layer, x, y, what)

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        for v in (x0, y0, x1, y1):
            if v % 5:
                fail(f"{layer} box off the 5 nm grid: {x0} {y0} {x1} {y1}")
        self.shapes[layer].append(db.Box(x0, y0, x1, y1))

    def cbox(self, layer, x, y, hx, hy):
        self.box(layer, x - hx, y - hy, x + hx, y + hy)

    # -- anchors in the placement spec
    def anchor(self, text, where):
        if not text.startswith("="):
            return nm(float(text))
        m = re.fullmatch(r"=(X\w+?)([+-][0-9.]+)?", text)
        if not m:
            fail(f"{where}: cannot read the anchor @{text}")
        fs = self.finger_of.get(m.group(1))
        if fs is None:
            fail(f"{where}: anchor @{text}: {m.group(1)} is not placed before it")
        return fs[0].x + nm(float(m.group(2) or 0))

    # -- placement
    def place(self):
        self.strips = [Strip(self, s) for s in STRIPS]
        by = {st.name: st for st in self.strips}
        if sorted(PLACE_ORDER) != sorted(by):
            fail("PLACE_ORDER must name every strip once")
        for name in PLACE_ORDER:
            st = by[name]
            place_rows(self, st.name, st.sides, st.cols)
        missing = [d for d in self.devices.values() if d.kind != "c" and not d.placed]
        if missing:
            fail("devices of the schematic not placed: " + " ".join(d.name for d in missing))
        for st in self.strips:
            st.gate_lines()
        self.sides = [s for st in self.strips for s in (st.top, st.bot)]
        x0 = min(s.xrange()[0] for s in self.sides if s.rects)
        x1 = max(s.xrange()[1] for s in self.sides if s.rects)
        self.x0, self.x1 = snap_dn(x0 - RAIL_EXT), snap_up(x1 + RAIL_EXT)

    def stack(self):
        """Places the strips' rails, rows and contact lines from the top down."""
        self.rails = []
        prev_rail = None
        y = 0
        for st in self.strips:
            top, bot = st.top, st.bot
            # the top row's rail
            if prev_rail is None:
                rail = Rail(0, top.kind)
                self.rails.append(rail)
            elif prev_rail.kind == "n" and top.kind == "n":
                rail = prev_rail
            elif prev_rail.kind == top.kind == "p" and \
                    [s[0] for s in prev_rail.sides[-1].segments] == [s[0] for s in top.segments] == [top.segments[0][0]]:
                rail = prev_rail
            else:
                dist = RAIL_NP if prev_rail.kind != top.kind else RAIL_WELLS
                rail = Rail(snap_dn(prev_rail.y - dist), top.kind)
                self.rails.append(rail)
            rail.sides.append(top)
            top.rail = rail
            ge = rail.y - RAIL_DIFF - top.width
            lt = snap_dn(ge - LINE_DIFF[top.kind])
            top.ge = lt + LINE_DIFF[top.kind]
            lb = lt - LINE_LINE if st.double else lt
            st.line_y = {"t": lt, "b": lb}
            bot.ge = lb - LINE_DIFF[bot.kind]
            rail = Rail(snap_dn(bot.ge - bot.width - RAIL_DIFF), bot.kind)
            self.rails.append(rail)
            rail.sides.append(bot)
            bot.rail = rail
            prev_rail = rail
        self.ygrid_top = snap_up(self.rails[0].y + 3 * GRID)
        self.ygrid_bot = snap_dn(self.rails[-1].y - 3 * GRID)
        # rail segments: n-well segments on PMOS rails, one VSS segment on NMOS rails
        for rail in self.rails:
            side = rail.sides[0]
            segs = side.segments
            for i, (net, a, b) in enumerate(segs):
                if a is None:
                    fail(f"{side.strip}: an empty n-well segment ({net})")
                left = self.x0 if i == 0 else a
                right = self.x1 if i == len(segs) - 1 else b
                rail.segments.append([net, left, right])
            for other in rail.sides[1:]:
                if [s[0] for s in other.segments] != [s[0] for s in segs]:
                    fail(f"rail shared by {side.strip} and {other.strip} with other n-wells")

    def run(self, route=True):
        self.place()
        self.stack()
        self.draw_devices()
        if route:
            self.draw_mims()
            self.make_port_pins()
            self.route()
            self.draw_routes()
            self.label_ports()
        write_shapes(self)
        if route:
            self.check_connectivity()
        os.makedirs(os.path.dirname(self.out), exist_ok=True)
        self.ly.write(self.out)
        bb = self.top.dbbox()
        print(f"{CELL}: {sum(1 for d in self.devices.values())} devices in {len(self.strips)} strips; "
              f"{bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2 -> {self.out}")

    def rail_net_at(self, side, x):
        for net, a, b in side.rail.segments:
            if a - 1 <= x <= b + 1:
                return net
        return None

    # -- the devices' geometry
    def uy(self, side, u):
        return side.ge + side.sd * u

    def terminal_counts(self):
        """Every net's terminals: (finger, l|r|g) of the MOS, plus ports and MIM plates."""
        self.terms = collections.defaultdict(set)
        for side in self.sides:
            for i, f in enumerate(side.fingers):
                self.terms[f.left].add((id(f), "l"))
                self.terms[f.right].add((id(f), "r"))
                self.terms[f.net].add((id(f), "g"))
        for p in self.ports:
            self.terms[p].add(("port", p))
        for d in self.devices.values():
            if d.kind == "c":
                self.terms[d.nets["top"]].add((d.name, "top"))
                self.terms[d.nets["bot"]].add((d.name, "bot"))

    def needs_contact(self, c):
        covered = set()
        for f in c.fingers:
            if f.cl is c:
                covered.add((id(f), "l"))
            if f.cr is c:
                covered.add((id(f), "r"))
        return bool(self.terms[c.net] - covered)

    def draw_devices(self):
        self.terminal_counts()
        self.pins = collections.defaultdict(list)     # net -> [Pin]
        for st in self.strips:
            for side in (st.top, st.bot):
                self.draw_side(st, side)
            self.draw_gates(st)
            self.draw_through(st)
        for rail in self.rails:
            self.draw_rail(rail)

    def draw_side(self, st, side):
        imp = "nsdm" if side.kind == "n" else "psdm"
        for x0, x1, w, name in side.rects:
            self.box("diff", x0, self.uy(side, 0), x1, self.uy(side, w))
        # one implant band over the row (each well segment for PMOS), reaching the rail's
        # tap implant halfway to the tap
        for net, a, b in side.segments:
            rs = [r for r in side.rects if a - 1 <= r[0] and r[1] <= b + 1]
            xa, xb = min(r[0] for r in rs), max(r[1] for r in rs)
            self.box(imp, xa - IMP_ENC, self.uy(side, -IMP_ENC), xb + IMP_ENC,
                     self.uy(side, side.width + (RAIL_DIFF - TAP_HALF) // 2))
        if side.kind == "p":
            for net, left, right in side.rail.segments:
                ytap = side.rail.y + side.sd * (TAP_HALF + WELL_ENC)
                self.box("nwell", left - WELL_ENC, self.uy(side, -WELL_ENC), right + WELL_ENC, ytap)
        for c in side.contacts:
            if not self.needs_contact(c):
                continue
            w = c.width()
            n = (w - 2 * DIFF_ENC - LICON) // LICON_SP + 1
            if n < 1:
                fail(f"{side.strip}: contact {c.net} at {c.x / 1000:.2f} on {w} nm of diffusion")
            us = [w // 2 + (2 * i - (n - 1)) * LICON_SP // 2 for i in range(n)]
            us = [u // 5 * 5 for u in us]
            for u in us:
                self.cbox("licon", c.x, self.uy(side, u), LICON // 2, LICON // 2)
            ua, ub = us[0] - LICON // 2 - 80, us[-1] + LICON // 2 + 80
            rnet = self.rail_net_at(side, c.x)
            if c.net == rnet:
                # a supply terminal: its strap runs to the rail
                self.box("li1", c.x - STRAP_W // 2, self.uy(side, ua), c.x + STRAP_W // 2, side.rail.y)
                continue
            # a pin: the grid nodes on the strap (an mcon fits on it) at least two grid
            # steps from the contact line and from the rail; if there is none, the strap
            # reaches on towards the rail to the nearest one
            def valid(gy):
                uu = (gy - side.ge) * side.sd
                return (uu > 0 and abs(gy - side.rail.y) >= 2 * GRID
                        and min(abs(gy - ly) for ly in st.line_y.values()) >= 2 * GRID), uu
            ya, yr = self.uy(side, ua), side.rail.y
            span = range(snap_dn(min(ya, yr)), snap_up(max(ya, yr)) + 1, GRID)
            nodes = [gy for gy in span if valid(gy)[0] and ua <= valid(gy)[1] - 85
                     and valid(gy)[1] + 85 <= ub]
            if not nodes:
                more = sorted((valid(gy)[1], gy) for gy in span
                              if valid(gy)[0] and valid(gy)[1] - 85 >= ua)
                if not more:
                    fail(f"{side.strip}: no pin place for {c.net} at x = {c.x / 1000:.2f}")
                ub = max(ub, more[0][0] + 85)
                nodes = [more[0][1]]
            self.box("li1", c.x - STRAP_W // 2, self.uy(side, ua), c.x + STRAP_W // 2, self.uy(side, ub))
            c.strap = (self.uy(side, ua), self.uy(side, ub))
            c.pin = Pin(c.net, [(c.x, y) for y in nodes],
                        f"{side.strip} {c.net} contact at {c.x / 1000:.2f}", "li1")
            self.pins[c.net].append(c.pin)

    def draw_through(self, st):
        """An output whose NMOS and PMOS contacts share a column: one li1 strap across the
        gap (the gates beside it keep THROUGH_HALF away), one pin along all of it."""
        for c in st.top.contacts:
            m = c.mate
            if m is None:
                continue
            if not hasattr(c, "pin") or not hasattr(m, "pin"):
                fail(f"{st.name}: the joined column {c.net} at {c.x / 1000:.2f} has no contacts")
            ys = list(c.strap) + list(m.strap)
            y0, y1 = min(ys), max(ys)
            self.box("li1", c.x - STRAP_W // 2, y0, c.x + STRAP_W // 2, y1)
            # its pin: the two contacts' nodes (in the gap, beside the gate contacts, the
            # strap is left to li1)
            nodes = sorted(set(c.pin.nodes) | set(m.pin.nodes))
            self.pins[c.net].remove(c.pin)
            self.pins[c.net].remove(m.pin)
            c.pin = m.pin = Pin(c.net, nodes, f"{st.name} {c.net} output at {c.x / 1000:.2f}", "li1")
            self.pins[c.net].append(c.pin)

    def draw_gates(self, st):
        npc = collections.defaultdict(list)
        bf = {f.x: f for f in st.bot.fingers}
        for side in (st.top, st.bot):
            for f in side.fingers:
                if side is st.bot and f.x in st.shared:
                    continue
                y = st.line_y[f.line]
                # poly: from beyond the far edge of the diffusion to the pad
                yfar = self.uy(side, f.w + ENDCAP)
                self.box("poly", f.x - f.l // 2, yfar, f.x + f.l // 2, y)
                if f.x in st.shared and side is st.top:
                    g2 = bf[f.x]
                    self.box("poly", f.x - g2.l // 2, y, f.x + g2.l // 2, self.uy(st.bot, g2.w + ENDCAP))
                    g2.pad = (f.x, y)
                hx = max(PAD_POLY[0], f.l // 2)
                self.cbox("poly", f.x, y, hx, PAD_POLY[1])
                self.cbox("licon", f.x, y, LICON // 2, LICON // 2)
                self.cbox("li1", f.x, y, PAD_LI[0], PAD_LI[1])
                npc[y].append(f.x)
                f.pad = (f.x, y)
                self.pins[f.net].append(Pin(f.net, [(f.x, y)], f"gate of {f.dev.name}", "li1"))
        for y, xs in npc.items():
            self.box("npc", min(xs) - LICON // 2 - NPC_ENC, y - LICON // 2 - NPC_ENC,
                     max(xs) + LICON // 2 + NPC_ENC, y + LICON // 2 + NPC_ENC)

    def draw_rail(self, rail):
        kind = rail.kind
        for net, a, b in rail.segments:
            self.box("tap", a, rail.y - TAP_HALF, b, rail.y + TAP_HALF)
            self.box("psdm" if kind == "n" else "nsdm", a - IMP_ENC, rail.y - TAP_HALF - (RAIL_DIFF - TAP_HALF) // 2,
                     b + IMP_ENC, rail.y + TAP_HALF + (RAIL_DIFF - TAP_HALF) // 2)
            self.box("li1", a, rail.y - RAIL_LI, b, rail.y + RAIL_LI)
            self.box("met1", a, rail.y - RAIL_M1, b, rail.y + RAIL_M1)
            x = snap_up(a + 200)
            while x <= b - 200:
                self.cbox("licon", x, rail.y, LICON // 2, LICON // 2)
                self.cbox("mcon", x, rail.y, LICON // 2, LICON // 2)
                x += 2 * GRID
            self.pins[net].append(Pin(net, [(x, rail.y) for x in range(snap_up(a + 300), b - 299, GRID)],
                                      f"rail {net} at y = {rail.y / 1000:.2f}", "rail"))
            self.probes.append((net, "met1", (a + b) // 2 // 5 * 5, rail.y, f"rail {net}"))


    # -- the MIM
    def draw_mims(self):
        """A cap_mim_m3_1 in metal 3/4 over the devices: the capm (W x L), the bottom plate
        (metal 3, 0.14 beyond it) with a tab whose via2 drops to a metal-2 pin, the top plate
        (via3 on the capm, metal 4) reaching on metal 4 to a via stack 1.2 um clear of the
        bottom plate (capm.2b_a), which drops to a metal-2 pin. No other net's metal 3 comes
        within 1.2 um of the plate."""
        self.mim_blocks = []        # (layer, x0, y0, x1, y1, allowed nets)
        self.mim_pins = []
        for d in self.devices.values():
            if d.kind != "c":
                continue
            spec = MIM_PLACE.get(d.name)
            if spec is None:
                fail(f"{d.name}: no place for the MIM in MIM_PLACE")
            ref, dx, dy = spec
            fs = self.finger_of.get(ref)
            if fs is None:
                fail(f"{d.name}: its place refers to {ref}, which is not placed")
            cx, cy = snap_dn(fs[0].pad[0] + nm(dx)), snap_dn(fs[0].pad[1] + nm(dy))
            w, l = nm(d.w), nm(d.l)
            if w < 1000 or l < 1000:
                fail(f"{d.name}: a MIM under 1 x 1 um (capm.1)")
            cap = db.Box(cx - w // 2, cy - l // 2, cx - w // 2 + w, cy - l // 2 + l)
            self.box("capm", cap.left, cap.bottom, cap.right, cap.top)
            plate = cap.enlarged(140, 140)
            self.box("met3", plate.left, plate.bottom, plate.right, plate.top)
            # via3 over the capm, 0.14 inside it, 0.2 squares 0.2 apart
            n3x = max(1, (w - 280 + 200) // 400)
            n3y = max(1, (l - 280 + 200) // 400)
            for i in range(n3x):
                for j in range(n3y):
                    vx = cx + (2 * i - (n3x - 1)) * 200
                    vy = cy + (2 * j - (n3y - 1)) * 200
                    self.cbox("via3", vx, vy, 100, 100)
            m4 = cap.enlarged(-75, -75) if w > 600 else cap
            self.box("met4", m4.left, m4.bottom, m4.right, m4.top)
            bot, topn = d.nets["bot"], d.nets["top"]
            # the bottom plate's tab on the right: its via2 0.39 um from the capm
            bx, by = snap_up(plate.right + 250), snap_dn(cy)
            self.box("met3", plate.right - 10, by - 185, bx + 185, by + 185)
            self.cbox("via2", bx, by, 100, 100)
            self.cbox("met2", bx, by, 185, 185)
            self.mim_pins.append(Pin(bot, [(bx, by)], f"{d.name} bottom plate", "m2"))
            self.probes.append((bot, "met3", plate.left + 50, cy, f"{d.name} bottom plate"))
            # the top plate: metal 4 to the left, a via3/met3/via2 stack 1.2 um clear
            tx, ty = snap_dn(plate.left - 1200 - 300), snap_dn(cy)
            self.box("met4", tx - 250, ty - 250, m4.left + 10, ty + 250)
            self.box("met4", m4.left, min(ty - 250, m4.bottom), m4.left + 500, max(ty + 250, m4.top))
            self.cbox("via3", tx, ty, 100, 100)
            self.cbox("met3", tx, ty, 250, 250)
            self.cbox("via2", tx, ty, 100, 100)
            self.cbox("met2", tx, ty, 185, 185)
            self.mim_pins.append(Pin(topn, [(tx, ty)], f"{d.name} top plate", "m2"))
            self.probes.append((topn, "met4", cx, cy, f"{d.name} top plate"))
            # the router keeps other nets' metal 3 1.2 um from the plate
            k = plate.enlarged(1200 + M3_PAD[0] + 2 * GRID, 1200 + M3_PAD[0] + 2 * GRID)
            self.mim_blocks.append((2, k.left, k.bottom, k.right, k.top, set()))
            self.mim_blocks.append((2, tx - 900, ty - 900, tx + 900, ty + 900, set()))
            d.placed = True
        missing = [d for d in self.devices.values() if not d.placed]
        if missing:
            fail("devices of the schematic not placed: " + " ".join(d.name for d in missing))

    # -- ports
    def make_port_pins(self):
        self.port_pins = {}
        fa, fb = (self.finger_of[n][0].x for n in MIRROR_AXIS)
        ax = (fa + fb) // 2
        lead = {a: b for a, b in MIRROR_PAIRS}
        follow = {b: a for a, b in MIRROR_PAIRS}
        for net in self.ports:
            if net in SUPPLIES:
                if not any(seg[0] == net for r in self.rails for seg in r.segments):
                    fail(f"supply port {net} has no rail")
                continue
            side = PORT_SIDE.get(net, "S")
            if side in "NS":
                y = self.ygrid_top if side == "N" else self.ygrid_bot
                nodes = [(x, y) for x in range(self.x0 + 2 * GRID, self.x1 - 2 * GRID + 1, GRID)]
                # a mirror pair's ports: mirror images about the chain's axis
                if net in lead or net in follow:
                    inside = [(x, y) for x, y in nodes if ax - 3000 <= x < ax - 2 * GRID
                              and self.x0 + 2 * GRID <= 2 * ax - x <= self.x1 - 2 * GRID]
                    nodes = inside if net in lead else [(2 * ax - x, y) for x, y in inside]
            else:
                x = self.x0 if side == "W" else self.x1
                nodes = [(x, y) for y in range(self.ygrid_bot + 2 * GRID, self.ygrid_top - 2 * GRID + 1, GRID)]
            pin = Pin(net, nodes, f"port {net} ({side} edge)", "edge")
            self.port_pins[net] = pin
            self.pins[net].append(pin)
        for p in self.mim_pins:
            self.pins[p.net].append(p)

    # -- wiring
    def route(self):
        """Routes with each of ROUTE_TRIES' settings in turn until one leaves no conflict
        (the negotiation's outcome depends on them; the sequence is fixed, so the drawing
        is reproducible)."""
        global PIN_PENALTY, COUPLE, COUPLE_T
        last = None
        for pinpen, couple, couple_t, seed in ROUTE_TRIES:
            PIN_PENALTY, COUPLE, COUPLE_T = pinpen, couple, couple_t
            r = Router(self)
            r.seed = seed
            try:
                r.run()
            except LayoutError as e:
                last = e
                if self.verbose:
                    print(f"routing with {pinpen} {couple} {couple_t}: {str(e)[:120]}")
                continue
            self.router = r
            if self.verbose:
                print(f"routed with pin penalty {pinpen}, coupling {couple}/{couple_t}")
            return
        raise last

    def draw_routes(self):
        r = self.router
        per = collections.defaultdict(lambda: collections.defaultdict(list))   # net -> layer -> boxes
        for net, res in r.result.items():
            for (l, a, b) in res["edges"]:
                xa, ya = r.xy(a)
                xb, yb = r.xy(b)
                hw = WIRE[l] // 2
                per[net][l].append(db.Box(min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw))
            # every via keeps its pads; of two cuts closer than the cut spacing one goes
            vias = set(dedup_vias(r, res["vias"]))
            for (l, n) in res["vias"]:
                x, y = r.xy(n)
                if l == 0:
                    if (l, n) in vias:
                        self.cbox("via", x, y, 75, 75)
                    per[net][0].append(db.Box(x - 160, y - 160, x + 160, y + 160))
                    per[net][1].append(db.Box(x - 160, y - 160, x + 160, y + 160))
                else:
                    if (l, n) in vias:
                        self.cbox("via2", x, y, 100, 100)
                    per[net][1].append(db.Box(x - 185, y - 185, x + 185, y + 185))
                    per[net][2].append(db.Box(x - 185, y - 185, x + 185, y + 185))
            mcons = set(dedup_vias(r, [(0, n) for n in res["mcons"]]))
            for n in res["mcons"]:
                x, y = r.xy(n)
                if (0, n) in mcons:
                    self.cbox("mcon", x, y, 85, 85)
                    self.probes.append((net, "li1", x, y, f"pin of {net} at ({x / 1000:.2f}, {y / 1000:.2f})"))
                per[net][0].append(db.Box(x - 160, y - 160, x + 160, y + 160))
            # two nodes of the net diagonally adjacent on one layer: the corner between them
            # is filled (their pads or wires would meet in a neck)
            onl = collections.defaultdict(set)
            for (l, a, b) in res["edges"]:
                onl[l] |= {a, b}
            for (l, n) in res["vias"]:
                onl[l].add(n)
                onl[l + 1].add(n + r.NP)
            for n in res["mcons"]:
                onl[0].add(n)
            for l, ns in onl.items():
                for n in ns:
                    x, y = r.xy(n)
                    ix, iy = r.ixy(n)
                    for dx, dy in ((1, 1), (1, -1)):
                        m = n + dx + dy * r.NX
                        if ix + 1 < r.NX and 0 <= iy + dy < r.NY and m in ns \
                                and n + 1 not in ns and n + dy * r.NX not in ns:
                            # a 0.15 um square on the midpoint widens the neck to 0.15
                            mx, my = x + GRID // 2, y + dy * GRID // 2
                            per[net][l].append(db.Box(mx - 75, my - 75, mx + 75, my + 75))
            for n in res["nodes"]:
                l = n // r.NP
                if l == 1 and n in res["edge_pins"]:
                    x, y = r.xy(n)
                    per[net][1].append(db.Box(x - 160, y - 160, x + 160, y + 160))
        # the rails join their nets' metal 1, so that a wire along a rail merges with it
        for rail in self.rails:
            for net, a, b in rail.segments:
                per[net][0].append(db.Box(a, rail.y - RAIL_M1, b, rail.y + RAIL_M1))
        names = {0: "met1", 1: "met2", 2: "met3"}
        self.net_metal = {}
        for net, layers in per.items():
            for l, boxes in layers.items():
                reg = db.Region()
                for b in boxes:
                    reg.insert(b)
                reg.merge()
                reg = reg.sized(CLOSE[l]).sized(-CLOSE[l])
                if l == 2:
                    # metal 3's minimum area (0.24 um2): short pieces grow along themselves
                    grown = db.Region()
                    for poly in reg.each():
                        bb = poly.bbox()
                        if poly.area() < 240000:
                            if bb.width() >= bb.height():
                                bb = bb.enlarged(max(0, (800 - bb.width()) // 2), 0)
                            else:
                                bb = bb.enlarged(0, max(0, (800 - bb.height()) // 2))
                            grown.insert(bb)
                        else:
                            grown.insert(poly)
                    reg = grown.merged()
                self.net_metal[(net, l)] = reg
                for poly in reg.each():
                    self.shapes[names[l]].append(poly)
        # shorts between nets on one layer
        for l in (0, 1, 2):
            regs = [(net, reg) for (net, ll), reg in self.net_metal.items() if ll == l]
            allr = db.Region()
            for net, reg in regs:
                allr += reg
            for i, (na, ra) in enumerate(regs):
                for nb, rb in regs[i + 1:]:
                    if not (ra & rb).is_empty():
                        fail(f"{names[l]} of {na} and {nb} overlap at {(ra & rb).bbox()}")

    def label_ports(self):
        self.port_at = {}
        r = self.router
        for net in self.ports:
            if net in SUPPLIES:
                for rail in self.rails:
                    seg = [sg for sg in rail.segments if sg[0] == net]
                    if seg:
                        x, y, lay = seg[0][1] + 300, rail.y, "met1"
                        break
                self.cbox("met1.pin", x, y, 150, 150)
            else:
                used = r.result.get(net, {}).get("edge_pins")
                if not used:
                    fail(f"port {net} is not wired to the block's edge")
                x, y = r.xy(sorted(used)[0])
                lay = "met2"
                self.cbox("met2.pin", x, y, 70, 150)
            self.top.shapes(self.L[lay + ".label"]).insert(db.Text(net, db.Trans(x, y)))
            self.port_at[net] = (lay, x, y)

    def check_connectivity(self):
        """Extracts the drawn li1 and metal and checks that every net with more than one
        pin is one piece, that no two nets touch, and that each port label sits on its net."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, self.top, []))
        names = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"]
        regs = {n: l2n.make_layer(self.ly.layer(*LAY[n]), n) for n in names}
        v3c = regs["via3"] & regs["capm"]
        v3m = regs["via3"] - regs["capm"]
        l2n.register(v3c, "via3_capm")
        l2n.register(v3m, "via3_met3")
        regs["via3_capm"], regs["via3_met3"] = v3c, v3m
        for n in names + ["via3_capm", "via3_met3"]:
            if n != "via3":
                l2n.connect(regs[n])
        for a, v, b in [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
                        ("met3", "via3_met3", "met4"), ("capm", "via3_capm", "met4")]:
            l2n.connect(regs[a], regs[v])
            l2n.connect(regs[v], regs[b])
        l2n.extract_netlist()
        probes = list(self.probes)
        for net, pins in self.pins.items():
            if len(pins) < 2:
                continue
            for p in pins:
                if p.kind == "li1":
                    x, y = p.nodes[0]
                    probes.append((net, "li1", x, y, p.what))
                elif p.kind == "rail":
                    x, y = p.nodes[len(p.nodes) // 2]
                    probes.append((net, "met1", x, y, p.what))
                elif p.kind == "m2":
                    x, y = p.nodes[0]
                    probes.append((net, "met2", x, y, p.what))
        for net, (lay, x, y) in self.port_at.items():
            probes.append((net, lay, x, y, f"port label {net}"))
        seen = {}
        per_net = collections.defaultdict(set)
        for net, layer, x, y, what in probes:
            n = l2n.probe_net(regs[layer], db.DPoint(x * 0.001, y * 0.001))
            if n is None:
                fail(f"no wire at {what} ({net})")
            key = n.cluster_id
            per_net[net].add(key)
            if key in seen and seen[key] != net:
                fail(f"short: {what} ({net}) touches {seen[key]}")
            seen[key] = net
        bad = {net: ks for net, ks in per_net.items() if len(ks) > 1}
        if bad and self.verbose:
            for net in bad:
                for pnet, layer, x, y, what in probes:
                    if pnet == net:
                        n = l2n.probe_net(regs[layer], db.DPoint(x * 0.001, y * 0.001))
                        print(f"  {net} piece {n.cluster_id}: {what} {layer} ({x / 1000:.2f}, {y / 1000:.2f})")
        if bad:
            fail("nets not wired into one piece: " + ", ".join(f"{n} ({len(k)} pieces)" for n, k in sorted(bad.items())))

class Pin:
    """A place where a net's wiring meets the devices: grid nodes (x, y in nm) on metal 1
    that an mcon joins to the li1 below (kind li1), or a rail's own metal 1 (kind rail)."""

    def __init__(self, net, nodes, what, kind):
        self.net, self.nodes, self.what, self.kind = net, nodes, what, kind



def dedup_vias(r, vias):
    """Of a net's vias (or mcons) on one layer closer than two grid steps, one is kept:
    their pads join anyway, and two cuts that close break the cut spacing."""
    keep = []
    for l, n in sorted(set(vias)):
        x, y = r.ixy(n)
        if any(ll == l and max(abs(x - xx), abs(y - yy)) < 2 for ll, xx, yy in
               ((ll, *r.ixy(m)) for ll, m in keep)):
            continue
        keep.append((l, n))
    return keep


# ---------------------------------------------------------------------------------------
# the router: a maze search on the grid with negotiated congestion
# ---------------------------------------------------------------------------------------
# cost of one grid step on each layer, along its preferred direction and across it
STEP = {0: (1.0, 2.2), 1: (2.0, 0.9), 2: (0.8, 2.5)}     # (horizontal, vertical)
VIA_COST = {0: 1.6, 1: 2.5}                                # via1, via2
PIN_PENALTY = 4.0
COUPLE = 0.08       # a step beside another net's wire (sidewall coupling), per neighbour
                    # node
COUPLE_T = 0.25     # the same beside a net that moves in a write, paid by every net
RAIL_NEAR = 2       # a step beside a rail counts as beside this many wires
# (PIN_PENALTY, COUPLE, COUPLE_T) tried in turn
# (PIN_PENALTY, COUPLE, COUPLE_T, seed of the order of the nets that do not move in writes)
ROUTE_TRIES = [(4.0, 0.08, 0.25, 0), (1.0, 0.08, 0.25, 0), (8.0, 0.08, 0.25, 0),
               (2.0, 0.15, 0.4, 0), (4.0, 0.08, 0.25, 1), (1.0, 0.08, 0.25, 2),
               (8.0, 0.08, 0.25, 3), (2.0, 0.15, 0.4, 4), (1.0, 0.0, 0.0, 0), (6.0, 0.3, 0.6, 5),
               (4.0, 0.08, 0.25, 6), (1.0, 0.15, 0.4, 7)]


class Router:
    def __init__(self, gen):
        self.gen = gen
        self.X0, self.Y0 = gen.x0, gen.ygrid_bot
        self.NX = (gen.x1 - gen.x0) // GRID + 1
        self.NY = (gen.ygrid_top - gen.ygrid_bot) // GRID + 1
        self.NP = self.NX * self.NY
        self.NL = 3
        self.N = self.NP * self.NL
        self.nets = sorted(gen.pins)
        self.nid = {n: i for i, n in enumerate(self.nets)}
        self.own = [-1] * self.N          # fixed owner: -1 free, -2 nobody, k: net k only
        self.pinnear = [-1] * self.N      # a pin candidate of net k within the halo (met1)
        self.cnt = [0] * self.N
        self.near = [0] * self.N          # other nets' nodes one step beyond the halo
        self.neart = [0] * self.N         # the same, of nets that move in a write
        self.hist = [0.0] * self.N
        self.occ = {}                     # net -> set of nodes
        self.result = {}

    def idx(self, l, ix, iy):
        return (l * self.NY + iy) * self.NX + ix

    def ixy(self, n):
        p = n % self.NP
        return p % self.NX, p // self.NX

    def xy(self, n):
        ix, iy = self.ixy(n)
        return self.X0 + ix * GRID, self.Y0 + iy * GRID

    def node(self, l, x, y):
        if (x - self.X0) % GRID or (y - self.Y0) % GRID:
            fail(f"a pin off the routing grid at ({x}, {y})")
        ix, iy = (x - self.X0) // GRID, (y - self.Y0) // GRID
        if not (0 <= ix < self.NX and 0 <= iy < self.NY):
            fail(f"a pin outside the block at ({x / 1000:.2f}, {y / 1000:.2f})")
        return self.idx(l, ix, iy)

    def halo(self, n, h=None):
        l = n // self.NP
        h = HALO[l] if h is None else h
        ix, iy = self.ixy(n)
        for dy in range(-h, h + 1):
            yy = iy + dy
            if 0 <= yy < self.NY:
                for dx in range(-h, h + 1):
                    xx = ix + dx
                    if 0 <= xx < self.NX:
                        yield (l * self.NY + yy) * self.NX + xx

    def set_own(self, n, k):
        o = self.own[n]
        if o == -1:
            self.own[n] = k
        elif o != k:
            self.own[n] = -2

    def setup(self):
        g = self.gen
        # rails: their metal 1 and one grid step around it belong to their net; the next
        # rows count as beside another wire (coupling)
        for rail in g.rails:
            for net, a, b in rail.segments:
                k = self.nid.get(net)
                iy = (rail.y - self.Y0) // GRID
                for ix in range(max(0, (a - GRID - self.X0) // GRID), min(self.NX, (b + GRID - self.X0) // GRID + 1)):
                    for dy in (-1, 0, 1):
                        if 0 <= iy + dy < self.NY:
                            self.set_own(self.idx(0, ix, iy + dy), -2 if k is None else k)
                    for dy in (-2, 2):
                        if 0 <= iy + dy < self.NY:
                            self.near[self.idx(0, ix, iy + dy)] += RAIL_NEAR
        # the MIM's keep-outs
        for l, x0, y0, x1, y1, allowed in getattr(g, "mim_blocks", []):
            for ix in range(max(0, (x0 - self.X0) // GRID), min(self.NX, (x1 - self.X0) // GRID + 1)):
                for iy in range(max(0, (y0 - self.Y0) // GRID), min(self.NY, (y1 - self.Y0) // GRID + 1)):
                    n = self.idx(l, ix, iy)
                    if allowed:
                        k = self.nid[next(iter(allowed))]
                        self.set_own(n, k)
                    else:
                        self.own[n] = -2
        # pins: their nodes, and the soft claim of li1 pins' candidates
        self.pin_nodes = {}
        for net in self.nets:
            k = self.nid[net]
            plist = []
            for p in g.pins[net]:
                layer = {"li1": 0, "rail": 0, "edge": 1, "m2": 1}[p.kind]
                nodes = []
                for x, y in p.nodes:
                    n = self.node(layer, x, y)
                    if self.own[n] not in (-1, k):
                        if p.kind in ("li1", "m2"):
                            fail(f"{p.what}: its pin node is taken by another net's rail or block")
                        continue
                    nodes.append(n)
                    if p.kind in ("li1", "m2"):
                        # a pin's own node is its net's (an mcon or via stands there)
                        if len(p.nodes) == 1:
                            for m in self.halo(n):
                                self.set_own(m, k)
                        for m in self.halo(n):
                            if m // self.NP == layer:
                                self.pinnear[m] = k if self.pinnear[m] in (-1, k) else -3
                if not nodes:
                    fail(f"{p.what}: no free node for its pin")
                plist.append((p, nodes))
            self.pin_nodes[net] = plist

    # -- one net
    def weight(self, net):
        if net in TOGGLE_CR or net in TOGGLE_FS:
            return TOGGLE_WEIGHT
        return 1.0

    def astar(self, k, w, sources, targets, box, pres, kb=None):
        NX, NY, NP = self.NX, self.NY, self.NP
        axi = self.axi
        own, cnt, hist, pinnear = self.own, self.cnt, self.hist, self.pinnear
        near, neart = self.near, self.neart
        zone = self.zone if k not in self.data_ids else None
        zlow = self.zone_low if k not in self.data_ids else None
        lowok = k in self.low_ids
        cpl = COUPLE * w
        cplt = COUPLE_T
        tset = set(targets)
        txs = [t % NP % NX for t in targets]
        tys = [t % NP // NX for t in targets]
        tx0, tx1, ty0, ty1 = min(txs), max(txs), min(tys), max(tys)
        hmin = 0.8 * w
        bx0, by0, bx1, by1 = box
        dist = {}
        prev = {}
        heap = []
        for s in sources:
            dist[s] = 0.0
            prev[s] = -1
            p = s % NP
            ix, iy = p % NX, p // NX
            h = (max(tx0 - ix, 0, ix - tx1) + max(ty0 - iy, 0, iy - ty1)) * hmin
            heapq.heappush(heap, (h, 0.0, s))
        while heap:
            f, d, n = heapq.heappop(heap)
            if d > dist.get(n, 1e18):
                continue
            if n in tset:
                path = [n]
                while prev[path[-1]] != -1:
                    path.append(prev[path[-1]])
                return path[::-1]
            l = n // NP
            p = n - l * NP
            ix, iy = p % NX, p // NX
            sh, sv = STEP[l]
            moves = []
            if ix > bx0:
                moves.append((n - 1, sh))
            if ix < bx1:
                moves.append((n + 1, sh))
            if iy > by0:
                moves.append((n - NX, sv))
            if iy < by1:
                moves.append((n + NX, sv))
            if l > 0:
                moves.append((n - NP, VIA_COST[l - 1]))
            if l < 2:
                moves.append((n + NP, VIA_COST[l]))
            for m, base in moves:
                o = own[m]
                if o != -1 and o != k:
                    continue
                if zone is not None and zone[m]:
                    continue
                if zlow is not None and zlow[m] and not lowok:
                    continue      # below the chain: only its own gates' and supplies' nets
                c = base * w * (1.0 + hist[m] + pres * cnt[m]) + cpl * near[m] + cplt * neart[m]
                pn = pinnear[m]
                if pn != -1 and pn != k:
                    c += PIN_PENALTY * w
                if kb is not None:
                    # the mirror image, for the pair's other line
                    lm = m // NP
                    pm = m - lm * NP
                    mxx = 2 * axi - pm % NX
                    if not (0 <= mxx < NX) or abs(mxx - pm % NX) <= 2 * HALO[lm]:
                        continue
                    mm = m - pm % NX + mxx
                    o = own[mm]
                    if o != -1 and o != kb:
                        continue
                    c += base * w * (1.0 + hist[mm] + pres * cnt[mm]) + cpl * near[mm] + cplt * neart[mm]
                    pn = pinnear[mm]
                    if pn != -1 and pn != kb:
                        c += PIN_PENALTY * w
                nd = d + c
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = n
                    pm = m % NP
                    mx, my = pm % NX, pm // NX
                    h = (max(tx0 - mx, 0, mx - tx1) + max(ty0 - my, 0, my - ty1)) * hmin
                    heapq.heappush(heap, (nd + h, nd, m))
        return None

    def mirror_node(self, n):
        l = n // self.NP
        p = n - l * self.NP
        ix = p % self.NX
        return n - ix + (2 * self.axi - ix)

    def mirror_res(self, res):
        mn = self.mirror_node
        return {"nodes": {mn(n) for n in res["nodes"]},
                "edges": {(l, min(mn(a), mn(b)), max(mn(a), mn(b))) for l, a, b in res["edges"]},
                "vias": {(l, mn(n)) for l, n in res["vias"]},
                "mcons": {mn(n) for n in res["mcons"]},
                "edge_pins": {mn(n) for n in res["edge_pins"]}}

    def crossing(self):
        """A pair whose lines must cross the axis (every link joins an upper and a lower
        line): a fixed crossing above the chain, a staircase that climbs one row on the axis
        (the first line on metal 1, the second, its mirror image, on metal 2 with a via at
        each end); each line is routed as two parts, one each side of the axis, the second
        line's parts as mirror images of the first's."""
        self.fixed = collections.defaultdict(lambda: {"nodes": set(), "edges": set(), "vias": set()})
        for a, b in CROSSING_PAIRS.items():
            ia = self.cross_iy
            ib = ia + 2
            side = self.gen.finger_of[MIRROR_AXIS[0]][0].side
            if abs(self.Y0 + ib * GRID - side.rail.y) < 2 * GRID:
                fail("no room for the data lines' crossing between the chain and its rail")
            ax = self.axi
            na = lambda l, ix, iy: self.idx(l, ix, iy)
            # a: met1 (ax-2, ia) -> (ax, ia) -> (ax, ib) -> (ax+2, ib)
            pa = [(ax - 2, ia), (ax - 1, ia), (ax, ia), (ax, ia + 1), (ax, ib), (ax + 1, ib), (ax + 2, ib)]
            fa = self.fixed[a]
            for (x0, y0), (x1, y1) in zip(pa, pa[1:]):
                fa["edges"].add((0, min(na(0, x0, y0), na(0, x1, y1)), max(na(0, x0, y0), na(0, x1, y1))))
            fa["nodes"] |= {na(0, x, y) for x, y in pa}
            # b: the mirror image on met2, vias to met1 at its ends
            pb = [(2 * ax - x, y) for x, y in pa]
            fb = self.fixed[b]
            for (x0, y0), (x1, y1) in zip(pb, pb[1:]):
                fb["edges"].add((1, min(na(1, x0, y0), na(1, x1, y1)), max(na(1, x0, y0), na(1, x1, y1))))
            fb["nodes"] |= {na(1, x, y) for x, y in pb}
            for x, y in (pb[0], pb[-1]):
                fb["vias"].add((0, na(0, x, y)))
                fb["nodes"].add(na(0, x, y))
            for net, f in ((a, fa), (b, fb)):
                k = self.nid[net]
                for n in f["nodes"]:
                    for m in self.halo(n):
                        self.set_own(m, k)
            # each line's pins split at the axis; the parts right of it (left of it for the
            # image) join the crossing's other end
            ends_a = (na(0, ax - 2, ia), na(0, ax + 2, ib))
            ends_b = (na(0, ax + 2, ia), na(0, ax - 2, ib))
            ar, br = a + "~2", b + "~2"
            for extra in (ar, br):
                self.nets.append(extra)
                self.nid[extra] = len(self.nets) - 1
            left = [(p, nodes) for p, nodes in self.pin_nodes[a] if self.ixy(nodes[0])[0] < ax]
            right = [(p, nodes) for p, nodes in self.pin_nodes[a] if self.ixy(nodes[0])[0] > ax]
            bright = [(p, nodes) for p, nodes in self.pin_nodes[b] if self.ixy(nodes[0])[0] > ax]
            bleft = [(p, nodes) for p, nodes in self.pin_nodes[b] if self.ixy(nodes[0])[0] < ax]
            end = lambda net, n: (Pin(net, [self.xy(n)], f"{net}'s crossing", "fixed"), [n])
            self.pin_nodes[a] = left + [end(a, ends_a[0])]
            self.pin_nodes[ar] = right + [end(a, ends_a[1])]
            self.pin_nodes[b] = bright + [end(b, ends_b[0])]
            self.pin_nodes[br] = bleft + [end(b, ends_b[1])]
            # the parts' nodes belong to their line
            for part, net in ((ar, a), (br, b)):
                self.part_of[part] = net
            MIRROR_RUNTIME.append((ar, br))

    def route_net(self, net, pres, kb=None):
        k = self.nid[net]
        w = self.weight(net)
        plist = self.pin_nodes[net]
        res = {"nodes": set(), "edges": set(), "vias": set(), "mcons": set(), "edge_pins": set()}
        if len(plist) < 2:
            return res
        # start from the pin with the fewest nodes (a gate or contact), nearest the middle
        order = sorted(range(len(plist)), key=lambda i: (len(plist[i][1]) > 1, i))
        start = order[0]
        done = {start}
        tree = set()
        first_nodes = plist[start][1]
        while len(done) < len(plist):
            src = tree if tree else set(first_nodes)
            # the nearest pin not yet joined
            sx = [self.ixy(n) for n in src]
            best, bd = None, None
            for i, (p, nodes) in enumerate(plist):
                if i in done:
                    continue
                dmin = min(abs(a - c) + abs(b - e) for (a, b) in sx[:400]
                           for (c, e) in [self.ixy(m) for m in nodes[:: max(1, len(nodes) // 20)]])
                if bd is None or dmin < bd:
                    best, bd = i, dmin
            p, tnodes = plist[best]
            allxy = sx + [self.ixy(m) for m in tnodes]
            mg = 16
            box = (max(0, min(a for a, b in allxy) - mg), max(0, min(b for a, b in allxy) - mg),
                   min(self.NX - 1, max(a for a, b in allxy) + mg), min(self.NY - 1, max(b for a, b in allxy) + mg))
            path = self.astar(k, w, src, tnodes, box, pres, kb)
            if path is None:
                path = self.astar(k, w, src, tnodes, (0, 0, self.NX - 1, self.NY - 1), pres, kb)
            if path is None:
                fail(f"no route for {net} to {p.what}")
            if not tree:
                if plist[start][0].kind == "li1":
                    res["mcons"].add(path[0])
                if plist[start][0].kind == "edge":
                    res["edge_pins"].add(path[0])
            if p.kind == "li1":
                res["mcons"].add(path[-1])
            if p.kind == "edge":
                res["edge_pins"].add(path[-1])
            for a, b in zip(path, path[1:]):
                if abs(a - b) == self.NP:
                    res["vias"].add((min(a, b) // self.NP, min(a, b)))
                else:
                    res["edges"].add((a // self.NP, min(a, b), max(a, b)))
            tree |= set(path)
            done.add(best)
        res["nodes"] = tree
        return res

    def commit(self, net, res):
        self.occ[net] = res["nodes"]
        t = net in TOGGLE_CR or net in TOGGLE_FS
        for n in res["nodes"]:
            for m in self.halo(n):
                self.cnt[m] += 1
            for m in self.halo(n, HALO[n // self.NP] + 1):
                self.near[m] += 1
                if t:
                    self.neart[m] += 1

    def rip(self, net):
        t = net in TOGGLE_CR or net in TOGGLE_FS
        for n in self.occ.get(net, ()):
            for m in self.halo(n):
                self.cnt[m] -= 1
            for m in self.halo(n, HALO[n // self.NP] + 1):
                self.near[m] -= 1
                if t:
                    self.neart[m] -= 1
        self.occ[net] = set()

    def conflicts(self):
        par = lambda net: self.part_of.get(net, net)
        where = collections.defaultdict(set)    # node -> nets on it
        for net, nodes in self.occ.items():
            for n in nodes:
                where[n].add(par(net))
        for net, f in self.fixed.items():
            for n in f["nodes"]:
                where[n].add(net)
        bad = collections.defaultdict(set)
        for net, nodes in self.occ.items():
            for n in nodes:
                for m in self.halo(n):
                    others = where.get(m)
                    if others and others - {par(net)}:
                        bad[net].add(n)
        return bad

    def run(self, iterations=int(os.environ.get('WISP_ROUTE_PASSES', 40))):
        self.setup()
        # mirror pairs: the axis, and each pair's pins mirror images of each other
        fa, fb = (self.gen.finger_of[n][0].x for n in MIRROR_AXIS)
        ax = (fa + fb) // 2
        if (ax - self.X0) % GRID:
            fail("the mirror axis is off the routing grid")
        self.axi = (ax - self.X0) // GRID
        # the crossing sits above the chain's own contacts (1.2 um into its row)
        side = self.gen.finger_of[MIRROR_AXIS[0]][0].side
        ycross = side.ge + side.sd * 1200
        self.cross_iy = -(-(ycross - self.Y0) // GRID) if side.sd > 0 else (ycross - self.Y0) // GRID
        self.part_of = {}
        del MIRROR_RUNTIME[:]
        self.crossing()
        for part, net in self.part_of.items():
            self.nid[part] = self.nid[net]
        # the data lines' zone
        xs = [c.x for c in side.contacts if c.x >= self.gen.finger_of["XFDU"][0].x - 500
              and c.x <= self.gen.finger_of["XFDUB"][0].x + 500]
        zx0, zx1 = min(xs) - nm(DATA_ZONE), max(xs) + nm(DATA_ZONE)
        zy0 = side.ge + (0 if side.sd > 0 else -10 ** 9)
        # below the chain, down to its strip's lower rail, only the chain's own gate and
        # supply nets
        zy1 = side.ge - side.sd * 10 ** 9
        low_rail = self.gen.strips[[st.top for st in self.gen.strips].index(side)].bot.rail.y \
            if side in [st.top for st in self.gen.strips] else None
        self.zone = [False] * self.N
        self.zone_low = [False] * self.N
        for l in range(self.NL):
            for ix in range(self.NX):
                x = self.X0 + ix * GRID
                if not zx0 <= x <= zx1:
                    continue
                for iy in range(self.NY):
                    y = self.Y0 + iy * GRID
                    if y >= zy0:
                        self.zone[self.idx(l, ix, iy)] = True
                    elif low_rail is not None and y > low_rail:
                        self.zone_low[self.idx(l, ix, iy)] = True
        self.data_ids = {self.nid[n] for n in DATA_NETS}
        chain = set()
        for f in side.fingers:
            if zx0 <= f.x <= zx1:
                chain.add(f.net)
        other = [st.bot for st in self.gen.strips if st.top is side][0]
        for f in other.fingers:
            if zx0 <= f.x <= zx1:
                chain.add(f.net)
        for c in other.contacts:
            if zx0 <= c.x <= zx1:
                chain.add(c.net)
        self.low_ids = {self.nid[n] for n in chain if n in self.nid}
        self.pair_of, self.pair_lead = {}, set()
        for a, b in MIRROR_PAIRS + MIRROR_RUNTIME:
            pa = sorted(tuple(sorted(nodes)) for p, nodes in self.pin_nodes[a])
            pb = sorted(tuple(sorted(self.mirror_node(n) for n in nodes))
                        for p, nodes in self.pin_nodes[b])
            if pa != pb:
                fail(f"the pins of {a} and {b} are not mirror images about the chain's axis")
            self.pair_of[a], self.pair_of[b] = b, a
            self.pair_lead.add(a)
        toggle = [n for n in self.nets if n in TOGGLE_CR or n in TOGGLE_FS]
        rest = sorted((n for n in self.nets if n not in toggle),
                      key=lambda n: -len(self.pin_nodes[n]))
        if getattr(self, "seed", 0):
            import random
            random.Random(self.seed).shuffle(rest)
        order = toggle + rest
        pres = 0.6
        todo = order
        hist_bad = []
        for it in range(iterations):
            for net in todo:
                if net in self.pair_of and net not in self.pair_lead:
                    continue
                if net in self.pair_lead:
                    b = self.pair_of[net]
                    self.rip(net)
                    self.rip(b)
                    res = self.route_net(net, pres, self.nid[b])
                    self.result[net] = res
                    self.result[b] = self.mirror_res(res)
                    self.commit(net, res)
                    self.commit(b, self.result[b])
                    continue
                self.rip(net)
                res = self.route_net(net, pres)
                self.result[net] = res
                self.commit(net, res)
            bad = self.conflicts()
            if self.gen.verbose:
                print(f"routing pass {it + 1}: {len(todo)} nets routed, {len(bad)} in conflict, "
                      f"{sum(len(v) for v in bad.values())} nodes")
            if not bad:
                self.merge_parts()
                return
            for net, nodes in bad.items():
                for n in nodes:
                    self.hist[n] += 0.4
            pres *= 1.6
            todo = [n for n in order if n in bad or self.pair_of.get(n) in bad]
            hist_bad.append(sum(len(v) for v in bad.values()))
            if len(hist_bad) >= 4 and hist_bad[-1] >= hist_bad[-4]:
                # stuck: the nets around the conflicts move too
                spots = [self.ixy(n) for v in bad.values() for n in v]
                near = set()
                for net, nodes in self.occ.items():
                    for n in nodes:
                        x, y = self.ixy(n)
                        if any(abs(x - a) <= 8 and abs(y - b) <= 8 for a, b in spots):
                            near.add(self.part_of.get(net, net) if net in self.part_of else net)
                            break
                todo = [n for n in order if n in bad or n in near or self.pair_of.get(n) in bad
                        or self.pair_of.get(n) in near]
                hist_bad.clear()
        where = collections.defaultdict(set)
        for net, nodes in self.occ.items():
            for n in nodes:
                where[n].add(net)
        msg = []
        for net in sorted(bad):
            for n in sorted(bad[net])[:2]:
                x, y = self.xy(n)
                near = set()
                for m in self.halo(n):
                    near |= where.get(m, set()) - {net}
                msg.append(f"{net}@L{n // self.NP}({x / 1000:.2f},{y / 1000:.2f})~{'/'.join(sorted(near))}")
        self.conflict_nodes = [(n, net) for net in bad for n in bad[net]]
        if os.environ.get("WISP_DEBUG_GDS"):
            self.debug_gds(os.environ["WISP_DEBUG_GDS"])
        fail("routing left conflicts: " + "; ".join(msg))

    def merge_parts(self):
        """A line routed in parts (a crossing pair): its parts and the fixed crossing join
        its result."""
        for part, net in self.part_of.items():
            r, q = self.result[net], self.result.pop(part)
            for key in r:
                r[key] |= q[key]
        for net, f in self.fixed.items():
            for key in ("nodes", "edges", "vias"):
                self.result[net][key] |= f[key]

    def debug_gds(self, path):
        """Writes what is routed so far, conflicts marked on met4 (a debugging aid)."""
        g = self.gen
        g.router = self
        try:
            g.draw_routes()
        except LayoutError:
            pass
        for n, net in self.conflict_nodes:
            x, y = self.xy(n)
            g.cbox("met4", x, y, 120, 120)
        write_shapes(g)
        g.ly.write(path)


def write_shapes(gen):
    for layer, shapes in gen.shapes.items():
        reg = db.Region()
        for s in shapes:
            reg.insert(s)
        reg.merge()
        gen.top.shapes(gen.L[layer]).insert(reg)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--spice", default=os.path.join(ROOT, "cells", CELL + ".spice"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds", CELL + ".gds"))
    ap.add_argument("-v", "--verbose", action="store_true")
    ap.add_argument("--no-route", action="store_true", help="devices and rails only (a test)")
    a = ap.parse_args()
    try:
        g = Gen(a.spice, a.out, a.verbose)
        g.run(route=not a.no_route)
    except LayoutError as e:
        print(f"{CELL} layout: ERROR: {e}", file=sys.stderr)
        if os.path.exists(a.out):
            os.remove(a.out)
        sys.exit(1)


if __name__ == "__main__":
    main()
