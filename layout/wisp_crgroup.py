#!/usr/bin/env python3
"""wisp_crgroup layout generator: the drawn core of wisp.

Reads the subcircuit wisp_crgroup from cells/wisp_crgroup.spice (devices, sizes, nets, port
order), takes every MOS and MIM capacitor from Magic's sky130 device generators, places the
devices in rows from the placement spec below, wires every net as segments computed here, and
writes build/gds/wisp_crgroup.gds.

Structure (no router tool; every wire is a listed segment):
  - rows of devices, one kind (nfet or pfet) a row, each single finger with its gate contact
    on one side (the gate side) and its source/drain contacts taken out on li1 to the other
    side (the S/D side); a row may be flipped (gate side down), so that two rows share one
    channel for their gates or for their sources and drains;
  - a PMOS row is cut into well segments (WELL:NET), each with its own n-well, taps and rail,
    1.27 um apart where their nets differ;
  - a supply rail on metal 1 along each row segment's S/D side, with its taps (n-well taps
    to the well's net, substrate taps to VSS): sources on the rail's net drop onto it;
  - neighbouring devices whose facing source/drain are one net are joined on li1 across the
    gap (a series stack's inner node then takes no wire at all);
  - a channel between rows: each net that has pins there gets a horizontal metal-2 track
    (left-edge track assignment under the vertical constraints of the stubs); pins reach
    their track by a vertical metal-1 stub;
  - a net that spans several channels or rails gets one vertical metal-3 trunk, joined to
    its tracks by via2 and to its rails by via1/via2 stacks. Lines that leave the block (the
    data lines, the columns' bit lines and rails) run on such trunks to its top edge;
  - a MIM capacitor sits in a row: both of its plates are taken to the row's gate side (the
    bottom plate by a met3 tab, the top plate by met4 to a via stack 1.25 um beside it), and
    no other net's met3 comes within 1.2 um of it;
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
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "wisp_crgroup"
COLS = range(4)

# ---------------------------------------------------------------------------------------
# Placement spec. Rows from top to bottom. Each row: its name, device kind ("n" or "p"), the
# net of its (first) rail and n-well, whether it is flipped (gate side down), and its items,
# left to right:
#   NAME        a device of the schematic, drain on the left
#   NAME/s      the same, source on the left (mirrors it)
#   ...@REF     centred on device REF of a row above (the items before it pack against it,
#               those after it pack after it); ...@REF+X: X um to the right of REF
#   TAP         a well or substrate tap onto the rail
#   DUMMY:W     a dummy device of width W (um, L of the row's first device), every terminal on
#               the rail's net
#   GAP:X       X um of empty row
#   WELL:NET    (PMOS rows) a new n-well segment on NET, with its own rail and taps
# A MIM capacitor is an item like a device; both its plates leave on the row's gate side.
# ---------------------------------------------------------------------------------------


def slice_n(k):
    # one column's NMOS, mirror-symmetric about XQLk: the mirror swaps BUk with BBUk and BLk
    # with BBLk at once (XPMk <-> XPLk, XPDk <-> XPDBk), so each pair's lines meet the same
    # junctions, stubs and neighbours
    return [f"XPM{k}", f"XPD{k}", f"XQL{k}", f"XPDB{k}/s", f"XPL{k}/s"]


ROWS = [
    # the lines' devices on top: the columns' preset, link and lower equalisers, then the
    # chain, mirror-symmetric about its own axis (the mirror swaps DU with DUB and DL with
    # DLB at once). Sources and drains face the top edge, where the lines leave on met3.
    ("nq", "n", "VSS", True,
     ["TAP", "DUMMY:2"] + slice_n(0) + slice_n(1) + slice_n(2) + slice_n(3)
     + ["DUMMY:2", "TAP", "GAP:1", "DUMMY:1", "XFDL", "XSB0", "XFDU", "XS01", "XS00",
        "XS11/s", "XS10/s", "XFDUB/s", "XSB1/s", "XFDLB/s", "DUMMY:1", "TAP"]),
    # upper equalisers under their columns (their lines meet the row above in one channel),
    # the VDDM switches midway between columns (a dummy left of the first), the chain's top
    # switches under the chain
    ("pq", "p", "VDDA", True,
     ["TAP", "DUMMY:1@XQL0-2.5", "XQU0@XQL0"]
     + sum([[f"XV{k}P@XQL{k}+2.5", f"XQU{k + 1}@XQL{k + 1}"] for k in range(3)], [])
     + ["XV3P@XQL3+2.5", "TAP", "DUMMY:2@XS01", "XSTU@XS00", "XSTB/s@XS11", "DUMMY:2", "TAP"]),
    # GK's kick beside the equalisers (bootstrap drivers on VDDAK, the MIM), EQ's gates, EV's
    # drivers; the steering transmission gates under the chain, mirrored like it. The two rows
    # share one channel for their outputs
    ("pk", "p", "VDDAK", False,
     ["TAP", "XCB", "XKSP", "XKXD/s", "XKXC", "XGKR/s", "XRGP", "TAP",
      "WELL:VDDK", "TAP", "XEQIP", "XEQP2/s", "XEQP1", "XEQP0/s", "XE1P1", "XE1P0",
      "XEVP/s", "XEVBP", "TAP",
      "XB0P", "XU0P/s", "GAP:2", "XG01P", "XG00P/s", "XTUP/s", "XTUH@XS00", "XTBH/s", "XTBP",
      "XG11P", "XG10P/s", "GAP:2", "XU1P", "XB1P/s", "XIXUP", "XIXLP", "TAP"]),
    ("nk", "n", "VSS", True,
     ["TAP", "XKSN", "XKXB/s", "XKXA/s", "XGKC", "XGKB", "XGKA", "XRGN/s", "TAP",
      "XEQIN", "XEQN0", "XEQN1", "XEQN2", "XE1N1/s", "XE1N0", "XEVN/s", "XEVBN", "TAP",
      "XB0L/s", "XB0N", "XU0N/s", "XU0L", "XG01L/s", "XG01N", "XG00N/s", "XG00L",
      "XTUN@XS00", "XTBN/s", "XG11L/s", "XG11N", "XG10N/s", "XG10L", "XU1L/s", "XU1N",
      "XB1N/s", "XB1L", "XIXUN", "XIXLN", "TAP"]),
    # column power under the columns (NAND(COLF, CSk), its inverter, the VSSM switch), COLF,
    # the window and its delays; the PMOS row's gates sit on their NMOS partners' (one channel)
    ("nw", "n", "VSS", True,
     ["TAP"] + sum([[f"XV{k}A", f"XV{k}B", f"XV{k}E/s", f"XV{k}S"] for k in COLS], [])
     + ["XCFIN", "XCFN0/s", "XCFN1", "TAP", "XDBN1", "XDBN2", "XDBN3", "XDAN1", "XDAN2",
        "XDAN3", "XWN0/s", "XWN1", "XWN2/s", "TAP"]),
    ("pw", "p", "VDDK", False,
     ["TAP"] + sum([[f"XV{k}C@XV{k}A", f"XV{k}D/s", f"XV{k}F"] for k in COLS], [])
     + ["XCFIP@XCFIN", "XCFP0/s", "XCFP1/s", "TAP", "XDBP1", "XDBP2", "XDBP3", "XDAP1",
        "XDAP2", "XDAP3", "XWP0/s", "XWP1/s", "XWP2/s", "TAP"]),
    # the full-swing write's window, delays and drivers (they move in FSW writes only), and
    # the static complements of the mode and data
    ("nf", "n", "VSS", True,
     ["TAP", "XICRN", "XIFSN", "XFWN0/s", "XFWN1", "XFWN2/s",
      "XFAN1", "XFAN2", "XFAN3", "XFBN1", "XFBN2", "XFBN3", "XF3AN", "TAP",
      "XFL0A/s", "XFL0B", "XFU0A/s", "XFU0B@XS00", "XFU1B/s", "XFU1A", "XFL1B/s", "XFL1A",
      "TAP"]),
    ("pf", "p", "VDDK", False,
     ["TAP", "XICRP@XICRN", "XIFSP", "XFWP0/s", "XFWP1/s", "XFWP2/s",
      "XFAP1", "XFAP2", "XFAP3", "XFBP1", "XFBP2", "XFBP3", "XF3AP", "TAP",
      "XFL0C/s@XFL0A", "XFL0D/s", "XFU0C/s", "XFU0D/s", "XFU1D", "XFU1C", "XFL1D", "XFL1C",
      "TAP"]),
]

# matched line pairs: (net A, net B). Their trunks sit mirror-symmetric about the mean of
# their ideal places and their tracks share a track index in every channel where both are.
# The data lines' pairs also keep every other trunk PAIR_KEEP away.
DATA_PAIRS = [("DU", "DUB"), ("DL", "DLB")]
COLUMN_PAIRS = [(f"{a}{k}", f"{b}{k}") for k in COLS for a, b in (("BU", "BBU"), ("BL", "BBL"))]
PAIRS = DATA_PAIRS + COLUMN_PAIRS
PAIR_KEEP = 1400
DATA_ZONE = 1500      # the data lines' zone reaches this far beyond their outermost pins
ISO_TRACKS = 2        # tracks on each side of a data line that no other net shares with it
# nets that leave the block at its top edge on a met3 trunk (to the column mux and array)
EDGE_NETS = ["DU", "DUB", "DL", "DLB"] + [f"{n}{k}" for k in COLS
                                          for n in ("BU", "BBU", "BL", "BBL", "VSSM", "VDDM")]
# nets that move in writes: their trunks are placed first, where their wire is shortest
TOGGLE = {n.lower() for n in
          "CLK wcr da d1 evb ev eu0 eu1 g00 g01 g10 g11 bg0 bg1 tpu tpub colfb colf e1 eqb eq rg "
          "kx gkl GK gka gkb vg0 vg1 vg2 vg3 vp0 vp1 vp2 vp3 wfs fa fsd fsdb fu0 fu1 fl0 fl1".split()}
# nets whose wiring mirrors each other about the chain's axis (the gates of mirror-image
# switches and the steering that drives them): mirrored trunks, and one track index where
# both share a channel, so that the data lines see the same neighbours on both sides
MIRROR_AXIS = ("XS00", "XS11")     # the chain's axis: midway between these two
MIRRORS = [("tpu", "tpub"), ("g01", "g10"), ("g00", "g11"), ("bg0", "bg1"), ("eu0", "eu1"),
           ("fu0", "fu1"), ("fl0", "fl1"), ("XU", "xub"), ("XL", "xlb")]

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
WELL_BREAK = 1890     # diff to diff across two well segments of different nets: 0.31 of
                      # well beyond each diffusion and 1.27 between the wells (nwell.2a)
RAIL = (-400, -60)    # rail on met1, row-local y (diff bottom at 0): 340 tall
RAIL_MCON = (-315, -145)
XPAD = (-830, -540)   # li1 -> met1 transition pad of an S/D pin, below the rail (140 from it)
XMCON = (-770, -600)
SD_EDGE = XPAD[0]     # the row's S/D-side extent that a channel starts from
BRIDGE = (0, 340)     # li1 that joins two neighbours' facing source/drain, row-local y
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
TAP_EVERY = 12000     # no diffusion further than this from a tap of its well segment (x)
# MIM in a row: the plate (met3, capm + 0.2 um) low in the row, over its rail (met1), so that
# it makes the row no taller than small devices do; the bottom plate's pin at the end of a
# met3 tab on its right (the tab's via2 0.41 um clear of the capm: capm.8), the top plate's
# pin at a via stack on its left, reached on met4, whose met3 pad is 1.25 um from the plate
# (capm.2b_a, capm.11); both pins' stubs leave on the gate side
CAP_ENC = 200         # met3 beyond the capm
CAP_DROP = 830        # the plate's bottom below the diffusions' (row-local y = 0)
CAP_PIN_Y = 250       # both pins' via stacks: row-local y (their met1 pads clear the rail)
CAP_PIN_SIDE = 310    # the bottom plate's via stack: its centre right of the plate's edge
CAP_EXIT = 1500       # the top plate's via stack: its centre left of the plate's left edge
CAP_SIDE = 500        # a MIM's slot to its neighbours' diffusion
CAP_KEEP = 1200 + TRUNK_W // 2 + 30   # another net's trunk centre from a plate (1.2 um)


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
    Template with its terminal geometry. A MOS: diffusion centred on x = 0, its bottom at
    y = 0, gate contact on top. A MIM: its capm centred on x = 0, the plate's bottom at y = 0;
    only the capm, the plate around it (met3, CAP_ENC beyond the capm) and the top plate's
    contact (via3 and met4 over the capm) are kept: the generator's bottom-plate strap is
    not used (the bottom plate is reached on met3)."""
    src = db.Layout()
    src.read(gds)
    if src.dbu != main.dbu:
        fail(f"{gds}: dbu {src.dbu}")
    top = src.top_cell()
    top.flatten(True)
    cell = main.create_cell(key)
    t = Template()
    t.key = key
    is_cap = key.startswith("cap")
    if is_cap:
        capm = boxes_of(top, src, "capm")
        if len(capm) != 1:
            fail(f"{key}: expected one capm, found {len(capm)}")
        c = capm[0]
        dx, dy = -c.center().x, -(c.bottom - CAP_ENC) - CAP_DROP
        keep = c.enlarged(CAP_ENC, CAP_ENC)
        keep_layers = {LAY["capm"], LAY["met3"], LAY["via3"], LAY["met4"]}
    else:
        diff = boxes_of(top, src, "diff")
        if len(diff) != 1:
            fail(f"{key}: expected one diffusion, found {len(diff)}")
        dx, dy = -diff[0].center().x, -diff[0].bottom
    tr = db.Trans(dx, dy)
    for li in src.layer_indexes():
        info = src.get_info(li)
        if is_cap and (info.layer, info.datatype) not in keep_layers:
            continue
        mi = main.layer(info.layer, info.datatype)
        for s in top.each_shape(li):
            if s.is_text():
                continue
            if is_cap:
                b = s.bbox()
                if (info.layer, info.datatype) == LAY["met3"]:
                    b = b & keep           # the plate only, not the strap's landing
                elif not keep.contains(b.center()):
                    continue               # the strap's via3 and met4
                if b.empty():
                    continue
                cell.shapes(mi).insert(b.transformed(tr))
                continue
            cell.shapes(mi).insert(s.polygon.transformed(tr) if s.is_polygon() else
                                   s.box.transformed(tr) if s.is_box() else
                                   s.path.transformed(tr))
    t.cell = cell

    def lb(layer):
        return [b.transformed(tr) for b in boxes_of(top, src, layer)]

    if is_cap:
        t.kind = "c"
        t.capm = lb("capm")[0]
        t.m3 = t.capm.enlarged(CAP_ENC, CAP_ENC)
        m4 = [b for b in lb("met4") if t.capm.contains(b.center())]
        if len(m4) != 1:
            fail(f"{key}: expected one met4 contact on the capm, found {len(m4)}")
        t.m4_top = m4[0]
        want = sorted(int(v) for v in re.findall(r"_[wl](\d+)", key))
        if sorted((t.capm.width(), t.capm.height())) != want:
            fail(f"{key}: Magic drew a {t.capm.width()} x {t.capm.height()} nm MIM")
        t.pin_c = (t.m3.right + CAP_PIN_SIDE, CAP_PIN_Y)        # bottom plate
        t.pin_t = (t.m3.left - CAP_EXIT, CAP_PIN_Y)             # top plate
        t.xl, t.xr = t.pin_t[0] - 250, t.pin_c[0] + 250
        t.wtop = t.m3.top
        t.gate_edge = max(t.m3.top, CAP_PIN_Y + 160) + 100
        return t
    d = lb("diff")[0]
    t.kind = "m"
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
    """A net's point of contact in a channel (x, row-local y0, kind) or on a rail."""

    def __init__(self, net, x, y0, kind, owner):
        self.net, self.x, self.y0, self.kind, self.owner = net, x, y0, kind, owner


class Row:
    pass


def parse_item(row_name, it):
    """-> dict(what=tap|gap|well|dummy|dev, ...)"""
    body, _, anchor = it.partition("@")
    if body == "TAP":
        return {"what": "tap", "anchor": anchor or None}
    if body.startswith("GAP:"):
        return {"what": "gap", "size": nm(body[4:])}
    if body.startswith("WELL:"):
        return {"what": "well", "net": body[5:]}
    if body.startswith("DUMMY:"):
        return {"what": "dummy", "w": float(body[6:]), "anchor": anchor or None}
    name, _, opt = body.partition("/")
    if opt not in ("", "s"):
        fail(f"row {row_name}: item {it!r}: only /s is known")
    return {"what": "dev", "name": name, "swap": opt == "s", "anchor": anchor or None}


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
        self.mims = []          # (level, x0, x1, net of the plate, [(x0, x1, net) of pads])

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
            if kind not in ("n", "p"):
                fail(f"row {rname}: kind {kind!r}")
            if kind == "n" and rail != "VSS":
                fail(f"row {rname}: an NMOS row's rail is the substrate's net, VSS")
            row = Row()
            row.name, row.kind, row.flip = rname, kind, flip
            row.items = []
            first_l = None
            seg = rail
            for it in items:
                p = parse_item(rname, it)
                if p["what"] == "well":
                    if kind != "p":
                        fail(f"row {rname}: WELL in an NMOS row")
                    seg = p["net"]
                p["seg_net"] = seg
                if p["what"] == "dev":
                    name = p["name"]
                    if name not in self.by_name:
                        fail(f"row {rname}: {name} is not a device of {CELL}")
                    if name in used:
                        fail(f"row {rname}: {name} placed twice")
                    used.add(name)
                    d = self.by_name[name]
                    if d.kind == "c":
                        if p["swap"]:
                            fail(f"row {rname}: {name}: a MIM has no /s")
                        p["what"] = "cap"
                    elif d.kind != kind:
                        fail(f"row {rname} holds {kind}-devices; {name} is {d.kind}")
                    elif first_l is None:
                        first_l = d.l
                    p["d"] = d
                    keys[dev_key(d.model, d.w, d.l)] = (d.model, d.w, d.l)
                row.items.append(p)
            row.first_l = first_l or 0.15
            model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
            for p in row.items:
                if p["what"] == "dummy":
                    keys[dev_key(model, p["w"], row.first_l)] = (model, p["w"], row.first_l)
            self.rows.append(row)
        missing = [d.name for d in self.devices if d.name not in used]
        if missing:
            fail("devices of the schematic not placed: " + " ".join(missing))
        gds = magic_devices(keys, self.workdir)
        self.tpl = {k: load_template(self.ly, k, p) for k, p in gds.items()}

        # slots: each item that takes room, with its extent about its reference x
        for row in self.rows:
            model = "sky130_fd_pr__nfet_01v8" if row.kind == "n" else "sky130_fd_pr__pfet_01v8"
            row.slots = []
            pending_gap, pending_well = 0, False
            for p in row.items:
                if p["what"] == "gap":
                    pending_gap += p["size"]
                    continue
                if p["what"] == "well":
                    pending_well = True
                    continue
                s = dict(p)
                if p["what"] == "tap":
                    s["xl"], s["xr"] = -205, 205
                else:
                    if p["what"] == "dummy":
                        t = self.tpl[dev_key(model, p["w"], row.first_l)]
                        s["name"] = f"dummy_{row.name}_{len(row.slots)}"
                        s["nets"] = {"d": p["seg_net"], "g": p["seg_net"], "s": p["seg_net"],
                                     "b": p["seg_net"]}
                        s["swap"] = False
                        s["what"] = "dev"
                        s["dummy"] = True
                    else:
                        d = p["d"]
                        t = self.tpl[dev_key(d.model, d.w, d.l)]
                        s["nets"] = d.nets
                        s["dummy"] = False
                    s["t"] = t
                    s["xl"], s["xr"] = t.xl, t.xr
                s["gap_before"], s["well_before"] = pending_gap, pending_well
                pending_gap, pending_well = 0, False
                row.slots.append(s)
            if not row.slots:
                fail(f"row {row.name} is empty")
            # forward pack: the smallest distance between each slot and the next
            x = 0
            prev = None
            for s in row.slots:
                if prev is None:
                    s["pos"] = -s["xl"]
                else:
                    if s["well_before"]:
                        if prev["seg_net"] == s["seg_net"]:
                            fail(f"row {row.name}: WELL:{s['seg_net']} repeats its neighbour's net")
                        space = WELL_BREAK
                    elif "cap" in (prev["what"], s["what"]):
                        space = CAP_SIDE
                    elif "tap" in (prev["what"], s["what"]):
                        space = DIFF_GAP
                    else:
                        space = DEV_GAP
                    s["space"] = space + s["gap_before"]
                    s["pos"] = prev["pos"] + prev["xr"] + s["space"] - s["xl"]
                prev = s
            row.anchored = any(s.get("anchor") for s in row.slots)

        # rows without anchors are centred on the widest of them; anchored rows follow the
        # devices they name
        where = {}            # device name -> absolute x

        def fix(row, shift):
            for s in row.slots:
                s["x"] = s["pos"] + shift
                if s["what"] in ("dev", "cap") and not s.get("dummy"):
                    where[s["name"]] = s["x"]
        free_rows = [r for r in self.rows if not r.anchored]
        width = max(r.slots[-1]["pos"] + r.slots[-1]["xr"] for r in free_rows) if free_rows else 0
        for row in free_rows:
            w = row.slots[-1]["pos"] + row.slots[-1]["xr"]
            fix(row, (width - w) // 20 * 10)
        for row in self.rows:
            if not row.anchored:
                continue
            groups, cur = [], []
            for s in row.slots:
                if s.get("anchor") and cur and any(q.get("anchor") for q in cur):
                    groups.append(cur)
                    cur = []
                cur.append(s)
            groups.append(cur)
            for g in groups:
                a = next(q for q in g if q.get("anchor"))
                m = re.fullmatch(r"(\w+)([-+][0-9.]+)?", a["anchor"])
                if not m or m.group(1) not in where:
                    fail(f"row {row.name}: anchor {a['anchor']} is not placed in a row above")
                shift = where[m.group(1)] + nm(m.group(2) or 0) - a["pos"]
                for s in g:
                    s["x"] = s["pos"] + shift
                    if s["what"] in ("dev", "cap") and not s.get("dummy"):
                        where[s["name"]] = s["x"]
            for s0, s1 in zip(row.slots, row.slots[1:]):
                if s1["x"] + s1["xl"] - (s0["x"] + s0["xr"]) < s1["space"]:
                    fail(f"row {row.name}: {s1.get('name', s1['what'])} (at its anchor) comes "
                         f"too close to {s0.get('name', s0['what'])}")
        # placed items, segments, extents
        for row in self.rows:
            row.placed = []
            row.segs = []         # [net, xl, xr] of each well/rail segment
            for s in row.slots:
                if not row.segs or s["well_before"]:
                    row.segs.append([s["seg_net"], None, None])
                si = len(row.segs) - 1
                q = {"what": s["what"], "x": s["x"], "xl": s["x"] + s["xl"], "xr": s["x"] + s["xr"],
                     "seg": si}
                if s["what"] in ("dev", "cap"):
                    q.update(name=s["name"], t=s["t"], nets=s["nets"], dummy=s["dummy"])
                if s["what"] == "dev":
                    q["left"], q["right"] = ("s", "d") if s["swap"] else ("d", "s")
                row.placed.append(q)
                seg = row.segs[si]
                seg[1] = q["xl"] if seg[1] is None else min(seg[1], q["xl"])
                seg[2] = q["xr"] if seg[2] is None else max(seg[2], q["xr"])
            for si, (net, x0, x1) in enumerate(row.segs):
                taps = [p["x"] for p in row.placed if p["what"] == "tap" and p["seg"] == si]
                for p in row.placed:
                    if p["seg"] == si and p["what"] == "dev" and \
                       (not taps or min(abs(p["x"] - tx) for tx in taps) > TAP_EVERY):
                        fail(f"row {row.name}: {p['name']} is more than {TAP_EVERY / 1000} um "
                             f"from a tap of its well ({net})")
            row.x0 = min(p["xl"] for p in row.placed)
            row.width = max(p["xr"] for p in row.placed) - row.x0
            row.sd_edge = SD_EDGE
            row.gate_edge = max(p["t"].gate_edge for p in row.placed if p["what"] in ("dev", "cap"))
            row.wmax = max(p["t"].wtop for p in row.placed if p["what"] == "dev")
        self.xmin = min(r.x0 for r in self.rows)
        self.xmax = max(r.x0 + r.width for r in self.rows)
        for n in MIRROR_AXIS:
            if n not in where:
                fail(f"the mirror axis names {n}, which is not placed")
        self.chain_axis = sum(where[n] for n in MIRROR_AXIS) // (10 * len(MIRROR_AXIS)) * 10
        # a MIM's keep-out, at its row's level: (level, plate x0, x1, plate net,
        # top plate pad)
        for ri, row in enumerate(self.rows):
            for p in row.placed:
                if p["what"] == "cap":
                    t = p["t"]
                    px = p["x"] + t.pin_t[0]
                    self.mims.append((2 * ri + 1, p["x"] + t.m3.left, p["x"] + t.m3.right,
                                      p["nets"]["c"], [(px - 250, px + 250, p["nets"]["t"])]))

    def seg_net(self, row, p):
        return row.segs[p["seg"]][0]

    # -- pins
    def collect_pins(self):
        """Row-local pins: gate pins on the gate side, S/D pins on the S/D side (those on
        their segment's rail net drop onto the rail). Neighbours whose facing source/drain
        are one net are bridged on li1: the pair gives one pin, or none when the net has no
        other terminal."""
        count = collections.Counter()
        for d in self.devices:
            for k, v in d.nets.items():
                if k != "b":
                    count[v] += 1
        self.rail_nets = collections.defaultdict(list)    # net -> [(row index, segment)]
        self.bridges = []                                 # (row, left item, right item)
        for ri, row in enumerate(self.rows):
            row.gate_pins, row.sd_pins, row.rail_x = [], [], []
            for si, seg in enumerate(row.segs):
                self.rail_nets[seg[0]].append((ri, si))
            # bridges
            skip = set()          # (id of item, side) that gives no pin
            for a, b in zip(row.placed, row.placed[1:]):
                if a["what"] != "dev" or b["what"] != "dev" or b["xl"] - a["xr"] != DEV_GAP:
                    continue
                net = a["nets"][a["right"]]
                if net != b["nets"][b["left"]] or net == self.seg_net(row, a) or a["seg"] != b["seg"]:
                    continue
                # the pair's pin (if the net goes anywhere else) sits midway between the two
                # devices, so that a bridge of mirror-image devices stays symmetric
                pin = count[net] > 2 or net in self.ports
                self.bridges.append((row, a, b, pin))
                skip.add((id(a), "R"))
                skip.add((id(b), "L"))
                if pin:
                    mid = (a["x"] + a["t"].sd_li[1].center().x + b["x"] + b["t"].sd_li[0].center().x) // 20 * 10
                    row.sd_pins.append(Pin(net, mid, (XPAD[0] + XPAD[1]) // 2, "sd", None))
            for p in row.placed:
                if p["what"] == "tap":
                    continue
                t, nets = p["t"], p["nets"]
                if p["what"] == "cap":
                    row.gate_pins.append(Pin(nets["c"], p["x"] + t.pin_c[0], t.pin_c[1], "cap", p))
                    row.gate_pins.append(Pin(nets["t"], p["x"] + t.pin_t[0], t.pin_t[1], "cap", p))
                    continue
                seg = self.seg_net(row, p)
                if row.kind == "n" and nets["b"] != "VSS":
                    fail(f"{p['name']}: NMOS bulk {nets['b']}: the substrate is VSS")
                if row.kind == "p" and nets["b"] != seg:
                    fail(f"{p['name']}: PMOS bulk {nets['b']} in row {row.name}, on an n-well of {seg}")
                gx = p["x"] + t.gate_mcon.center().x
                if not p["dummy"]:
                    row.gate_pins.append(Pin(nets["g"], gx, t.gate_pad.center().y, "gate", p))
                for side, li, tag in zip((p["left"], p["right"]), t.sd_li, ("L", "R")):
                    sx = p["x"] + li.center().x
                    net = nets[side]
                    if net == seg:
                        row.rail_x.append((sx, p, li))
                    elif (id(p), tag) in skip:
                        p.setdefault("nopin", set()).add(tag)
                    else:
                        row.sd_pins.append(Pin(net, sx, (XPAD[0] + XPAD[1]) // 2, "sd", (p, li)))

    # -- vertical stack
    def stack(self):
        """Channels: channel i lies above row i (channel n below the last row)."""
        n = len(self.rows)
        self.channels = [{"top": [], "bottom": [], "i": i} for i in range(n + 1)]
        for ri, row in enumerate(self.rows):
            up, down = (row.sd_pins, row.gate_pins) if row.flip else (row.gate_pins, row.sd_pins)
            for pin in up:
                self.channels[ri]["bottom"].append(pin)
            for pin in down:
                self.channels[ri + 1]["top"].append(pin)

    def localise_supplies(self):
        """A supply's pins in a channel (gates held on or off, the columns' twin links) are
        joined on a short track to the rail of a neighbouring row, through a trunk of their
        own, rather than on a track across the block to the supply's trunks at its ends."""
        self.pseudo = {}
        for ch in self.channels:
            i = ch["i"]
            by = collections.defaultdict(list)
            for side in ("top", "bottom"):
                for pin in ch[side]:
                    if pin.net in self.rail_nets:
                        by[pin.net].append(pin)
            for net, pins in by.items():
                xs = sorted(p.x for p in pins)
                mid = xs[len(xs) // 2]
                best = None
                for ri in (i - 1, i):
                    if not 0 <= ri < len(self.rows):
                        continue
                    row = self.rows[ri]
                    # the rail faces this channel when the row's S/D side does
                    faces = (ri == i - 1) != row.flip
                    for snet, x0, x1 in row.segs:
                        if snet == net and x0 - 200 <= mid <= x1 + 200:
                            cand = (not faces, ri)
                            best = cand if best is None or cand < best else best
                if best is None:
                    continue
                name = f"{net}@{i}"
                self.pseudo[name] = (net, best[1])
                for pin in pins:
                    pin.net = name

    # -- trunks
    def plan_trunks(self):
        """A net whose pins sit in more than one channel, or on rails as well, gets a met3
        trunk; an edge net gets one to the top edge. Supplies (rail nets) get one at each end
        of the block, so that they load both halves alike. The data-line pairs and the
        mirror nets get trunks mirror-symmetric about the chain's axis, the columns' pairs
        about their own; then the nets that move, then the rest, each where its tracks get
        least longer, away from crowded places. No trunk of a net that is not mirrored comes
        into the data lines' zone, and none but the plate's own comes near a MIM."""
        places = collections.defaultdict(set)    # net -> set of ("ch", i) / ("rail", ri) / ("edge", 0)
        xs = collections.defaultdict(list)
        chx = collections.defaultdict(lambda: collections.defaultdict(list))
        for ch in self.channels:
            for side in ("top", "bottom"):
                for pin in ch[side]:
                    places[pin.net].add(("ch", ch["i"]))
                    xs[pin.net].append(pin.x)
                    chx[pin.net][ch["i"]].append(pin.x)
        for net, segs in self.rail_nets.items():
            for ri, si in segs:
                places[net].add(("rail", ri))
        for name, (net, ri) in self.pseudo.items():
            places[name].add(("rail", ri))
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
        self.axis_nets = set()
        matched, mirror, paired = {}, {}, {}
        for a, b in DATA_PAIRS:
            if a in self.trunk_nets and b in self.trunk_nets:
                matched[a], matched[b] = b, a
        for a, b in PAIRS:
            if a in self.trunk_nets and b in self.trunk_nets:
                paired[a], paired[b] = b, a
        for a, b in MIRRORS:
            if a in self.trunk_nets and b in self.trunk_nets:
                mirror[a], mirror[b] = b, a
        xmin, xmax = self.xmin, self.xmax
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
        for lv, c0, c1, pnet, pads in self.mims:
            if pnet in ideal:
                ideal[pnet] = (c0 + c1) // 20 * 10    # a plate's net: its trunk on the plate

        # the data lines' zone: where they run (edge to channel 1), no trunk of a net that is
        # not mirrored about the chain comes near them, so both halves see the same
        data_x = [x for n in matched for x in xs[n]]
        data_lv = max(span[n][1] for n in matched) if matched else -2
        zone = (min(data_x) - DATA_ZONE, max(data_x) + DATA_ZONE) if data_x else (0, -1)

        def free(x, net):
            a, b = span[net]
            if a <= data_lv and zone[0] < x < zone[1] and net not in matched and \
               net not in mirror and net not in self.axis_nets:
                return False
            # a MIM's row and the channels on both sides: no other net's met3 within 1.2 um
            # of the plate (the plate's own net may join it), nor near the top plate's pad
            for lv, c0, c1, pnet, pads in self.mims:
                if a <= lv + 1 and lv - 1 <= b:
                    on_plate = c0 + TRUNK_W // 2 <= x <= c1 - TRUNK_W // 2
                    if c0 - CAP_KEEP < x < c1 + CAP_KEEP and not (net == pnet and on_plate):
                        return False
                    for q0, q1, qnet in pads:
                        if net != qnet and q0 - 300 - TRUNK_W // 2 < x < q1 + 300 + TRUNK_W // 2:
                            return False
            for (x2, n2) in placed:
                a2, b2 = span[n2]
                keep = PAIR_KEEP if (n2 in matched) != (net in matched) else TRUNK_PITCH
                lo, hi = max(a, a2), min(b, b2)
                if lo == hi and lo % 2 == 0:
                    keep = TRUNK_PITCH    # they meet only in one channel, end to end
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

        def extension(x, net):
            """How much longer the net's tracks get with its trunk at x."""
            return sum(max(0, min(v) - x, x - max(v)) for v in chx[net].values())

        def best(net, target):
            cands = {target}
            for (x2, n2) in placed:
                for k in (TRUNK_PITCH, PAIR_KEEP, TRUNK_PREF):
                    cands.add(x2 + k)
                    cands.add(x2 - k)
            for v in chx[net].values():
                cands.update(range(min(v) // 100 * 100, max(v) + 100, 100))
            ok = [c for c in cands if xmin <= c <= xmax and free(c, net)] or \
                [c for c in cands if free(c, net)]
            return min(ok, key=lambda c: (extension(c, net) + crowd(c, net) +
                                          abs(c - target) // 4, c))

        mate = dict(mirror)
        mate.update(paired)
        # a net whose pins mirror onto themselves about the chain's axis (a gate of devices on
        # both halves, or of a device on the axis) gets its trunk on the axis, or two mirrored
        # trunks
        axis = self.chain_axis

        def self_mirror(net):
            v = sorted(xs[net])
            return bool(v) and all(abs((a - axis) + (b - axis)) <= 10 for a, b in zip(v, reversed(v)))
        self.axis_nets = {n for n in self.trunk_nets if n not in mate and self_mirror(n)}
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
                       key=lambda n: (n not in matched, n not in paired,
                                      not (n in EDGE_NETS and span[n][1] <= 2),
                                      n not in mirror, n.lower() not in TOGGLE,
                                      -(span[n][1] - span[n][0]), n))
        for net in order:
            if net in self.trunk_x:
                continue
            if net in mate:
                other = mate[net]
                if net in mirror or net in matched:
                    axis = self.chain_axis
                    half = (abs(ideal[net] - axis) + abs(ideal[other] - axis)) // 20 * 10
                    sgn = 1 if ideal[net] >= axis else -1
                else:
                    axis = (ideal[net] + ideal[other]) // 20 * 10
                    half = abs(ideal[net] - ideal[other]) // 2
                    sgn = 1 if ideal[net] >= ideal[other] else -1
                half = max(half, TRUNK_PITCH // 2)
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
        pair_nets = {n for ab in PAIRS for n in ab}
        iso = {n for ab in DATA_PAIRS for n in ab}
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
            # which way each net leaves this channel: its pins from above and below, and its
            # trunk, up or down. Nets that leave upwards take the upper tracks, those that
            # leave downwards the lower ones, so that stubs stay short: tracks are filled
            # from both edges of the channel towards its middle.
            lv = 2 * ch["i"]
            lean = {}
            for net, v in nets.items():
                up, dn = len(v["top"]), len(v["bottom"])
                for k, i in self.trunk_nets.get(net, ()):
                    lvl = -1 if k == "edge" else 2 * i if k == "ch" else 2 * i + 1
                    up += lvl < lv
                    dn += lvl > lv
                lean[net] = (up - dn) / max(up + dn, 1)

            def apart(n, o):
                return iv[n][0] >= iv[o][1] + M2_SPACE or iv[o][0] >= iv[n][1] + M2_SPACE

            def isolated(n, prev):
                # a data line has no other net beside it on the neighbouring tracks (its
                # mate aside), so that both lines of a pair see the same neighbours
                return not any(not apart(n, o) and o != pairmate.get(n) and (n in iso or o in iso)
                               for o in prev)

            def fill(ready, prev):
                track = []

                def fits(n):
                    return isolated(n, prev) and all(apart(n, o) for o in track)
                for n in ready:
                    if n in track:
                        continue
                    m = pairmate.get(n)
                    if m in nets and not apart(n, m):
                        m = None          # the two can never share a track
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
                return track

            unplaced = set(nets)
            stacks = {"top": [], "bottom": []}
            owed = {"top": set(), "bottom": set()}
            side = "top"
            while unplaced:
                free_top = [n for n in unplaced if not (below_of[n] & unplaced)]
                free_bot = [n for n in unplaced if not (above[n] & unplaced)]
                if not free_top and not free_bot:
                    fail(f"channel {ch['i']}: cyclic vertical constraints among "
                         + " ".join(sorted(unplaced)) + " (change the placement)")
                # the side whose best candidate leans hardest its way, the top on a tie
                bt = max((lean[n] for n in free_top), default=-9)
                bb = max((-lean[n] for n in free_bot), default=-9)
                side = "top" if bt >= bb else "bottom"
                cand = free_top if side == "top" else free_bot
                sgn = 1 if side == "top" else -1
                ready = sorted(cand, key=lambda n: (n not in owed[side], -sgn * lean[n],
                                                    iv[n][0], n))
                own = stacks[side]
                prev = [o for t in own[-ISO_TRACKS:] for o in t]
                track = fill(ready, prev)
                if not track and prev and not all(isolated(n, prev) for n in ready):
                    own.append([])        # an empty track, until the data lines' neighbours clear
                    continue
                if not track:
                    # pairs that could not go in together: place the first alone
                    track.append(ready[0])
                for n in track:
                    unplaced.discard(n)
                own.append(track)
                # a line pair that cannot share a track takes two neighbouring ones
                owed[side] = {pairmate[n] for n in track if n in pair_nets and pairmate[n] in unplaced}
            tracks = stacks["top"] + stacks["bottom"][::-1]
            # where the two stacks meet, a data line keeps its neighbours apart as well
            k = len(stacks["top"])
            if 0 < k < len(tracks):
                lo = [o for t in tracks[max(0, k - ISO_TRACKS):k] for o in t]
                hi = [o for t in tracks[k:k + ISO_TRACKS] for o in t]
                gaps = 0
                while gaps < ISO_TRACKS and not (all(isolated(n, lo) for n in hi)):
                    gaps += 1
                    lo = [o for t in tracks[max(0, k - ISO_TRACKS + gaps):k] for o in t]
                tracks = tracks[:k] + [[] for _ in range(gaps)] + tracks[k:]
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
            y = row.y0 - (-row.sd_edge) if not row.flip else row.y0 - row.gate_edge
        self.ybot = y
        for ch in self.channels:
            ch["ys"] = [ch["ytop"] - TRACK_MARGIN - k * TRACK_PITCH for k in range(ch["ntracks"])]

    def well_boxes(self, row):
        """Row-local n-wells of a PMOS row, one a segment: (x0, y0, x1, y1, net)."""
        out = []
        for si, (net, x0, x1) in enumerate(row.segs):
            top = max(p["t"].wtop for p in row.placed if p["seg"] == si and p["what"] == "dev")
            out.append((x0 - 310, -310, x1 + 310, max(top + 180, row.gate_edge + 150), net))
        return out

    def reach(self, row, side):
        """How far the row's n-well (PMOS) or n-diffusion (NMOS) reaches beyond its metal
        edge on `side` ("gate" or "sd"); negative when it stays inside."""
        if row.kind == "p":
            wb = self.well_boxes(row)
            lo, hi = min(w[1] for w in wb), max(w[3] for w in wb)
        else:
            lo, hi = 0, row.wmax
        return hi - row.gate_edge if side == "gate" else row.sd_edge - lo

    def min_gap(self, a, b):
        """Smallest channel between rows a (above) and b (below) that keeps n-wells of
        different nets 1.27 um apart and n-diffusion 0.34 um from an n-well."""
        sa = "gate" if a.flip else "sd"       # a's lower side
        sb = "sd" if b.flip else "gate"       # b's upper side
        if a.kind == "p" and b.kind == "p":
            need = WELL_SPACE
        elif a.kind != b.kind:
            need = NWELL_NDIFF
        else:
            return 0
        return max(0, need + self.reach(a, sa) + self.reach(b, sb))

    def gy(self, row, y):
        return row.y0 - y if row.flip else row.y0 + y

    def rbox(self, row, layer, x0, y0, x1, y1):
        self.box(layer, x0, self.gy(row, y0), x1, self.gy(row, y1))

    def rcbox(self, row, layer, cx, cy, hx, hy):
        self.rbox(row, layer, cx - hx, cy - hy, cx + hx, cy + hy)

    # -- drawing
    def draw_cap(self, row, p):
        """A MIM in a row: the plate over the row's rail, the bottom plate's pin at the end of
        a met3 tab on its right, the top plate's pin at a via stack on its left reached on
        met4; both pins' stubs leave on the gate side."""
        t = p["t"]
        x = p["x"]
        self.top.insert(db.CellInstArray(t.cell.cell_index(), db.Trans(0, row.flip, x, row.y0)))
        # bottom plate: met3 tab up from the plate, via2 / via1 to a met1 pad
        cx, cy = x + t.pin_c[0], t.pin_c[1]
        self.rbox(row, "met3", x + t.m3.right - 200, cy - 250, cx + 250, cy + 250)
        self.via_stack(row, cx, cy, "met3")
        self.probes.append((p["nets"]["c"], "met3", (cx, self.gy(row, cy)), p["name"] + ".c"))
        # top plate: met4 from its contact out to a via3 beside the plate, then down to met1
        m4 = t.m4_top.moved(x, 0)
        tx, ty = x + t.pin_t[0], t.pin_t[1]
        self.rbox(row, "met4", tx - 250, ty - 200, m4.right, ty + 200)
        self.rcbox(row, "via3", tx, ty, 100, 100)
        self.rcbox(row, "met3", tx, ty, 250, 250)
        self.via_stack(row, tx, ty, "met3")
        self.probes.append((p["nets"]["t"], "met4", (m4.center().x, self.gy(row, m4.center().y)),
                            p["name"] + ".t"))

    def via_stack(self, row, x, y, frm):
        """via2 (from met3) and via1 down to a met1 pad, row-local."""
        if frm == "met3":
            self.rcbox(row, "via2", x, y, 100, 100)
            self.rcbox(row, "met2", x, y, *V2_PAD_M2)
        self.rcbox(row, "via", x, y, 75, 75)
        self.rcbox(row, "met2", x, y, 130, 160)
        self.rcbox(row, "met1", x, y, 160, 130)

    def draw(self):
        for row in self.rows:
            for p in row.placed:
                if p["what"] == "cap":
                    self.draw_cap(row, p)
                elif p["what"] == "dev":
                    self.draw_dev(row, p)
                else:
                    self.draw_tap(row, p)
            for row_, a, b, pin in self.bridges:
                if row_ is not row:
                    continue
                la = a["t"].sd_li[1].moved(a["x"], 0)
                lb = b["t"].sd_li[0].moved(b["x"], 0)
                if not pin:
                    self.rbox(row, "li1", la.left, BRIDGE[0], lb.right, BRIDGE[1])
                    continue
                # one li1 block from both diffusions down to the pin's pad, midway
                mid = (la.center().x + lb.center().x) // 20 * 10
                self.rbox(row, "li1", la.left, XMCON[0], lb.right, BRIDGE[1])
                self.rbox(row, "mcon", mid - 85, XMCON[0], mid + 85, XMCON[1])
                self.rbox(row, "met1", mid - 115, XPAD[0], mid + 115, XPAD[1])
            # one implant band over each run of devices between taps (Magic's per-device
            # implants would leave gaps under 0.38 um between neighbours)
            run = []
            for p in row.placed + [{"what": "tap"}]:
                if p["what"] == "dev" and (not run or run[-1]["seg"] == p["seg"]):
                    run.append(p)
                    continue
                if run:
                    top = max(q["t"].wtop for q in run) + 125
                    self.rbox(row, "nsdm" if row.kind == "n" else "psdm",
                              run[0]["xl"] - 125, -125, run[-1]["xr"] + 125, top)
                run = [p] if p["what"] == "dev" else []
            if row.kind == "p":
                for wx0, wy0, wx1, wy1, net in self.well_boxes(row):
                    self.rbox(row, "nwell", wx0, wy0, wx1, wy1)
        self.draw_rails()
        self.draw_channels()
        self.equalise_stubs()
        self.draw_trunks()

    def draw_dev(self, row, p):
        t = p["t"]
        tr = db.Trans(0, row.flip, p["x"], row.y0)
        self.top.insert(db.CellInstArray(t.cell.cell_index(), tr))
        m = t.gate_mcon.moved(p["x"], 0)
        if p["dummy"]:
            # a dummy's gate: on li1 to its left source/drain, which is on the rail
            s0, gl = t.sd_li[0].moved(p["x"], 0), t.gate_li.moved(p["x"], 0)
            self.rbox(row, "li1", s0.left, s0.top - 10, s0.right, gl.top)
            self.rbox(row, "li1", s0.left, gl.bottom, gl.right, gl.top)
        else:
            # gate contact up to met1
            self.rbox(row, "mcon", m.left, m.bottom, m.right, m.top)
            g = t.gate_pad.moved(p["x"], 0)
            self.rbox(row, "met1", g.left, g.bottom, g.right, g.top)
        self.probes.append((p["nets"]["g"], "li1",
                            (m.center().x, self.gy(row, m.center().y)), p["name"] + ".g"))
        seg = self.seg_net(row, p)
        for side, li, tag in zip((p["left"], p["right"]), t.sd_li, ("L", "R")):
            c = li.center().x + p["x"]
            net = p["nets"][side]
            self.probes.append((net, "li1", (c, self.gy(row, li.center().y)), f"{p['name']}.{side}"))
            if net == seg:
                self.rbox(row, "li1", c - 85, RAIL_MCON[0], c + 85, li.bottom + 10)
                self.rbox(row, "mcon", c - 85, RAIL_MCON[0], c + 85, RAIL_MCON[1])
            elif tag not in p.get("nopin", ()):
                self.rbox(row, "li1", c - 85, XMCON[0], c + 85, li.bottom + 10)
                self.rbox(row, "mcon", c - 85, XMCON[0], c + 85, XMCON[1])
                self.rbox(row, "met1", c - 115, XPAD[0], c + 115, XPAD[1])

    def draw_tap(self, row, p):
        x = p["x"]
        self.rbox(row, "tap", x - 205, 0, x + 205, 410)
        self.rbox(row, "licon", x - 85, 120, x + 85, 290)
        self.rbox(row, "li1", x - 85, RAIL_MCON[0], x + 85, 370)
        self.rbox(row, "mcon", x - 85, RAIL_MCON[0], x + 85, RAIL_MCON[1])
        self.rbox(row, "psdm" if row.kind == "n" else "nsdm", x - 330, -125, x + 330, 535)
        self.probes.append((self.seg_net(row, p), "li1", (x, self.gy(row, 205)), f"tap {row.name}"))

    def draw_rails(self):
        """One met1 rail a segment; the outermost segments reach their net's trunks at the
        block's ends."""
        for row in self.rows:
            row.rail_spans = []
            last = len(row.segs) - 1
            for si, (net, x0, x1) in enumerate(row.segs):
                a, b = x0 - 200, x1 + 200
                for tx in self.trunk_x.get(net, []):
                    if si == 0 and tx < a:
                        a = tx - 300
                    if si == last and tx > b:
                        b = tx + 300
                row.rail_spans.append((net, a, b))
                self.rbox(row, "met1", a, RAIL[0], b, RAIL[1])

    def draw_channels(self):
        self.track_y = {}     # (channel, net) -> y
        for ch in self.channels:
            for k, track in enumerate(ch["tracks"]):
                yk = ch["ys"][k]
                for net in track:
                    self.track_y[(ch["i"], net)] = yk
                    lo, hi = ch["iv"][net]
                    self.box("met2", lo, yk - TRACK_W // 2,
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

    def trunk_ys(self, net, mate=True):
        ys = []
        for k, i in self.trunk_nets[net]:
            if k == "ch":
                ys.append(self.track_y[(i, net)])
            elif k == "edge":
                # an edge trunk reaches the top edge, and is long enough for met3's area
                ys.append(self.ytop - TRUNK_END)
                ys.append(min(self.ytop - 800 + TRUNK_END, ys[-1]))
            else:
                ys.append(self.gy(self.rows[i], (RAIL[0] + RAIL[1]) // 2))
        # a line pair's trunks span the same height (the two lines' tracks may differ)
        other = self.pairmate.get(net)
        if mate and other in self.trunk_nets and self.span[net] == self.span[other]:
            ys += self.trunk_ys(other, mate=False)
        return ys

    def draw_trunks(self):
        self.ytop = self.channels[0]["ytop"]
        self.pairmate = {}
        for a, b in PAIRS:
            self.pairmate[a], self.pairmate[b] = b, a
        for net in self.trunk_nets:
            ys = self.trunk_ys(net)
            reached = set()
            for tx in self.trunk_x[net]:
                for k, i in self.trunk_nets[net]:
                    if k != "rail":
                        continue
                    row = self.rows[i]
                    yr = self.gy(row, (RAIL[0] + RAIL[1]) // 2)
                    for si, (snet, a, b) in enumerate(row.rail_spans):
                        if snet == self.pseudo.get(net, (net,))[0] and a + 200 <= tx <= b - 200:
                            self.cbox("via", tx, yr, 75, 75)
                            self.cbox("met2", tx, yr, 185, 170)
                            self.cbox("via2", tx, yr, 100, 100)
                            reached.add((i, si))
                self.box("met3", tx - TRUNK_W // 2, min(ys) - TRUNK_END, tx + TRUNK_W // 2,
                         max(ys) + TRUNK_END)
            if net in self.pseudo and not reached:
                fail(f"the local supply trunk {net} misses its rail")
            for i, si in self.rail_nets.get(net, []):
                if (i, si) not in reached:
                    fail(f"no trunk of {net} reaches its rail in row {self.rows[i].name} "
                         f"(a well segment between others needs its own supply)")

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
                ri, si = self.rail_nets[net][0]
                row = self.rows[ri]
                x, y, lay = (row.rail_spans[si][1] + 300), self.gy(row, (RAIL[0] + RAIL[1]) // 2), "met1"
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
        self.localise_supplies()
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
            for row in self.rows:
                print(f"row {row.name}: " + " ".join(
                    f"{p.get('name', p['what'])}@{p['x'] / 1000:.1f}" for p in row.placed
                    if p["what"] != "dev" or not p["dummy"]))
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
