#!/usr/bin/env python3
"""Wire capacitance of the extracted core (build/extracted/wisp_crgroup.spice, from
`signoff extract signoff/wisp_core.toml wisp_crgroup`).

Prints the capacitance of each data line (DU, DUB, DL, DLB): every extracted capacitor on the
net, to ground and to other nets, summed; then each data-line pair's mismatch,
|Ca - Cb| / mean(Ca, Cb), against its limit of 1 % (it sets the preset's charge-sharing
error); the same for each column's bit-line pairs (BUk/BBUk, BLk/BBLk), whose drawn wire is a
small part of a 110 fF line (printed, not judged); then the wire of the nets that toggle in
every CR write and in full-swing writes, with their totals and the bootstrap node GK apart;
then the wire capacitance of every net, largest first. Device junctions are not in these
figures (the extracted MOS carry them as ad/as/pd/ps, which ngspice turns into capacitance).
Net names are matched without regard to case (the extraction writes inner nets in lower
case).

Exit status: 0 when every data-line pair is within the limit, 1 when one is not (0 with
--figures, where the sign-off row judges the printed figure), 2 when the netlist is missing
or unreadable (a check that cannot run fails).

Run: python3 layout/core_caps.py [NETLIST] [--limit-pct 1] [--figures]
(make core-caps; in signoff/wisp_core.toml it is the command bench core_caps, reading
$SIGNOFF_NETLIST)
"""
import argparse
import collections
import os
import re
import sys

PAIRS = [("DU", "DUB"), ("DL", "DLB")]
COLUMN_PAIRS = [(f"{a}{k}", f"{b}{k}") for k in range(4) for a, b in (("BU", "BBU"), ("BL", "BBL"))]
# what a CR write moves in wisp_crgroup: the clock, the window and its delays, EV, COLF, EQ and
# the bootstrap, each once a write; of each data-steered or column-selected group one net
# moves (the mean of the group is taken for the per-write figure)
CR_COMMON = ["CLK", "wcr", "da", "d1", "evb", "ev", "colfb", "colf", "e1", "eqb", "eq", "rg",
             "eqda", "eqd", "kx", "gkl", "GK", "gka", "gkb"]
CR_GROUPS = [["eu0", "eu1"], ["g00", "g01", "g10", "g11"], ["bg0", "bg1"], ["tpu", "tpub"],
             ["vg0", "vg1", "vg2", "vg3"], ["vp0", "vp1", "vp2", "vp3"]]
# and in a full-swing write: its window, delays and the steered drivers' gates
FS_COMMON = ["wfs", "fa", "fsd", "fsdb"]
FS_GROUPS = [["fu0", "fu1"], ["fl0", "fl1"]]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum])?f?", text.strip().lower())
    if not m:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def read_caps(path, subckt="wisp_crgroup"):
    """Returns (ports, {net: total capacitance in F}, [(a, b, C)]) of the subcircuit."""
    ports, caps, inside = None, [], False
    with open(path) as f:
        lines = f.read().splitlines()
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and tok[1] == subckt:
            ports, inside = tok[2:], True
            continue
        if inside and tok[0].lower() == ".ends":
            inside = False
            break
        if inside and tok[0][0] in "cC":
            if len(tok) < 4:
                raise ValueError(f"{path}: garbled capacitor line {line!r}")
            caps.append((tok[1], tok[2], value(tok[3])))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    if inside:
        raise ValueError(f"{path}: subcircuit {subckt} has no .ends")
    total = collections.defaultdict(float)
    for a, b, c in caps:
        if c < 0:
            raise ValueError(f"{path}: negative capacitance {a} {b} {c}")
        total[a] += c
        if b != a:
            total[b] += c
    return ports, dict(total), caps


def mismatch_pct(ca, cb):
    mean = (ca + cb) / 2
    if mean <= 0:
        raise ValueError("a pair with no capacitance")
    return abs(ca - cb) / mean * 100


def lookup(total):
    """{lower-case name: (name as extracted, capacitance)}"""
    out = {}
    for n, c in total.items():
        if n.lower() in out:
            raise ValueError(f"two nets differ only in case: {n}, {out[n.lower()][0]}")
        out[n.lower()] = (n, c)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", nargs="?", default="build/extracted/wisp_crgroup.spice")
    ap.add_argument("--limit-pct", type=float, default=1.0)
    ap.add_argument("--ground", default="VSS", help="the net whose own total is not listed")
    ap.add_argument("--figures", action="store_true",
                    help="exit 0 on a miss: the caller judges the printed figures")
    a = ap.parse_args(argv)
    if a.netlist.startswith("$"):
        a.netlist = os.path.expandvars(a.netlist)
    try:
        ports, total, caps = read_caps(a.netlist)
        low = lookup(total)
        for x, y in PAIRS:
            for n in (x, y):
                if n.lower() not in low:
                    raise ValueError(f"{a.netlist}: no extracted capacitance on {n}")
    except (OSError, ValueError) as e:
        print(f"core_caps: ERROR: {e}", file=sys.stderr)
        return 2

    def c(n):
        return low[n.lower()][1] if n.lower() in low else None

    print(f"# wire capacitance of the extracted core ({a.netlist}), fF")
    for x, y in PAIRS:
        print(f"C_{x}_fF = {c(x) * 1e15:.3f}")
        print(f"C_{y}_fF = {c(y) * 1e15:.3f}")
    worst = 0.0
    for x, y in PAIRS:
        mm = mismatch_pct(c(x), c(y))
        worst = max(worst, mm)
        verdict = "met" if mm <= a.limit_pct else "MISSED"
        print(f"# {x}/{y}: limit {a.limit_pct:g} %: {verdict}")
        print(f"mismatch_{x}_{y}_pct = {mm:.3f}")
    print(f"mismatch_worst_pct = {worst:.3f}")
    have = [(x, y) for x, y in COLUMN_PAIRS if c(x) is not None and c(y) is not None]
    if have:
        print("# the columns' bit-line pairs: drawn wire of each line (a line is about 110 fF "
              "with its column); not judged")
        cworst = 0.0
        for x, y in have:
            mm = mismatch_pct(c(x), c(y))
            cworst = max(cworst, mm)
            print(f"#   {x} {c(x) * 1e15:.3f}  {y} {c(y) * 1e15:.3f}  difference "
                  f"{abs(c(x) - c(y)) * 1e15:.3f} fF ({mm:.2f} % of the drawn wire)")
        print(f"column_mismatch_worst_pct = {cworst:.3f}")
        print(f"column_difference_worst_fF = "
              f"{max(abs(c(x) - c(y)) for x, y in have) * 1e15:.3f}")

    def group_report(title, common, groups, tag):
        print(f"# {title}")
        absent = [n for n in common + sum(groups, []) if c(n) is None]
        listed = 0.0
        per_write = 0.0
        for n in common:
            if c(n) is not None:
                print(f"#   {n:<6} {c(n) * 1e15:7.3f} fF")
                listed += c(n)
                per_write += c(n)
        for g in groups:
            vals = [c(n) for n in g if c(n) is not None]
            for n in g:
                if c(n) is not None:
                    print(f"#   {n:<6} {c(n) * 1e15:7.3f} fF")
            listed += sum(vals)
            per_write += sum(vals) / len(vals) if vals else 0.0
        if absent:
            print(f"#   not in this schematic: {' '.join(absent)}")
        print(f"{tag}_nets_total_fF = {listed * 1e15:.3f}")
        print(f"{tag}_write_wire_fF = {per_write * 1e15:.3f}")

    group_report("nets that toggle in CR writes (each once a write; one net of each steered "
                 "or column group: *_write_wire_fF takes the group's mean)", CR_COMMON,
                 CR_GROUPS, "cr")
    group_report("nets that toggle in full-swing writes", FS_COMMON, FS_GROUPS, "fs")
    if c("GK") is not None:
        print("# GK, the bootstrapped gate (kicked below VSS by its MIM: every fF here lowers "
              "the kick)")
        print(f"C_GK_fF = {c('GK') * 1e15:.3f}")
    print("# every net, largest first (port nets marked *)")
    for net, cc in sorted(total.items(), key=lambda kv: (-kv[1], kv[0])):
        if net == a.ground:
            continue
        mark = "*" if net in ports else " "
        print(f"  {mark} {net:<8} {cc * 1e15:8.3f} fF")
    print(f"wire_total_fF = {sum(v for _, _, v in caps) * 1e15:.3f}")
    return 0 if worst <= a.limit_pct or a.figures else 1


if __name__ == "__main__":
    sys.exit(main())
