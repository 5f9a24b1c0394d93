#!/usr/bin/env python3
"""Post script of benches/write_energy.sp (the whole macro) and benches/core_energy.sp (the
one-word slice with the CR group): write energy per word by supply and by who pays it, from
NAME.raw in $SIGNOFF_DIR, over the sequence benches/stimulus.py gives for NAME.

    python3 benches/write_energy.py write_energy|core_energy

Supplies (wisp_core's classes, netlist/make_netlists.py): the counted ones are
  shared (S, paid by both modes): vddp (phases), vddw (wordline, row select), vddg (mux
    selects and precharge gates), vdda (array, cells, rails)
  mode (K in CR writes, F in full-swing writes): vddk (CR groups' logic and, in full-swing
    writes, their drivers), vddak (bootstrap drivers), vddal (CR line supply), vddap (the
    lines' precharge: the full-swing write's restore)
vdd (control registers, clock tree, sense amplifiers) is common to both and belongs to the power
row; vddar (the preset string) is part of the preset energy.
A pass's window runs from the rising edge of its write 1 to the edge after its write 8: eight
writes' phases and eight restore tails (the first of them write 0's). Per word:
  E = sum over counted supplies / 8;  ratio = E_cr / E_fsw = (S_cr + K) / (S_fsw + F).
Printed (pJ a word unless named): cr_pj, fsw_pj, s_cr_pj, s_fsw_pj, k_pj, f_pj, each supply in
each mode (cr_vddk_pj ...), ratio_schematic_pct (the burst in one column; the locked row's
ratio_pct is the extracted core's and is printed by the run that simulates it), ratio_x_pct
(the burst whose column address changes every write), preset_pj (the preset write's cycle,
counted supplies and string, less one CR write), restore_pj (precharge supply in the first read
after the burst, less a steady read's), break_even_writes ((preset + restore) / (E_fsw - E_cr)),
burst8_cr_over_fsw_pct ((8 E_cr + preset + restore) / (8 E_fsw)), and check_bit_errors (the
reads after each full-swing pass, from the DOUT flip-flops)."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from wisp import measure  # noqa: E402
import stimulus  # noqa: E402

SHARED = ["vddp", "vddw", "vddg", "vdda"]
MODE = ["vddk", "vddak", "vddal", "vddap"]
COUNTED = SHARED + MODE
NS = 1e-9


def label(op):
    if op[0] in ("W", "F"):
        return op[4] if len(op) > 4 else None
    if op[0] == "R":
        return op[3] if len(op) > 3 else None
    return None


def main(name):
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    sup = COUNTED + ["vdd", "vddar"]
    names = ["v(clk)"] + [f"v(f{b})" for b in range(4)]
    names += [f"i({s})" for s in sup] + [f"v({s})" for s in sup]
    w = measure.read_raw(run / f"{name}.raw", names=names)
    t = w["time"]
    ops = {"write_energy": stimulus.write_energy, "core_energy": stimulus.core_energy}[name]()
    e = stimulus.edges(ops)
    labels = [label(op) for op in ops]

    def window(k0, k1):
        return measure.energy_by_supply(w, sup, e[k0] * NS, e[k1] * NS)

    def cycle(lab):
        if labels.count(lab) != 1:
            raise SystemExit(f"{name}: the sequence has {labels.count(lab)} cycles labelled {lab}")
        k = labels.index(lab)
        return window(k, k + 1)

    out = {}
    per = {}
    for mode, lab in (("cr", "cr"), ("fsw", "crf"), ("crx", "crx"), ("fswx", "crxf")):
        idx = [k for k, x in enumerate(labels) if x == lab]
        if not idx:
            continue
        if len(idx) != 8 or idx != list(range(idx[0], idx[0] + 8)) or labels[idx[0] - 1] != lab + "0":
            raise SystemExit(f"{name}: pass {lab} is not a write 0 followed by eight writes")
        ew = window(idx[0], idx[-1] + 1)
        per[mode] = {s: ew[s] / 8 for s in sup}
        for s in COUNTED:
            out[f"{mode}_{s}_pj"] = per[mode][s] * 1e12
        out[f"{mode}_pj"] = sum(per[mode][s] for s in COUNTED) * 1e12
    if "cr" not in per or "fsw" not in per:
        raise SystemExit(f"{name}: no CR or no full-swing pass in the sequence")
    s_cr = sum(per["cr"][s] for s in SHARED) * 1e12
    s_fsw = sum(per["fsw"][s] for s in SHARED) * 1e12
    k = sum(per["cr"][s] for s in MODE) * 1e12
    f = sum(per["fsw"][s] for s in MODE) * 1e12
    out.update(s_cr_pj=s_cr, s_fsw_pj=s_fsw, k_pj=k, f_pj=f)
    out["ratio_schematic_pct"] = measure.write_ratio_pct(s_cr, k, s_fsw, f)
    if "crx" in per and "fswx" in per:
        out["ratio_x_pct"] = 100.0 * out["crx_pj"] / out["fswx_pj"]
    # preset: the preset write's cycle, counted supplies and the string, less one CR write
    pc = cycle("cr0")
    out["preset_pj"] = (sum(pc[s] for s in COUNTED + ["vddar"]) * 1e12) - out["cr_pj"]
    out["preset_string_pj"] = pc["vddar"] * 1e12
    out["restore_pj"] = (cycle("restore_cr")["vddap"] - cycle("steady2_cr")["vddap"]) * 1e12
    be, pct = measure.burst_figures(out["preset_pj"], out["restore_pj"], out["cr_pj"], out["fsw_pj"], 8)
    out["break_even_writes"] = be
    out["burst8_cr_over_fsw_pct"] = pct
    # the full-swing passes wrote: each pass's check read, and the core's reads of every word
    vdd = float(max(w["v(clk)"]))
    mem, errors, words = {}, 0, 0
    for kk, op in enumerate(ops):
        if op[0] in ("W", "F"):
            mem[(op[1], op[2])] = op[3]
        if op[0] == "R" and (label(op) or "").startswith("check"):
            ts = (e[kk] + stimulus.T + stimulus.SAMPLE) * NS
            got = [measure.sample(t, w[f"v(f{b})"], [ts], vdd / 2, margin=0.3)[0] for b in range(4)]
            errors += measure.bit_errors([(mem[(op[1], op[2])] >> b) & 1 for b in range(4)], got)
            words += 1
    if not words:
        raise SystemExit(f"{name}: no check read in the sequence")
    out["check_bit_errors"] = errors
    out["check_words_read"] = words
    for key, v in out.items():
        print(f"{key} = {v:.4g}" if isinstance(v, float) else f"{key} = {v}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("write_energy", "core_energy"):
        raise SystemExit("usage: write_energy.py write_energy|core_energy")
    main(sys.argv[1])
