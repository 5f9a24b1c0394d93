#!/usr/bin/env python3
"""The model bench's transistor run: one CR group of the one-word slice with its real loads.

wisp_groupslice is netlist/wisp_coreslice.spice (the one-word slice without its control, every
supply class from its own pin) with the second CR group's half of the word taken out, so that
eight CR and eight full-swing writes fit the model bench's CPU budget:
  - kept as in the slice: the clock buffer, wisp_phases, the row decoder, the 16 word drivers
    of column address 0 and the wordline rail, the four mux slices (their select and
    precharge gate drivers serve all four bits), CR group 0 (bits 0 and 1: stack A) with its
    8 columns, the preset string, wisp_bias (VSL), every wire estimate of these nets;
  - the array quarter's bits 0 and 1 (16 rows x 2 columns of wisp_cell and their 128-row
    loads, with the quarter's wire estimates) are placed cell by cell, as
    netlist/wisp_array.spice places them; each word line also drives the two access gates of
    bits 2 and 3 (kit NMOS as in wisp_cell, source and drain at VDDAS);
  - taken out: CR group 1, the bits 2 and 3 of the array quarter and of the idle columns, the
    sense amplifiers and their output buffers (VDD, read only: no write energy is counted on
    VDD). The mux slices' bit 2 and 3 lines and data lines sit at VDDA (tied to the VDDAS pin:
    their precharge and transmission gates keep their gate load, and no charge moves through
    them); the preset string's bit 2 and 3 taps are joined to the bit 0 and 1 data lines
    (the string's taps then trim group 0's lines, as they would in the slice).
  - the VDDA users that the whole word shares (the wordline rail's read supply, the preset
    string's wells, wisp_bias) are on their own pin VDDAS; the group's cells, rails, idle
    columns and the muxes' wells stay on VDDA.
Stack B (group 1, bits 2 and 3) writes the same data as stack A in the model bench's sequence
(words 0101 and 1010), so a word's energy is 2 x (group supplies) + (shared supplies):
GROUP_SUPPLIES below are doubled, SHARED_SUPPLIES are not.

    text = groupslice.netlist(coreslice_text)
"""
import re

# supplies whose charge belongs to one CR group's half of a word (doubled for a word)
GROUP_SUPPLIES = ["vddk", "vddak", "vddal", "vddap", "vdda"]
# supplies shared by the whole word (counted once)
SHARED_SUPPLIES = ["vddp", "vddw", "vddg", "vddas"]

ROWS = 16
GROUP1_BITS = (2, 3)


def _group1_net(tok):
    """True for a net of bits 2 and 3 (the second CR group's half) in the coreslice."""
    m = re.fullmatch(r"(bl|blb)(\d+)", tok)
    if m:
        return int(m.group(2)) % 4 in GROUP1_BITS
    m = re.fullmatch(r"(vssm|vddm)(\d+)", tok)
    if m:
        return int(m.group(2)) % 4 in GROUP1_BITS
    return tok in ("d2", "db2", "d3", "db3")


def netlist(core):
    """wisp_groupslice's text from netlist/wisp_coreslice.spice's text."""
    lines = []
    for ln in core.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    head = None
    out = []
    seen = set()
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        name = tok[0]
        if name.lower() == ".subckt":
            if tok[1] != "wisp_coreslice":
                raise ValueError(f"not the coreslice subcircuit: {tok[1]}")
            head = tok[2:] + ["VDDAS"]
            out.append(".subckt wisp_groupslice " + " ".join(head))
            continue
        if name.startswith("*") or name.lower() == ".ends":
            continue
        seen.add(name)
        if name in ("XCR1",) or name.startswith("XSA") or name.startswith("XOB"):
            continue
        if name == "XARR0":
            # bits 0 and 1 of the array quarter, cell by cell (netlist/wisp_array.spice)
            for r in range(ROWS):
                out.append(f"X{r}_0 bl0 blb0 lwl{r}_0 VDDA vssm0 VDDA VSS wisp_cell")
                out.append(f"X{r}_1 bl1 blb1 lwl{r}_0 vddm1 vsl VDDA VSS wisp_cell lpu=2")
            out.append("XL0 bl0 blb0 VDDA VSS wisp_colload")
            out.append("XL1 bl1 blb1 VDDA VSS wisp_colload")
            # the array quarter's wire estimates of these nets (netlist/wisp_array.spice)
            out += ["CBL0 bl0 VSS 40.0f", "CBLB0 blb0 VSS 40.0f", "CVM0 vssm0 VSS 5.0f",
                    "CBL1 bl1 VSS 40.0f", "CBLB1 blb1 VSS 40.0f", "CVM1 vddm1 VSS 5.0f",
                    "CVSL vsl VSS 2.5f"]
            for r in range(ROWS):
                out.append(f"CW{r} lwl{r}_0 VSS 2.0f")
                # the word's bits 2 and 3 access gates, which the word line also drives
                # (wisp_cell's XPGL, its channel at the precharged lines)
                for b in GROUP1_BITS:
                    out.append(f"XPG{r}_{b} VDDAS lwl{r}_0 VDDAS VSS sky130_fd_pr__nfet_01v8 "
                               "W=0.42 L=0.15 ad=0.061 as=0.063 pd=0.71 ps=1.00")
            continue
        nets = tok[1:]
        if any(_group1_net(t) for t in nets) and name[0] in "XC" and name != "XPR" and not name.startswith("XMX"):
            # idle columns, wires and rails of bits 2 and 3
            continue
        if name == "XPR":
            swap = {"d2": "d0", "db2": "db0", "d3": "d1", "db3": "db1"}
            nets = [swap.get(t, t) for t in nets]
            nets = ["VDDAS" if t == "VDDA" else t for t in nets]
        elif name.startswith("XMX"):
            nets = ["VDDAS" if _group1_net(t) else t for t in nets]
        elif name in ("XWR", "XBI"):
            nets = ["VDDAS" if t == "VDDA" else t for t in nets]
        out.append(" ".join([name] + nets))
    if head is None:
        raise ValueError("no wisp_coreslice subcircuit in the text")
    for need in ("XCR0", "XCR1", "XARR0", "XPR", "XPH", "XRD", "XWR", "XMX0", "XMX3", "XBI"):
        if need not in seen:
            raise ValueError(f"the coreslice has no instance {need}")
    out.append(".ends wisp_groupslice")
    return ("* wisp_groupslice: written by model/groupslice.py from netlist/wisp_coreslice.spice\n"
            + "\n".join(out) + "\n")


if __name__ == "__main__":
    import pathlib
    import sys
    root = pathlib.Path(__file__).resolve().parents[1]
    sys.stdout.write(netlist((root / "netlist" / "wisp_coreslice.spice").read_text()))
