#!/usr/bin/env python3
"""Wire capacitance of the extracted core (build/extracted/wisp_crgroup.spice, from
`signoff extract signoff/wisp_core.toml wisp_crgroup`).

Prints the capacitance of each data line (DU, DUB, DL, DLB): every extracted capacitor on the
net, to ground and to other nets, summed; then each matched pair's mismatch,
|Ca - Cb| / mean(Ca, Cb), against its limit of 1 % (it sets the preset's charge-sharing
error); then the wire capacitance of every net, largest first, so that the gate and phase
nets that toggle in a write can be seen. Device junctions are not in these figures (the
extracted MOS carry them as ad/as/pd/ps, which ngspice turns into capacitance).

Exit status: 0 when every pair is within the limit, 1 when one is not (0 with --figures,
where the sign-off row judges the printed figure), 2 when the netlist is missing or
unreadable (a check that cannot run fails).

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
# what a CR write moves in wisp_crgroup: the phases (each charged once a write), and one net
# of each data-steered or column-selected group (the mean of the group is taken)
CR_PHASES = ["EQ", "EQB", "EV", "EVB", "COLF"]
CR_GROUPS = [["tpu", "tpub"], ["g11", "g10", "g01", "g00"], ["bl1", "bl0"],
             ["cg0", "cg1", "cg2", "cg3"], ["cgb0", "cgb1", "cgb2", "cgb3"]]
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
        ports, total, _ = read_caps(a.netlist)
        for x, y in PAIRS:
            for n in (x, y):
                if n not in total:
                    raise ValueError(f"{a.netlist}: no extracted capacitance on {n}")
    except (OSError, ValueError) as e:
        print(f"core_caps: ERROR: {e}", file=sys.stderr)
        return 2
    print(f"# wire capacitance of the extracted core ({a.netlist}), fF")
    for x, y in PAIRS:
        print(f"C_{x}_fF = {total[x] * 1e15:.3f}")
        print(f"C_{y}_fF = {total[y] * 1e15:.3f}")
    worst = 0.0
    for x, y in PAIRS:
        mm = mismatch_pct(total[x], total[y])
        worst = max(worst, mm)
        verdict = "met" if mm <= a.limit_pct else "MISSED"
        print(f"# {x}/{y}: limit {a.limit_pct:g} %: {verdict}")
        print(f"mismatch_{x}_{y}_pct = {mm:.3f}")
    print(f"mismatch_worst_pct = {worst:.3f}")
    # wire that a CR write charges (gate and phase nets): where the layout costs energy
    cr = sum(total.get(n, 0.0) for n in CR_PHASES)
    for g in CR_GROUPS:
        have = [total[n] for n in g if n in total]
        cr += sum(have) / len(have) if have else 0.0
    print(f"# wire a CR write charges: phases {' '.join(CR_PHASES)} and one net of each steered group")
    print(f"cr_switched_wire_fF = {cr * 1e15:.3f}")
    print("# every net, largest first (port nets marked *)")
    for net, c in sorted(total.items(), key=lambda kv: (-kv[1], kv[0])):
        if net == a.ground:
            continue
        mark = "*" if net in ports else " "
        print(f"  {mark} {net:<8} {c * 1e15:8.3f} fF")
    print(f"wire_total_fF = {sum(c for _, _, c in read_caps(a.netlist)[2]) * 1e15:.3f}")
    return 0 if worst <= a.limit_pct or a.figures else 1


if __name__ == "__main__":
    sys.exit(main())
