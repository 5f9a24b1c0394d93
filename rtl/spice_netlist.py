#!/usr/bin/env python3
"""spice_netlist: writes a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

    python3 rtl/spice_netlist.py --json build/rtl/wisp_ctrl.json --top wisp_ctrl \
        --kit $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
        --source rtl/wisp_ctrl.sv --out build/rtl/wisp_ctrl.spice

The subcircuit's ports are the module's ports in their declared order, buses flattened
least significant bit first (ADDR0..ADDR5), then VDD and VSS. Each instance lists its
pins in the order of the kit's own .subckt line; the cell's VPWR and VPB go to VDD, VGND
and VNB to VSS. The file does not include the kit: the deck or signoff supplies it. Its
header counts the instances and the transistors (each kit cell's X or M lines in the kit's
SPICE, times its instances).

It fails (exit 1, nothing written) on a cell that the kit's SPICE does not hold, a pin
that the kit's cell does not have, an input pin left open, a constant on a pin (constants
must be tie cells), an inout port, a net read but driven by nothing, a net driven twice,
a port net that nothing reads or drives, and two ports on one net; on a missing or
unreadable file it exits 2.
"""

import argparse
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ["VDD", "VSS"]


class NetlistError(Exception):
    """A netlist that must not be written."""


def read_kit_subckts(path, devices=None):
    """Returns {cell name: [pins in .subckt order]} from a SPICE library; fills devices (a
    dict, if given) with {cell name: transistors (X or M lines) in its subcircuit}."""
    cells = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line[:7].lower() == ".subckt":
            words = line.split()
            i += 1
            while i < len(lines) and lines[i].startswith("+"):
                words += lines[i][1:].split()
                i += 1
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
            n = 0
            while i < len(lines) and lines[i][:5].lower() != ".ends":
                if lines[i][:1] in "XxMm":
                    n += 1
                i += 1
            if devices is not None:
                devices[words[1]] = n
        else:
            i += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def flat_name(port, index, width):
    return port if width == 1 else f"{port}{index}"


def sanitize(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def convert(design, top, kit_cells):
    """Returns (port list, instance lines, summary) for module top of a Yosys JSON design."""
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the JSON (has: {', '.join(modules)})")
    mod = modules[top]
    errors = []

    # ---- ports, flattened LSB first
    ports = []                      # (flat name, direction, bit)
    for pname, p in mod["ports"].items():
        direction = p["direction"]
        if direction not in ("input", "output"):
            errors.append(f"port {pname}: direction {direction} is not supported")
            continue
        bits = p["bits"]
        width = len(bits)
        offset = p.get("offset", 0)
        upto = p.get("upto", 0)
        for k, bit in enumerate(bits):
            index = (offset + width - 1 - k) if upto else (offset + k)
            ports.append((flat_name(pname, index, width), direction, bit))
    # bits[k] is the k-th least significant bit; keep LSB first whatever the index order
    names = [n for n, _, _ in ports]
    for supply in SUPPLIES:
        if supply in names:
            errors.append(f"port {supply} clashes with the supply of the same name")

    net_name = {}
    port_of_bit = {}
    for name, direction, bit in ports:
        if isinstance(bit, str):
            errors.append(f"port {name} is tied to the constant '{bit}': use a tie cell")
            continue
        if bit in port_of_bit:
            errors.append(f"ports {port_of_bit[bit]} and {name} are one net")
            continue
        port_of_bit[bit] = name
        net_name[bit] = name

    # ---- internal net names: a public name where Yosys has one, else n<bit>
    used = set(names) | set(SUPPLIES)
    candidates = {}
    for nname, n in mod.get("netnames", {}).items():
        if n.get("hide_name", 1):
            continue
        bits = n["bits"]
        for k, bit in enumerate(bits):
            if isinstance(bit, str) or bit in net_name:
                continue
            cand = sanitize(nname) if len(bits) == 1 else f"{sanitize(nname)}_{k + n.get('offset', 0)}"
            if bit not in candidates or len(cand) < len(candidates[bit]):
                candidates[bit] = cand

    def name_of(bit):
        if bit not in net_name:
            cand = candidates.get(bit, f"n{bit}")
            while cand in used:
                cand = f"{cand}_{bit}"
            used.add(cand)
            net_name[bit] = cand
        return net_name[bit]

    # ---- drivers and readers of every net
    drivers = {b: [] for b in port_of_bit}
    readers = {b: [] for b in port_of_bit}
    for name, direction, bit in ports:
        if isinstance(bit, str):
            continue
        (drivers if direction == "input" else readers)[bit].append(f"port {name}")

    lines = []
    count = {}
    inst_used = set()
    for cname, cell in mod.get("cells", {}).items():
        ctype = cell["type"]
        if ctype.startswith("$"):
            errors.append(f"cell {cname}: internal cell {ctype} left in the netlist")
            continue
        if ctype not in kit_cells:
            errors.append(f"cell {cname}: {ctype} is not in the kit's SPICE")
            continue
        kit_pins = kit_cells[ctype]
        conns = cell.get("connections", {})
        dirs = cell.get("port_directions", {})
        for pin in conns:
            if pin not in kit_pins:
                errors.append(f"cell {cname} ({ctype}): pin {pin} is not in the kit's .subckt")
        if cell.get("hide_name", 1):
            inst = f"X{len(lines)}_{ctype.rsplit('__', 1)[-1]}"
        else:
            inst = "X" + sanitize(cname)
        while inst in inst_used:
            inst += "_"
        inst_used.add(inst)
        nodes = []
        for pin in kit_pins:
            if pin in POWER and pin not in conns:
                nodes.append(POWER[pin])
                continue
            bits = conns.get(pin, [])
            direction = dirs.get(pin)
            if len(bits) > 1:
                errors.append(f"cell {cname} ({ctype}): pin {pin} is {len(bits)} bits wide")
                continue
            if not bits:
                if direction == "output":
                    # an output left open, e.g. the unused side of a tie cell
                    nodes.append(f"{inst}_{pin}_open")
                else:
                    errors.append(f"cell {cname} ({ctype}): pin {pin} is not connected")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                errors.append(f"cell {cname} ({ctype}): pin {pin} is tied to the constant "
                              f"'{bit}': use a tie cell")
                continue
            drivers.setdefault(bit, [])
            readers.setdefault(bit, [])
            if direction == "output":
                drivers[bit].append(f"{cname}.{pin}")
            elif direction == "input":
                readers[bit].append(f"{cname}.{pin}")
            else:
                errors.append(f"cell {cname} ({ctype}): pin {pin} is {direction}")
            nodes.append(bit)
        lines.append((inst, nodes, ctype))
        count[ctype] = count.get(ctype, 0) + 1

    for bit in sorted(set(drivers) | set(readers), key=str):
        d, r = drivers.get(bit, []), readers.get(bit, [])
        label = port_of_bit.get(bit, f"net {bit}")
        if len(d) > 1:
            errors.append(f"{label} is driven {len(d)} times: {', '.join(d)}")
        if not d and r:
            errors.append(f"{label} is read by {', '.join(r)} but driven by nothing")
        if d and not r and bit in port_of_bit:
            errors.append(f"input {label} is read by nothing")
        if not d and not r:
            errors.append(f"{label} is connected to nothing")

    if errors:
        raise NetlistError("\n".join(errors))

    out = []
    for inst, nodes, ctype in lines:
        out.append(" ".join([inst] + [n if isinstance(n, str) else name_of(n) for n in nodes]
                            + [ctype]))
    return names + SUPPLIES, out, count


def wrap(words, first, width=100):
    lines, cur = [], first
    for w in words:
        if len(cur) + 1 + len(w) > width:
            lines.append(cur)
            cur = "+"
        cur += " " + w
    lines.append(cur)
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", required=True, help="Yosys write_json output")
    ap.add_argument("--top", required=True, help="module to write")
    ap.add_argument("--kit", required=True, help="the kit's standard-cell SPICE")
    ap.add_argument("--source", default="", help="the RTL it was synthesised from (named in the header)")
    ap.add_argument("--out", required=True, help="SPICE file to write")
    args = ap.parse_args(argv)

    try:
        with open(args.json) as f:
            design = json.load(f)
        devices = {}
        kit_cells = read_kit_subckts(args.kit, devices)
    except (OSError, ValueError) as e:
        print(f"spice_netlist: error: {e}", file=sys.stderr)
        return 2
    try:
        ports, insts, count = convert(design, args.top, kit_cells)
    except NetlistError as e:
        for line in str(e).splitlines():
            print(f"spice_netlist: error: {line}", file=sys.stderr)
        return 1

    total = sum(count.values())
    mos = sum(devices[c] * n for c, n in count.items())
    src = f" (synthesised from {args.source})" if args.source else ""
    text = [
        f"* {args.top}: generated by rtl/spice_netlist.py from {args.json}{src}; do not edit.",
        f"* Kit cells only: {total} instances, {mos} transistors (summed over the kit cells'",
        "* subcircuits). Each instance's pins follow the kit's .subckt line, VPWR and VPB on VDD,",
        "* VGND and VNB on VSS. The kit's cell SPICE is not included here.",
        "* Cells: " + ", ".join(f"{n} {c.rsplit('__', 1)[-1]}" for c, n in sorted(count.items())),
    ]
    text += wrap(ports, f".subckt {args.top}")
    text += insts
    text.append(f".ends {args.top}")
    try:
        with open(args.out, "w") as f:
            f.write("\n".join(text) + "\n")
    except OSError as e:
        print(f"spice_netlist: error: {e}", file=sys.stderr)
        return 2
    print(f"spice_netlist: {args.out}: {total} cells, {mos} transistors, ports {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
