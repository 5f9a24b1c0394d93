#!/usr/bin/env python3
"""wisp_crgroup layout generator: the drawn core of wisp.

Reads the subcircuit wisp_crgroup from cells/wisp_crgroup.spice (devices, sizes, nets, port
order), takes every MOS (and MIM capacitor) from Magic's sky130 device generators, places the
devices in rows from the placement spec below, wires every net as segments computed here, and
writes build/gds/wisp_crgroup.gds.

Structure (no router tool; every wire is a listed segment):
  - rows of devices, one kind (nfet or pfet) a row, each single finger with its gate contact
    on one side (the gate side) and its source/drain contacts taken out on li1 to the other
    side (the S/D side); a row may be flipped (gate side down), so that a PMOS row over an
    NMOS row shares one channel for the gates (inputs) of both;
  - a supply rail on metal 1 along each row's S/D side, with its taps (n-well taps to the
    well's net, substrate taps to VSS): sources on the rail's net drop onto it;
  - a channel between rows: each net that has pins there gets a horizontal metal-2 track
    (left-edge track assignment under the vertical constraints of the stubs); pins reach
    their track by a vertical metal-1 stub;
  - a net that spans several channels or rails gets one vertical metal-3 trunk, joined to
    its tracks by via2 and to its rails by via1/via2 stacks. The data lines are such trunks.
  - matched pairs (PAIRS): the two nets' trunks are placed mirror-symmetric about the
    pair's axis and their tracks on the same track index, so that both lines carry the same
    wire.
Every port is labelled on metal in the top cell. The script fails (exit 1) on a device of the
schematic that it does not place, on a net that it does not wire, and on a short; after
drawing, it extracts the connectivity of the drawn metal and checks it against the schematic.

Run: $PYTHON_EXE layout/wisp_crgroup.py [--spice FILE] [--out FILE]  (make layout)
"""
import argparse
import collections
import math
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "wisp_crgroup"

# ---------------------------------------------------------------------------------------
# Placement spec. Rows from top to bottom. Each row: its name, device kind ("n", "p", or "c"
# for MIM capacitors), the net of its rail (for "p", also its n-well's net; None for "c"),
# whether it is flipped (gate side down) and its items, left to right:
#   NAME      a device of the schematic, drain on the left
#   NAME/s    the same, source on the left (mirrors it)
#   TAP       a well or substrate tap onto the rail
#   DUMMY:W   a dummy device of width W (um, L of the row's first device), every terminal on
#             the rail's net
#   GAP:X     X um of empty row
# A capacitor row ("c") holds MIMs (and GAPs): each bottom plate (met3) is taken down by
# via2/via1 to a met1 stub on the row's S/D side, each top plate out by met4 1.2 um beyond
# its plate, then down to a met1 stub on the gate side; no trunk passes over a plate.
# A PMOS row flipped over an NMOS row shares its gate channel with it: put the PMOS and NMOS
# halves of a gate one over the other.
# ---------------------------------------------------------------------------------------
ROWS = [
    # The chain on top, mirror-symmetric about the block's axis: the mirror swaps DU with
    # DUB and DL with DLB at once (XS01 <-> XS10, XS00 <-> XS11, XSB0 <-> XSB1, ...), and the
    # devices between a pair's lines (XEQP, XEQL, XEQN) sit on the axis. The data lines leave
    # at the top edge on met3 and cross only the chain's own rows.
    ("pa", "p", "VDDA", False,
     ["TAP", "DUMMY:2", "XSTU", "XEQP", "XSTB/s", "DUMMY:2", "TAP"]),
    ("na", "n", "VSS", True,
     ["TAP", "DUMMY:1", "XFDL", "XSB0", "XFDU", "XS01", "XS00", "XEQL",
      "XS11/s", "XS10/s", "XFDUB/s", "XSB1/s", "XFDLB/s", "DUMMY:1", "TAP"]),
    # EV gate drivers: their NMOS drains face the chain's gate channel, so the steered gates
    # (g.., bl.., tpu/tpub) are short; mirrored like the chain. XEQN on the axis.
    ("nd", "n", "VSS", True,
     ["TAP", "XB0A", "XB0B", "XL01A", "XL01B", "XL00A", "XL00B", "XTU1", "XTU2", "XEQN",
      "XTB2/s", "XTB1/s", "XL11B/s", "XL11A/s", "XL10B/s", "XL10A/s", "XB1B/s", "XB1A/s",
      "TAP"]),
    ("pd", "p", "VDDG", False,
     ["TAP", "XB0C", "XB0D", "XL01C", "XL01D", "XL00C", "XL00D", "XTU3", "XTU4", "GAP:1.0",
      "XTB4/s", "XTB3/s", "XL11D/s", "XL11C/s", "XL10D/s", "XL10C/s", "XB1D/s", "XB1C/s",
      "TAP"]),
    # steering selects (static: they move when the data change) and the full-swing inverter
    ("nl", "n", "VSS", True,
     ["TAP", "XIXU1", "XK01A", "XK01B", "XK00A", "XK00B", "XFI1",
      "XK11B", "XK11A", "XK10B", "XK10A", "XIXL1", "TAP"]),
    ("pl", "p", "VDDG", False,
     ["TAP", "XIXU2", "XK01C", "XK01D", "XK00C", "XK00D", "XFI2",
      "XK11D", "XK11C", "XK10D", "XK10C", "XIXL2", "TAP"]),
    # full-swing drivers (they move in FSW writes only)
    ("nf", "n", "VSS", True,
     ["TAP", "XFL0A", "XFL0B", "XFU0A", "XFU0B", "XFU1B", "XFU1A", "XFL1B", "XFL1A", "TAP"]),
    ("pf", "p", "VDDG", False,
     ["TAP", "XFL0C", "XFL0D", "XFU0C", "XFU0D", "XFU1D", "XFU1C", "XFL1D", "XFL1C", "TAP"]),
    # column power: NAND(COLF, CSELk) and its inverter, then the switches, whose gates share
    # one channel
    ("nk", "n", "VSS", True,
     ["TAP", "XC0A", "XC0B", "XC0E", "XC1A", "XC1B", "XC1E",
      "XC2A", "XC2B", "XC2E", "XC3A", "XC3B", "XC3E", "TAP"]),
    ("pk", "p", "VDDG", False,
     ["TAP", "XC0C", "XC0D", "XC0F", "XC1C", "XC1D", "XC1F",
      "XC2C", "XC2D", "XC2F", "XC3C", "XC3D", "XC3F", "TAP"]),
    ("pc", "p", "VDDA", True,
     ["TAP", "XC0P", "XC1P", "XC2P", "XC3P", "TAP"]),
    ("nc", "n", "VSS", False,
     ["TAP", "XC0S", "XC1S", "XC2S", "XC3S", "TAP"]),
]

# matched line pairs: (net A, net B). Their trunks sit mirror-symmetric about the mean of
# their ideal places, no other trunk comes within PAIR_KEEP of them, and their tracks share a
# track index in every channel where both are.
PAIRS = [("DU", "DUB"), ("DL", "DLB")]
PAIR_KEEP = 1400
# nets that leave the block at its top edge on a met3 trunk (to the column mux above)
EDGE_NETS = ["DU", "DUB", "DL", "DLB"]
# nets whose wiring mirrors each other about the axis (the gates of mirror-image switches):
# mirrored trunks, and one track index where both share a channel, so that the pairs above
# see the same neighbours on both sides
MIRRORS = [("tpu", "tpub"), ("g01", "g10"), ("g00", "g11"), ("bl0", "bl1"), ("fu0", "fu1"),
           ("fl0", "fl1"), ("l01", "l10"), ("l00", "l11"), ("b0", "b1"), ("t1", "t2"),
           ("lk01b", "lk10b"), ("lk00b", "lk11b"), ("f1", "f2"), ("f3", "f4")]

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
    "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
}

DEV_GAP = 270         # diff to diff of two devices in a row (difftap.3); their implants merge
DIFF_GAP = 340        # diff to a tap: 340 keeps the
                      # implants of a tap and its neighbour from overlapping (2 x 125)
RAIL = (-400, -60)    # rail on met1, row-local y (diff bottom at 0): 340 tall
RAIL_MCON = (-315, -145)
XPAD = (-830, -540)   # li1 -> met1 transition pad of an S/D pin, below the rail (140 from it)
XMCON = (-770, -600)
SD_EDGE = XPAD[0]     # the row's S/D-side extent that a channel starts from
STUB_W = 140          # met1 stub width
V1_PAD_M1 = (130, 160)   # met1 around via1: half-sizes x, y (0.055 / 0.085 enclosure)
V1_PAD_M2 = (130, 160)   # met2 around via1: 0.085 above and below, so that the pads of
                         # two S/D columns of one device (0.44 um apart) clear each other
V2_PAD_M2 = (185, 140)   # met2 around via2 (0.085 / 0.04)
TRUNK_W = 330         # met3 trunk width: 0.065 enclosure of via2 on both sides
TRUNK_END = 185       # met3 beyond the end vias (0.085 enclosure)
TRUNK_PITCH = 700     # trunk centre to centre (pads 370 + 300 spacing)
TRUNK_PREF = 1400     # preferred spacing of trunks that run side by side (less coupling):
                      # a trunk pays up to 2 nm of distance from its pins for each nm it comes
                      # closer, by how long the two run side by side
TRACK_PITCH = 460     # met2 track pitch: a via pad at a stub end (met1 320 tall) clears the
                      # next track's pad by 140
TRACK_MARGIN = 300    # from a channel's edge to its first track
TRACK_W = 140
STUB_CLEAR = 400      # stubs closer than this in x collide (260 of pads + 140)
M2_SPACE = 140
WELL_SPACE = 1270     # n-wells of different nets (nwell.2a)
NWELL_NDIFF = 340     # n-well to n-diffusion
TAP_EVERY = 12000     # no diffusion further than this from a tap of its row (x)
CAP_GAP = 1300        # bottom plate to bottom plate (capm.2b: 1.2 um)
CAP_KEEP = 1200 + TRUNK_W // 2 + 30   # a trunk's centre from a plate (capm.2b_a: 1.2 um)
CAP_EXIT = 1500       # top-plate exit via stack: its centre above the plate's top edge; its
                      # met3 pad (0.5 um) starts 1.25 um above the plate
CAP_TAB = 450         # the bottom plate's met3 tab below the plate, with its via2 0.35 um
                      # from the capm (capm.8) and the via stack down to met1
CAP_SD_EDGE = -1700   # a capacitor row's S/D-side extent: a trunk's end in the channel below
                      # stays 1.2 um from the plate's tab


class LayoutError(Exception):
    pass


def fail(msg):
    raise LayoutError(msg)


def nm(x):
    return int(round(float(x) * 1000))


# ---------------------------------------------------------------------------------------
# schematic
# ---------------------------------------------------------------------------------------
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        fail(f"cannot read the value {text!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


class Device:
    def __init__(self, name, kind, model, nets, w, l):
        self.name, self.kind, self.model, self.nets, self.w, self.l = name, kind, model, nets, w, l

    def __repr__(self):
        return f"{self.name}({self.model} W={self.w} L={self.l} {self.nets})"


MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"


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
    ports, devices, inside = None, [], False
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
        mult = int(spice_value(params.get("m", "1")))
        nf = int(spice_value(params.get("nf", "1")))
        if model in MOS_MODELS:
            if len(pos) != 5:
                fail(f"{tok[0]}: a MOS needs d g s b and a model")
            d, g, s, b = pos[:4]
            w = spice_value(params["w"]) * (1e6 if spice_value(params["w"]) < 1e-3 else 1)
            l = spice_value(params["l"]) * (1e6 if spice_value(params["l"]) < 1e-3 else 1)
            nets = {"d": d, "g": g, "s": s, "b": b}
            kind = MOS_MODELS[model]
        elif model == CAP_MODEL:
            if len(pos) != 3:
                fail(f"{tok[0]}: a MIM needs its two plates and a model")
            w = spice_value(params["w"]) * (1e6 if spice_value(params["w"]) < 1e-3 else 1)
            l = spice_value(params["l"]) * (1e6 if spice_value(params["l"]) < 1e-3 else 1)
            nets = {"t": pos[0], "c": pos[1]}     # top plate (capm) first, then bottom (met3)
            kind = "c"
        else:
            fail(f"{tok[0]}: model {model} is not one this generator draws")
        if nf != 1:
            fail(f"{tok[0]}: nf={nf}: give the schematic single fingers (or m=)")
        for k in range(mult):
            dn = tok[0] if mult == 1 else f"{tok[0]}#{k + 1}"
            devices.append(Device(dn, kind, model, dict(nets), w, l))
    if ports is None:
        fail(f"{path}: no subcircuit {name}")
    return ports, devices


# ---------------------------------------------------------------------------------------
# devices from Magic's generators
# ---------------------------------------------------------------------------------------
class Template:
    """One generated device, normalised: diffusion centred on x = 0, its bottom at y = 0,
    gate contact on top."""


def dev_key(model, w, l):
    return f"{model.split('__')[1]}_w{nm(w)}_l{nm(l)}"


def magic_devices(keys, workdir):
    """Run Magic once to generate every (model, w, l) in keys; returns {key: gds path}."""
    os.makedirs(workdir, exist_ok=True)
    tcl = ["proc mk {name type args} {", "  load $name", "  box values 0 0 0 0",
           "  eval magic::gencell sky130::$type ${name}_i $args", "  select top cell",
           "  gds write $name.gds", "}"]
    for key, (model, w, l) in sorted(keys.items()):
        if model == CAP_MODEL:
            # the generator's own minimum is 2 um; the kit's rule (capm.1) is 1 um
            tcl.append(f"mk {key} {model} w {w:.3f} l {l:.3f} wmin 1 lmin 1 guard 0")
        else:
            # one finger, gate contact on top only, no metal: the wiring is drawn here
            tcl.append(f"mk {key} {model} w {w:.3f} l {l:.3f} nf 1 m 1 guard 0 topc 1 botc 0 "
                       f"viasrc 0 viadrn 0 viagate 0 full_metal 0")
    tcl.append("quit -noprompt")
    script = os.path.join(workdir, "devices.tcl")
    with open(script, "w") as f:
        f.write("\n".join(tcl) + "\n")
    for key in keys:
        p = os.path.join(workdir, key + ".gds")
        if os.path.exists(p):
            os.remove(p)
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(workdir, "magic.log"), "w") as log:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"],
                           cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=600)
    out = {}
    for key in keys:
        p = os.path.join(workdir, key + ".gds")
        if r.returncode != 0 or not os.path.exists(p):
            fail(f"Magic did not generate {key} (see {workdir}/magic.log)")
        out[key] = p
    return out


def boxes_of(cell, layout, layer):
    li = layout.find_layer(*LAY[layer])
    if li is None:
        return []
    return [s.box for s in cell.each_shape(li) if s.is_box()] + \
           [s.polygon.bbox() for s in cell.each_shape(li) if s.is_polygon()]


def load_template(main, key, gds):
    """Copies the generated device into `main` as cell `key`, normalised; returns a
    Template with its terminal geometry."""
    src = db.Layout()
    src.read(gds)
    if src.dbu != main.dbu:
        fail(f"{gds}: dbu {src.dbu}")
    top = src.top_cell()
    top.flatten(True)
    cell = main.create_cell(key)
    t = Template()
    t.key = key
    diff = boxes_of(top, src, "diff")
    if key.startswith("cap"):
        m3 = boxes_of(top, src, "met3")
        ref = m3[0]
        for b in m3[1:]:
            ref = ref + b
        dx, dy = -ref.center().x, -ref.bottom
    else:
        if len(diff) != 1:
            fail(f"{key}: expected one diffusion, found {len(diff)}")
        dx, dy = -diff[0].center().x, -diff[0].bottom
    tr = db.Trans(dx, dy)
    for li in src.layer_indexes():
        info = src.get_info(li)
        mi = main.layer(info.layer, info.datatype)
        for s in top.each_shape(li):
            if s.is_text():
                continue
            cell.shapes(mi).insert(s.polygon.transformed(tr) if s.is_polygon() else
                                   s.box.transformed(tr) if s.is_box() else
                                   s.path.transformed(tr))
    t.cell = cell

    def lb(layer):
        return [b.transformed(tr) for b in boxes_of(top, src, layer)]

    if key.startswith("cap"):
        t.kind = "c"
        m3 = lb("met3")
        t.m3 = m3[0]
        for b in m3[1:]:
            t.m3 += b
        m4 = sorted(lb("met4"), key=lambda b: b.left)
        if len(m4) != 2:
            fail(f"{key}: expected two met4 plates")
        t.m4_top, t.m4_bot = m4     # left: top plate (capm); right: bottom plate's via3 strap
        t.capm = lb("capm")[0]
        want = sorted(int(v) for v in re.findall(r"_[wl](\d+)", key))
        if sorted((t.capm.width(), t.capm.height())) != want:
            fail(f"{key}: Magic drew a {t.capm.width()} x {t.capm.height()} nm MIM")
        t.bbox = t.m3
        t.xl, t.xr = t.m3.left, t.m3.right
        t.height = t.m3.height()
        return t
    d = lb("diff")[0]
    t.xl, t.xr, t.wtop = d.left, d.right, d.top
    poly = lb("poly")
    licon = lb("licon")
    li = lb("li1")
    glicon = [b for b in licon if b.bottom >= d.top]
    if not glicon:
        fail(f"{key}: no gate contact above the diffusion")
    t.gate_licon = glicon[0]
    for b in glicon[1:]:
        t.gate_licon += b
    gli = [b for b in li if b.bottom >= d.top]
    sdli = sorted([b for b in li if b.bottom < d.top], key=lambda b: b.left)
    if len(gli) != 1 or len(sdli) != 2:
        fail(f"{key}: unexpected li1 ({len(gli)} gate, {len(sdli)} S/D pieces)")
    t.gate_li = gli[0]
    t.sd_li = sdli                          # left, right
    gc = t.gate_li.center()
    t.gate_mcon = db.Box(gc.x - 85, t.gate_li.bottom, gc.x + 85, t.gate_li.bottom + 170)
    t.gate_pad = t.gate_mcon.enlarged(30, 60)
    t.gate_edge = max(t.gate_pad.top, max(b.top for b in poly))
    t.sd_bottom = min(b.bottom for b in sdli)
    return t


# ---------------------------------------------------------------------------------------
# the drawing
# ---------------------------------------------------------------------------------------
class Pin:
    """A net's point of contact in a channel (x, side 'top'/'bottom' of the channel) or on
    a rail."""

    def __init__(self, net, x, y0, kind, owner):
        self.net, self.x, self.y0, self.kind, self.owner = net, x, y0, kind, owner


class Row:
    pass


class Gen:
    def __init__(self, spice, out, workdir, verbose=False):
        self.spice, self.out, self.workdir, self.verbose = spice, out, workdir, verbose
        self.ports, self.devices = read_subckt(spice, CELL)
        self.by_name = {d.name: d for d in self.devices}
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(CELL)
        self.L = {k: self.ly.layer(*v) for k, v in LAY.items()}
        self.probes = []        # (net, layer, point, what) for the connectivity check

    # -- shapes
    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        if any(int(v) % 5 for v in (x0, y0, x1, y1)):
            fail(f"{layer} box off the 5 nm grid: {x0} {y0} {x1} {y1}")
        self.top.shapes(self.L[layer]).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))

    def cbox(self, layer, cx, cy, hx, hy):
        self.box(layer, cx - hx, cy - hy, cx + hx, cy + hy)

    # -- placement
    def place(self):
        used = set()
        keys = {}
        self.rows = []
        for (rname, kind, rail, flip, items) in ROWS:
            row = Row()
            row.name, row.kind, row.rail, row.flip = rname, kind, rail, flip
            row.items = []
            first_l = None
            for it in items:
                if it == "TAP" or it.startswith("GAP:"):
                    if it == "TAP" and kind == "c":
                        fail(f"row {rname}: a capacitor row has no taps")
                    row.items.append((it, None, False))
                    continue
                if it.startswith("DUMMY:"):
                    if kind == "c":
                        fail(f"row {rname}: a capacitor row has no dummies")
                    row.items.append((it, None, False))
                    continue
                name, _, opt = it.partition("/")
                if name not in self.by_name:
                    fail(f"row {rname}: {name} is not a device of {CELL}")
                if name in used:
                    fail(f"row {rname}: {name} placed twice")
                used.add(name)
                d = self.by_name[name]
                if d.kind != kind:
                    fail(f"row {rname} holds {kind}-devices; {name} is {d.kind}")
                if kind == "c" and (it == "TAP" or opt):
                    fail(f"row {rname}: a capacitor row holds only MIMs and GAPs")
                if first_l is None:
                    first_l = d.l
                keys[dev_key(d.model, d.w, d.l)] = (d.model, d.w, d.l)
                row.items.append((name, d, opt == "s"))
            row.first_l = first_l or 0.15
            if (kind == "c") != (rail is None):
                fail(f"row {rname}: a capacitor row has no rail, and every other row one")
            for it, d, _ in row.items:
                if it.startswith("DUMMY:"):
                    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
                    w = float(it.split(":")[1])
                    keys[dev_key(model, w, row.first_l)] = (model, w, row.first_l)
            self.rows.append(row)
        missing = [d.name for d in self.devices if d.name not in used]
        if missing:
            fail("devices of the schematic not placed: " + " ".join(missing))
        gds = magic_devices(keys, self.workdir)
        self.tpl = {k: load_template(self.ly, k, p) for k, p in gds.items()}

        # x placement, row-local
        for row in self.rows:
            x = 0              # right edge of the last diffusion, plus any GAP
            prev = None        # "tap" or "dev"
            row.placed = []    # dicts
            for it, d, swap in row.items:
                if it.startswith("GAP:"):
                    x += nm(it.split(":")[1])
                    continue
                if it == "TAP":
                    w = 410
                    x += DIFF_GAP if prev else 0
                    cx = x + w // 2
                    row.placed.append({"what": "tap", "x": cx, "xl": cx - w // 2, "xr": cx + w // 2})
                    x += w
                    prev = "tap"
                    continue
                if row.kind == "c":
                    t = self.tpl[dev_key(d.model, d.w, d.l)]
                    x += CAP_GAP if prev else 0
                    cx = x - t.xl
                    row.placed.append({"what": "cap", "name": d.name, "t": t, "x": cx, "nets": d.nets,
                                       "xl": cx + t.xl, "xr": cx + t.xr})
                    x = cx + t.xr
                    prev = "cap"
                    continue
                if it.startswith("DUMMY:"):
                    model = "sky130_fd_pr__nfet_01v8" if row.kind == "n" else "sky130_fd_pr__pfet_01v8"
                    t = self.tpl[dev_key(model, float(it.split(":")[1]), row.first_l)]
                    nets = {"d": row.rail, "g": row.rail, "s": row.rail, "b": row.rail}
                    name = f"dummy_{row.name}_{len(row.placed)}"
                else:
                    t = self.tpl[dev_key(d.model, d.w, d.l)]
                    nets = d.nets
                    name = d.name
                x += (DIFF_GAP if prev == "tap" else DEV_GAP) if prev else 0
                cx = x - t.xl
                left, right = ("s", "d") if swap else ("d", "s")
                row.placed.append({"what": "dev", "name": name, "t": t, "x": cx, "nets": nets,
                                   "left": left, "right": right, "xl": cx + t.xl, "xr": cx + t.xr,
                                   "dummy": d is None})
                x = cx + t.xr
                prev = "dev"
            row.width = x
            # taps near every diffusion
            taps = [p["x"] for p in row.placed if p["what"] == "tap"]
            for p in row.placed:
                if p["what"] == "dev" and (not taps or min(abs(p["x"] - tx) for tx in taps) > TAP_EVERY):
                    fail(f"row {row.name}: {p['name']} is more than {TAP_EVERY / 1000} um from a tap")
            row.sd_edge = SD_EDGE
            if row.kind == "c":
                caps = [p for p in row.placed if p["what"] == "cap"]
                if not caps:
                    fail(f"row {row.name} is empty")
                row.wmax = max(p["t"].height for p in caps)
                row.gate_edge = row.wmax + CAP_EXIT + 250 + 300
                row.sd_edge = CAP_SD_EDGE
                continue
            devs = [p for p in row.placed if p["what"] == "dev"]
            if not devs:
                fail(f"row {row.name} holds no device")
            row.gate_edge = max(p["t"].gate_edge for p in devs)
            row.wmax = max(p["t"].wtop for p in devs)
        # centre the rows on one axis
        width = max(r.width for r in self.rows)
        for row in self.rows:
            row.x0 = (width - row.width) // 2
            for p in row.placed:
                for k in ("x", "xl", "xr"):
                    p[k] += row.x0
        self.width = width

    # -- pins
    def collect_pins(self):
        """Row-local pins: gate pins on the gate side, S/D pins on the S/D side (those on
        the rail's net drop onto the rail)."""
        self.rail_nets = collections.defaultdict(list)    # net -> rows
        for ri, row in enumerate(self.rows):
            row.gate_pins, row.sd_pins, row.rail_x = [], [], []
            if row.kind == "c":
                for p in row.placed:
                    t = p["t"]
                    top_x = p["x"] + t.m4_top.center().x
                    row.gate_pins.append(Pin(p["nets"]["t"], top_x, t.height + CAP_EXIT, "top", p))
                    row.sd_pins.append(Pin(p["nets"]["c"], p["x"], -CAP_TAB + 200, "bottom", p))
                continue
            self.rail_nets[row.rail].append(ri)
            for p in row.placed:
                if p["what"] == "tap":
                    continue
                t, nets = p["t"], p["nets"]
                if row.kind == "n" and nets["b"] != "VSS":
                    fail(f"{p['name']}: NMOS bulk {nets['b']}: the substrate is VSS")
                if row.kind == "p" and nets["b"] != row.rail:
                    fail(f"{p['name']}: PMOS bulk {nets['b']} in row {row.name}, whose n-well is {row.rail}")
                gx = p["x"] + t.gate_mcon.center().x
                row.gate_pins.append(Pin(nets["g"], gx, t.gate_pad.center().y, "gate", p))
                for side, li in zip((p["left"], p["right"]), t.sd_li):
                    sx = p["x"] + li.center().x
                    net = nets[side]
                    if net == row.rail:
                        row.rail_x.append((sx, p, li))
                    else:
                        row.sd_pins.append(Pin(net, sx, (XPAD[0] + XPAD[1]) // 2, "sd", (p, li)))

    # -- vertical stack
    def stack(self):
        """Channels: channel i lies above row i (channel n below the last row). Returns the
        pins of each channel with their side, before y is known."""
        n = len(self.rows)
        self.channels = [{"top": [], "bottom": [], "i": i} for i in range(n + 1)]
        for ri, row in enumerate(self.rows):
            up, down = (row.sd_pins, row.gate_pins) if row.flip else (row.gate_pins, row.sd_pins)
            # pins on the row's upper side go to channel ri (they are its bottom side)
            for pin in up:
                self.channels[ri]["bottom"].append(pin)
            for pin in down:
                self.channels[ri + 1]["top"].append(pin)

    # -- trunks
    def plan_trunks(self):
        """A net whose pins sit in more than one channel, or on rails as well, gets a met3
        trunk; an edge net gets one to the top edge. Supplies (rail nets) get one at each end
        of the block, so that they load both halves alike. Pairs and mirror nets get trunks
        mirror-symmetric about the mean of their ideal places; others go as near their pins'
        median as the trunks already placed allow."""
        places = collections.defaultdict(set)    # net -> set of ("ch", i) / ("rail", ri) / ("edge", 0)
        xs = collections.defaultdict(list)
        for ch in self.channels:
            for side in ("top", "bottom"):
                for pin in ch[side]:
                    places[pin.net].add(("ch", ch["i"]))
                    xs[pin.net].append(pin.x)
        for net, rows in self.rail_nets.items():
            for ri in rows:
                places[net].add(("rail", ri))
        self.trunk_nets = {net: pl for net, pl in places.items() if len(pl) > 1}
        for net in EDGE_NETS:
            if net not in places:
                fail(f"edge net {net} has no pin")
            self.trunk_nets[net] = set(places[net]) | {("edge", 0)}
        # span in levels: the edge at -1, channel i at 2i, row i at 2i + 1
        span = {}
        for net, pl in self.trunk_nets.items():
            lv = [2 * i if k == "ch" else 2 * i + 1 if k == "rail" else -1 for k, i in pl]
            span[net] = (min(lv), max(lv))
        self.span = span
        self.trunk_x = {}
        placed = []
        matched, mirror = {}, {}
        for a, b in PAIRS:
            if a in self.trunk_nets and b in self.trunk_nets:
                matched[a], matched[b] = b, a
        for a, b in MIRRORS:
            if a in self.trunk_nets and b in self.trunk_nets:
                mirror[a], mirror[b] = b, a
        # (a capacitor row counts wider: no trunk comes within 1.2 um of a plate)
        xmin = min(r.x0 - (CAP_KEEP - 600 if r.kind == "c" else 0) for r in self.rows)
        xmax = max(r.x0 + r.width + (CAP_KEEP - 600 if r.kind == "c" else 0) for r in self.rows)
        # supplies at both ends, outside the rows
        supplies = [n for n in self.trunk_nets if n in self.rail_nets]
        for k, net in enumerate(sorted(supplies, key=lambda n: (-len(self.rail_nets[n]), n))):
            d = 600 + k * TRUNK_PITCH
            self.trunk_x[net] = [(xmin - d) // 10 * 10, (xmax + d) // 10 * 10]
            placed += [(x, net) for x in self.trunk_x[net]]
        ideal = {}
        for net in self.trunk_nets:
            v = sorted(xs[net]) or [(xmin + xmax) // 2]
            ideal[net] = (v[(len(v) - 1) // 2] + v[len(v) // 2]) // 20 * 10

        plates = [(2 * ri + 1, min(p["xl"] for p in r.placed), max(p["xr"] for p in r.placed))
                  for ri, r in enumerate(self.rows) if r.kind == "c"]

        def free(x, net):
            a, b = span[net]
            for lv, c0, c1 in plates:
                if a <= lv <= b and c0 - CAP_KEEP < x < c1 + CAP_KEEP:
                    return False
            for (x2, n2) in placed:
                a2, b2 = span[n2]
                keep = PAIR_KEEP if (n2 in matched) != (net in matched) else TRUNK_PITCH
                if not (b < a2 or b2 < a) and abs(x - x2) < keep:
                    return False
            return True

        def crowd(x, net):
            a, b = span[net]
            pen = 0
            for (x2, n2) in placed:
                a2, b2 = span[n2]
                if not (b < a2 or b2 < a):
                    # weighted by how many channels and rows the two run side by side
                    pen += max(0, TRUNK_PREF - abs(x - x2)) * min(min(b, b2) - max(a, a2) + 1, 4)
            return pen // 2

        def best(net, target):
            cands = {target}
            for (x2, n2) in placed:
                for k in (TRUNK_PITCH, PAIR_KEEP, TRUNK_PREF):
                    cands.add(x2 + k)
                    cands.add(x2 - k)
            ok = [c for c in cands if xmin <= c <= xmax and free(c, net)] or \
                [c for c in cands if free(c, net)]
            return min(ok, key=lambda c: (abs(c - target) + crowd(c, net), c))

        mate = dict(mirror)
        mate.update(matched)
        # a net whose pins mirror onto themselves (a gate of devices on both halves, or of a
        # device on the axis) gets its trunk on the axis, or two mirrored trunks
        axis = (xmin + xmax) // 20 * 10

        def self_mirror(net):
            v = sorted(xs[net])
            return bool(v) and all(abs((a - axis) + (b - axis)) <= 10 for a, b in zip(v, reversed(v)))
        for net in sorted(self.trunk_nets, key=lambda n: (-(span[n][1] - span[n][0]), n)):
            if net in self.trunk_x or net in mate or not self_mirror(net):
                continue
            if free(axis, net):
                self.trunk_x[net] = [axis]
                placed.append((axis, net))
                continue
            for d in range(TRUNK_PITCH // 2, xmax - axis + 20 * TRUNK_PITCH, 10):
                if free(axis - d, net) and free(axis + d, net) and 2 * d >= TRUNK_PITCH:
                    self.trunk_x[net] = [axis - d, axis + d]
                    placed += [(axis - d, net), (axis + d, net)]
                    break
        order = sorted((n for n in self.trunk_nets if n not in self.trunk_x),
                       key=lambda n: (n not in matched, n not in mirror, -(span[n][1] - span[n][0]), n))
        for net in order:
            if net in self.trunk_x:
                continue
            if net in mate:
                other = mate[net]
                axis = (ideal[net] + ideal[other]) // 20 * 10
                half = max(abs(ideal[net] - ideal[other]) // 2, TRUNK_PITCH // 2)
                sgn = 1 if ideal[net] >= ideal[other] else -1
                # the nearest mirror places that are free for both
                for k in range(0, 2 * (xmax - xmin) // 10 + 400):
                    hit = None
                    for d in (half + k * 10, half - k * 10):
                        if d < TRUNK_PITCH // 2:
                            continue
                        xa, xb = (axis + sgn * d) // 10 * 10, (axis - sgn * d) // 10 * 10
                        if free(xa, net) and free(xb, other):
                            hit = (xa, xb)
                            break
                    if hit:
                        break
                else:
                    fail(f"no symmetric trunk places for {net}/{other}")
                xa, xb = hit
                self.trunk_x[net], self.trunk_x[other] = [xa], [xb]
                placed += [(xa, net), (xb, other)]
            else:
                x = best(net, ideal[net])
                self.trunk_x[net] = [x]
                placed.append((x, net))

    # -- channel routing
    def route_channels(self):
        pairmate = {}
        for a, b in PAIRS + MIRRORS:
            pairmate[a], pairmate[b] = b, a
        for ch in self.channels:
            nets = collections.defaultdict(lambda: {"xs": [], "top": [], "bottom": []})
            for side in ("top", "bottom"):
                for pin in ch[side]:
                    nets[pin.net]["xs"].append(pin.x)
                    nets[pin.net][side].append(pin)
            for net in list(nets):
                if net in self.trunk_nets and ("ch", ch["i"]) in self.trunk_nets[net]:
                    nets[net]["trunk"] = self.trunk_x[net]
            iv = {}
            for net, v in nets.items():
                lo = min(v["xs"]) - V1_PAD_M2[0]
                hi = max(v["xs"]) + V1_PAD_M2[0]
                for tx in v.get("trunk", []):
                    lo = min(lo, tx - V2_PAD_M2[0])
                    hi = max(hi, tx + V2_PAD_M2[0])
                iv[net] = (lo, hi)
            # vertical constraints: a top stub over a bottom stub of another net at a close x
            above = collections.defaultdict(set)    # net -> nets that must lie below it
            for tp in ch["top"]:
                for bp in ch["bottom"]:
                    if tp.net != bp.net and abs(tp.x - bp.x) < STUB_CLEAR:
                        above[tp.net].add(bp.net)
            below_of = collections.defaultdict(set)
            for a, bs in above.items():
                for b in bs:
                    below_of[b].add(a)
            tracks = []
            unplaced = set(nets)
            while unplaced:
                ready = sorted([n for n in unplaced if not (below_of[n] & unplaced)],
                               key=lambda n: (iv[n][0], n))
                if not ready:
                    fail(f"channel {ch['i']}: cyclic vertical constraints among "
                         + " ".join(sorted(unplaced)) + " (change the placement)")
                track = []

                def fits(n):
                    return all(iv[n][0] >= iv[o][1] + M2_SPACE or iv[o][0] >= iv[n][1] + M2_SPACE
                               for o in track)
                for n in ready:
                    if n in track:
                        continue
                    m = pairmate.get(n)
                    if m in nets and (m in unplaced or m in track):
                        # a pair goes in together, or waits; alone only when it cannot wait
                        if m in unplaced and m in ready and m not in track and fits(n):
                            track.append(n)
                            if fits(m):
                                track.append(m)
                            else:
                                track.pop()
                        continue
                    if fits(n):
                        track.append(n)
                if not track:
                    # pairs that could not go in together: place the first alone
                    track.append(ready[0])
                for n in track:
                    unplaced.discard(n)
                tracks.append(track)
            ch["nets"], ch["iv"], ch["tracks"] = nets, iv, tracks
            ch["ntracks"] = len(tracks)

    # -- y placement
    def place_y(self):
        """Channel heights from their track counts, rows between them, wells apart."""
        n = len(self.rows)
        y = 0
        for i in range(n + 1):
            ch = self.channels[i]
            h = 2 * TRACK_MARGIN + max(ch["ntracks"] - 1, 0) * TRACK_PITCH if ch["ntracks"] else 0
            if 0 < i < n:
                h = max(h, self.min_gap(self.rows[i - 1], self.rows[i]), 2 * TRACK_MARGIN)
            ch["ytop"], ch["ybot"] = y, y - h
            y -= h
            if i == n:
                break
            row = self.rows[i]
            # the row's upper extent sits at the channel's bottom
            up_ext = -row.sd_edge if row.flip else row.gate_edge
            row.y0 = y - up_ext if not row.flip else y + row.sd_edge
            dn_ext = row.gate_edge if row.flip else -row.sd_edge
            y = row.y0 - dn_ext if not row.flip else row.y0 - row.gate_edge
        self.ybot = y
        for ch in self.channels:
            ch["ys"] = [ch["ytop"] - TRACK_MARGIN - k * TRACK_PITCH for k in range(ch["ntracks"])]

    def well_box(self, row):
        """Row-local n-well of a PMOS row (covers Magic's own wells of its devices)."""
        xl = min(p["xl"] for p in row.placed) - 310
        xr = max(p["xr"] for p in row.placed) + 310
        return (xl, -310, xr, row.gate_edge + 150)

    def reach(self, row, side):
        """How far the row's n-well (PMOS) or n-diffusion (NMOS) reaches beyond its metal
        edge on `side` ("gate" or "sd"); negative when it stays inside."""
        if row.kind == "p":
            x0, lo, x1, hi = self.well_box(row)
        else:
            lo, hi = 0, row.wmax
        return hi - row.gate_edge if side == "gate" else row.sd_edge - lo

    def min_gap(self, a, b):
        """Smallest channel between rows a (above) and b (below) that keeps n-wells of
        different nets 1.27 um apart and n-diffusion 0.34 um from an n-well."""
        sa = "gate" if a.flip else "sd"       # a's lower side
        sb = "sd" if b.flip else "gate"       # b's upper side
        if a.kind == "c" or b.kind == "c":
            return 0
        if a.kind == "p" and b.kind == "p":
            need = WELL_SPACE
        elif a.kind != b.kind:
            need = NWELL_NDIFF
        else:
            return 0
        return max(0, need + self.reach(a, sa) + self.reach(b, sb))

    def gy(self, row, y):
        return row.y0 - y if row.flip else row.y0 + y

    # -- drawing
    def draw_cap(self, row, p):
        t = p["t"]
        self.top.insert(db.CellInstArray(t.cell.cell_index(), db.Trans(0, row.flip, p["x"], row.y0)))
        # bottom plate: a met3 tab below it, with via2 and via1 stacked in the tab
        xb, yb = p["x"], -CAP_TAB + 200
        self.rbox(row, "met3", xb - 250, -CAP_TAB, xb + 250, 10)
        self.rcbox(row, "via2", xb, yb, 100, 100)
        self.rcbox(row, "met2", xb, yb, 185, 140)
        self.rcbox(row, "via", xb, yb, 75, 75)
        self.rcbox(row, "met1", xb, yb, *V1_PAD_M1)
        self.probes.append((p["nets"]["c"], "met3", (xb, self.gy(row, yb)), p["name"] + ".c"))
        # top plate: met4 up and out 1.25 um beyond the plate, via3, then down to met1
        m4 = t.m4_top.moved(p["x"], 0)
        xt, yt = m4.center().x, t.height + CAP_EXIT
        self.rbox(row, "met4", xt - 200, m4.top - 200, xt + 200, yt + 250)
        self.rcbox(row, "via3", xt, yt, 100, 100)
        self.rcbox(row, "met3", xt, yt, 250, 250)
        self.rcbox(row, "via2", xt, yt, 100, 100)
        self.rcbox(row, "met2", xt, yt, 185, 140)
        self.rcbox(row, "via", xt, yt, 75, 75)
        self.rcbox(row, "met1", xt, yt, *V1_PAD_M1)
        self.probes.append((p["nets"]["t"], "met4", (m4.center().x, self.gy(row, m4.center().y)),
                            p["name"] + ".t"))

    def rcbox(self, row, layer, cx, cy, hx, hy):
        self.rbox(row, layer, cx - hx, cy - hy, cx + hx, cy + hy)

    def draw(self):
        for row in self.rows:
            if row.kind == "c":
                for p in row.placed:
                    self.draw_cap(row, p)
                continue
            for p in row.placed:
                if p["what"] == "dev":
                    t = p["t"]
                    tr = db.Trans(0, row.flip, p["x"], row.y0)
                    self.top.insert(db.CellInstArray(t.cell.cell_index(), tr))
                    # gate contact up to met1
                    m = t.gate_mcon.moved(p["x"], 0)
                    self.rbox(row, "mcon", m.left, m.bottom, m.right, m.top)
                    g = t.gate_pad.moved(p["x"], 0)
                    self.rbox(row, "met1", g.left, g.bottom, g.right, g.top)
                    self.probes.append((p["nets"]["g"], "li1",
                                        (m.center().x, self.gy(row, m.center().y)), p["name"] + ".g"))
                    for side, li in zip((p["left"], p["right"]), t.sd_li):
                        c = li.center().x + p["x"]
                        net = p["nets"][side]
                        self.probes.append((net, "li1", (c, self.gy(row, li.center().y)),
                                            f"{p['name']}.{side}"))
                        if net == row.rail:
                            self.rbox(row, "li1", c - 85, RAIL_MCON[0], c + 85, li.bottom + 10)
                            self.rbox(row, "mcon", c - 85, RAIL_MCON[0], c + 85, RAIL_MCON[1])
                        else:
                            self.rbox(row, "li1", c - 85, XMCON[0], c + 85, li.bottom + 10)
                            self.rbox(row, "mcon", c - 85, XMCON[0], c + 85, XMCON[1])
                            self.rbox(row, "met1", c - 115, XPAD[0], c + 115, XPAD[1])
                else:
                    self.draw_tap(row, p["x"])
            # rail
            x0 = min(p["xl"] for p in row.placed) - 200
            x1 = max(p["xr"] for p in row.placed) + 200
            for net in [row.rail]:
                for tx in self.trunk_x.get(net, []):
                    x0 = min(x0, tx - 300)
                    x1 = max(x1, tx + 300)
            row.rail_span = (x0, x1)
            self.rbox(row, "met1", x0, RAIL[0], x1, RAIL[1])
            # one implant band over each run of devices between taps (Magic's per-device
            # implants would leave gaps under 0.38 um between neighbours)
            run = []
            for p in row.placed + [{"what": "tap"}]:
                if p["what"] == "dev":
                    run.append(p)
                elif run:
                    top = max(q["t"].wtop for q in run) + 125
                    self.rbox(row, "nsdm" if row.kind == "n" else "psdm",
                              run[0]["xl"] - 125, -125, run[-1]["xr"] + 125, top)
                    run = []
            # well and implant cover for a PMOS row
            if row.kind == "p":
                wx0, wy0, wx1, wy1 = self.well_box(row)
                self.rbox(row, "nwell", wx0, wy0, wx1, wy1)
        self.draw_channels()
        self.equalise_stubs()
        self.draw_trunks()

    def rbox(self, row, layer, x0, y0, x1, y1):
        self.box(layer, x0, self.gy(row, y0), x1, self.gy(row, y1))

    def draw_tap(self, row, x):
        self.rbox(row, "tap", x - 205, 0, x + 205, 410)
        self.rbox(row, "licon", x - 85, 120, x + 85, 290)
        self.rbox(row, "li1", x - 85, RAIL_MCON[0], x + 85, 370)
        self.rbox(row, "mcon", x - 85, RAIL_MCON[0], x + 85, RAIL_MCON[1])
        self.rbox(row, "psdm" if row.kind == "n" else "nsdm", x - 330, -125, x + 330, 535)
        self.probes.append((row.rail, "li1", (x, self.gy(row, 205)), f"tap {row.name}"))

    def draw_channels(self):
        self.track_y = {}     # (channel, net) -> y
        for ch in self.channels:
            for k, track in enumerate(ch["tracks"]):
                yk = ch["ys"][k]
                for net in track:
                    self.track_y[(ch["i"], net)] = yk
                    lo, hi = ch["iv"][net]
                    self.box("met2", lo + V1_PAD_M2[0] - 70 if False else lo, yk - TRACK_W // 2,
                             hi, yk + TRACK_W // 2)
                    v = ch["nets"][net]
                    pads = []
                    vias = []
                    for side in ("top", "bottom"):
                        for pin in sorted(v[side], key=lambda p: p.x):
                            # a top and a bottom stub of one net close together share a via
                            # (via.2: 0.17 um between vias); their met1 pads are joined
                            near = [x for x in vias if abs(x - pin.x) < 320]
                            self.draw_stub(ch, side, pin, yk, via=not near)
                            for x in near:
                                self.box("met1", min(x, pin.x) - V1_PAD_M1[0], yk - V1_PAD_M1[1],
                                         max(x, pin.x) + V1_PAD_M1[0], yk + V1_PAD_M1[1])
                            if not near:
                                vias.append(pin.x)
                            pads.append((pin.x - V1_PAD_M2[0], pin.x + V1_PAD_M2[0], V1_PAD_M2[1]))
                    for tx in v.get("trunk", []):
                        self.cbox("via2", tx, yk, 100, 100)
                        self.cbox("met2", tx, yk, *V2_PAD_M2)
                        pads.append((tx - V2_PAD_M2[0], tx + V2_PAD_M2[0], V2_PAD_M2[1]))
                    # fill the notch between two pads of the track closer than the spacing
                    pads.sort()
                    for (a0, a1, ah), (b0, b1, bh) in zip(pads, pads[1:]):
                        if a1 < b0 < a1 + M2_SPACE:
                            h = min(ah, bh)
                            self.box("met2", a1 - 10, yk - h, b0 + 10, yk + h)

    def equalise_stubs(self):
        """A matched pair on two tracks of one channel: the stubs of the net on the nearer
        track are drawn on (met1, no via) to the other's track, so both nets carry stubs of
        the same length; skipped where another net's stub comes too close."""
        self.extensions = 0
        for ch in self.channels:
            for a, b in PAIRS:
                if (ch["i"], a) not in self.track_y or (ch["i"], b) not in self.track_y:
                    continue
                ya, yb = self.track_y[(ch["i"], a)], self.track_y[(ch["i"], b)]
                if ya == yb:
                    continue
                for side in ("top", "bottom"):
                    # bottom pins reach up: the lower track's stubs are the shorter ones
                    if side == "bottom":
                        short, y_to = (a, yb) if ya < yb else (b, ya)
                    else:
                        short, y_to = (a, yb) if ya > yb else (b, ya)
                    other_side = "top" if side == "bottom" else "bottom"
                    for pin in ch["nets"][short][side]:
                        clash = False
                        for n2, v2 in ch["nets"].items():
                            if n2 == short:
                                continue
                            y2 = self.track_y[(ch["i"], n2)]
                            for p2 in v2[other_side]:
                                if abs(p2.x - pin.x) < STUB_CLEAR:
                                    # p2's stub runs from its edge to y2
                                    if (side == "bottom" and y2 < y_to + TRACK_PITCH) or \
                                       (side == "top" and y2 > y_to - TRACK_PITCH):
                                        clash = True
                        if clash:
                            continue
                        y0 = self.track_y[(ch["i"], short)]
                        self.box("met1", pin.x - STUB_W // 2, y0, pin.x + STUB_W // 2, y_to)
                        self.cbox("met1", pin.x, y_to, *V1_PAD_M1)
                        self.extensions += 1

    def draw_stub(self, ch, side, pin, yk, via=True):
        """From the pin's pad at the channel's edge to its track: met1, then via1."""
        row = self.rows[ch["i"] - 1] if side == "top" else self.rows[ch["i"]]
        y_start = self.gy(row, pin.y0)
        x = pin.x
        self.box("met1", x - STUB_W // 2, y_start, x + STUB_W // 2, yk)
        self.cbox("met1", x, yk, *V1_PAD_M1)
        if via:
            self.cbox("via", x, yk, 75, 75)
            self.cbox("met2", x, yk, *V1_PAD_M2)

    def trunk_ys(self, net):
        ys = []
        for k, i in self.trunk_nets[net]:
            if k == "ch":
                ys.append(self.track_y[(i, net)])
            elif k == "edge":
                ys.append(self.ytop - TRUNK_END)
            else:
                ys.append(self.gy(self.rows[i], (RAIL[0] + RAIL[1]) // 2))
        return ys

    def draw_trunks(self):
        self.ytop = self.channels[0]["ytop"]
        for net in self.trunk_nets:
            ys = self.trunk_ys(net)
            for tx in self.trunk_x[net]:
                for k, i in self.trunk_nets[net]:
                    if k != "rail":
                        continue
                    row = self.rows[i]
                    yr = self.gy(row, (RAIL[0] + RAIL[1]) // 2)
                    if not (row.rail_span[0] + 200 <= tx <= row.rail_span[1] - 200):
                        fail(f"trunk of {net} misses the rail of row {row.name}")
                    self.cbox("via", tx, yr, 75, 75)
                    self.cbox("met2", tx, yr, 185, 170)
                    self.cbox("via2", tx, yr, 100, 100)
                self.box("met3", tx - TRUNK_W // 2, min(ys) - TRUNK_END, tx + TRUNK_W // 2,
                         max(ys) + TRUNK_END)

    # -- ports
    def label_ports(self):
        self.port_at = {}
        for net in self.ports:
            if net in self.trunk_x:
                ys = self.trunk_ys(net)
                if net in EDGE_NETS:       # at the top edge, where the level above meets it
                    x, y, lay = self.trunk_x[net][0], self.ytop - 150, "met3"
                else:
                    x, y, lay = self.trunk_x[net][0], (min(ys) + max(ys)) // 20 * 10, "met3"
                self.cbox("met3.pin", x, y, TRUNK_W // 2, 150)
            elif net in self.rail_nets:
                row = self.rows[self.rail_nets[net][0]]
                x, y, lay = (row.rail_span[0] + 300), self.gy(row, (RAIL[0] + RAIL[1]) // 2), "met1"
                self.cbox("met1.pin", x, y, 150, 150)
            else:
                found = [(ch, k) for ch in self.channels for k, tr in enumerate(ch["tracks"]) if net in tr]
                if not found:
                    fail(f"port {net} has no wire in the drawing (no device uses it)")
                ch, k = found[0]
                lo, hi = ch["iv"][net]
                x, y, lay = (lo + hi) // 20 * 10, ch["ys"][k], "met2"
                self.cbox("met2.pin", x, y, 70, 70)
            self.top.shapes(self.L[lay + ".label"]).insert(db.Text(net, db.Trans(x, y)))
            self.port_at[net] = (lay, x, y)

    # -- checks on the drawing
    def check_connectivity(self):
        """Extracts the drawn wiring (li1 up to met3) and checks that every schematic net is
        one piece and no two nets touch."""
        flat = self.ly.dup()
        ftop = flat.cell(CELL)
        ftop.flatten(True)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, ftop, []))
        names = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm"]
        regs = {n: l2n.make_layer(flat.layer(*LAY[n]), n) for n in names}
        # via3 over a MIM's capm joins the top plate to met4, not the bottom plate (met3)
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
        seen = {}
        per_net = collections.defaultdict(set)
        for net, layer, (x, y), what in self.probes:
            n = l2n.probe_net(regs[layer], db.DPoint(x * 0.001, y * 0.001))
            if n is None:
                fail(f"no wire at {what} ({net})")
            key = n.cluster_id
            per_net[net].add(key)
            if key in seen and seen[key] != net:
                fail(f"short: {what} ({net}) touches {seen[key]}")
            seen[key] = net
        for net, lay_xy in self.port_at.items():
            lay, x, y = lay_xy
            n = l2n.probe_net(regs[lay], db.DPoint(x * 0.001, y * 0.001))
            if n is None or n.cluster_id not in per_net.get(net, {None}):
                if net in per_net:
                    fail(f"port label {net} is not on its net's wire")
        bad = {net: ks for net, ks in per_net.items() if len(ks) > 1}
        if bad:
            fail("nets not wired into one piece: " + ", ".join(f"{n} ({len(k)} pieces)" for n, k in sorted(bad.items())))
        nets = set()
        for d in self.devices:
            nets |= {v for k, v in d.nets.items() if k != "b"}
        unwired = sorted(n for n in nets if n not in per_net)
        if unwired:
            fail("nets not wired: " + " ".join(unwired))

    def run(self):
        self.place()
        self.collect_pins()
        self.stack()
        self.plan_trunks()
        self.route_channels()
        self.place_y()
        self.draw()
        self.label_ports()
        self.check_connectivity()
        if self.verbose:
            for ch in self.channels:
                print(f"channel {ch['i']}: y {ch['ytop'] / 1000:.2f} .. {ch['ybot'] / 1000:.2f}")
                for k, tr in enumerate(ch["tracks"]):
                    print(f"   track {k}: " + "  ".join(
                        f"{n}[{ch['iv'][n][0] / 1000:.2f},{ch['iv'][n][1] / 1000:.2f}]" for n in tr))
            for net in sorted(self.trunk_x):
                print(f"trunk {net}: x " + " ".join(f"{x / 1000:.2f}" for x in self.trunk_x[net]))
        # one cell: the devices' own cells stay as children (Magic's generated geometry)
        os.makedirs(os.path.dirname(self.out), exist_ok=True)
        self.ly.write(self.out)
        bb = self.top.dbbox()
        ntr = sum(ch["ntracks"] for ch in self.channels)
        print(f"{CELL}: {len(self.devices)} devices in {len(self.rows)} rows, "
              f"{len(self.trunk_x)} trunks, {ntr} tracks; "
              f"{bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2 -> {self.out}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--spice", default=os.path.join(ROOT, "cells", CELL + ".spice"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds", CELL + ".gds"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "layout"))
    ap.add_argument("-v", "--verbose", action="store_true", help="print channels and trunks")
    a = ap.parse_args()
    try:
        Gen(a.spice, a.out, a.work, a.verbose).run()
    except LayoutError as e:
        print(f"{CELL} layout: ERROR: {e}", file=sys.stderr)
        if os.path.exists(a.out):
            os.remove(a.out)
        sys.exit(1)


if __name__ == "__main__":
    main()
