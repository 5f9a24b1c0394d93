#!/usr/bin/env python3
"""Post script of benches/preset.sp: from preset.raw in $SIGNOFF_DIR, for each preset of the
sequence (benches/stimulus.py, preset; its cases in order: stimulus.PRESET_CASES), each of the
32 bit lines' distance from its level's midpoint (3VDDA/4 for bits 0 and 2, VDDA/4 for bits 1
and 3; line j is bit j mod 4) 50 ps before CLK falls at the pin, the end of the preset phase.
Prints (mV)
  err_mv                 the worst over every preset and line (the locked row preset_error)
  err_CASE_mv            each preset's worst (reset, read, fsw, aged)
  err_up_mv, err_lo_mv   the signed worst of each level over every preset
and (ns), for each preset, t_pw_CASE_ns (CLK rising to PW rising: what the decode and the steps
before the equalise take) and t_eq_CASE_ns (PW rising to CLK falling: the equalise and string
step), and for the preset after a read each step's time: t_decode_ns (CLK rising to ALL
rising), t_restore_ns, t_dump_ns, t_link_ns (widths of the PCHU, PD and PL pulses; the restore
of the upper lines and the dump of the lower ones share a step) and t_eq_ns.
It names each preset's worst line on a comment line. A preset cycle without its PW pulse, a PW
pulse in any other cycle, a missing step, line or file fails (exit 1)."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np  # noqa: E402
from wisp import measure  # noqa: E402
import stimulus  # noqa: E402

NS = 1e-9
STROBE = 0.05 * NS        # the levels are read this long before CLK falls
LINES = [(j, n) for j in range(16) for n in ("bl", "blb")]
STEPS = ["all", "pchu", "pd", "pl", "pw"]


def is_upper(j):
    """Line pair j belongs to bit j mod 4; bits 0 and 2 are the upper level."""
    return j % 4 in (0, 2)


def preset_cycles(ops):
    """Indices of the operations that start a preset, as wisp_ctrl decides: a CR write after
    anything but a CR write (reset, idle after reset, a read, a full-swing write), or one that
    finds AGED high ("WA")."""
    out = []
    crmode = False
    for k, op in enumerate(ops):
        kind = op[0]
        if kind == "RST":
            crmode = False
        elif kind == "W":
            if not crmode:
                out.append(k)
            crmode = True
        elif kind == "WA":
            out.append(k)
            crmode = True
        elif kind in ("R", "F", "SLEEP"):
            crmode = False
    return out


def pulse(t, v, level, t_after, t_before, t_end):
    """Rise of the first pulse of v above level that starts inside (t_after, t_before), and its
    fall, before t_end."""
    r = measure.first_crossing(t, v, level, edge="rise", t_after=t_after, t_before=t_before)
    f = measure.first_crossing(t, v, level, edge="fall", t_after=r, t_before=t_end)
    return r, f


def analyse(w, rises, cases, period):
    """w: waveforms by name ('time', 'clk', 'vdda', 'pw', step names, 'bl0' .. 'blb15');
    rises: the CLK rising-edge times (s) of every cycle of the sequence; cases: {case name:
    index into rises} of the preset cycles; period: the clock period (s). Returns the figures
    (a dict) and, for each case, its worst line's name."""
    t = w["time"]
    vdd = float(np.max(w["clk"]))
    half = vdd / 2
    out = {}
    worst_line = {}
    eu = el = 0.0
    worst_all = 0.0
    for case, k in cases.items():
        tr = measure.first_crossing(t, w["clk"], half, edge="rise", t_after=rises[k] - 1 * NS)
        tf = measure.first_crossing(t, w["clk"], half, edge="fall", t_after=tr)
        tm = tf - STROBE
        vdda = float(np.interp(tm, t, w["vdda"]))
        worst, name = -1.0, None
        for j, n in LINES:
            err = float(np.interp(tm, t, w[f"{n}{j}"])) - (0.75 if is_upper(j) else 0.25) * vdda
            if abs(err) > worst:
                worst, name = abs(err), f"{n}{j}"
            if is_upper(j):
                eu = err if abs(err) > abs(eu) else eu
            else:
                el = err if abs(err) > abs(el) else el
        out[f"err_{case}_mv"] = worst * 1e3
        worst_line[case] = name
        worst_all = max(worst_all, worst)
        pw_r = measure.first_crossing(t, w["pw"], half, edge="rise", t_after=tr, t_before=tr + period)
        if not tr < pw_r < tf:
            raise ValueError(f"preset {case}: PW rises at {pw_r / NS:.2f} ns, outside CLK high")
        out[f"t_pw_{case}_ns"] = (pw_r - tr) / NS
        out[f"t_eq_{case}_ns"] = (tf - pw_r) / NS
        if case == "read":
            out["t_decode_ns"] = (measure.first_crossing(t, w["all"], half, edge="rise", t_after=tr,
                                                         t_before=tf) - tr) / NS
            for step in ("pchu", "pd", "pl"):
                r, f = pulse(t, w[step], half, tr, tf, tf)
                out[{"pchu": "t_restore_ns", "pd": "t_dump_ns", "pl": "t_link_ns"}[step]] = (f - r) / NS
            out["t_eq_ns"] = out["t_eq_read_ns"]
    # PW pulses exactly in the preset cycles
    pw_rises = measure.crossings(t, w["pw"], half, edge="rise")
    want = sorted(rises[k] for k in cases.values())
    got = []
    for tp in pw_rises:
        k = int(np.searchsorted(rises, tp)) - 1
        got.append(rises[k] if k >= 0 else None)
    if sorted(x for x in got if x is not None) != want or None in got:
        raise ValueError(f"PW rose in cycles {[None if x is None else round(x / NS, 2) for x in got]} ns, "
                         f"presets expected at {[round(x / NS, 2) for x in want]} ns")
    out["err_mv"] = worst_all * 1e3
    out["err_up_mv"] = eu * 1e3
    out["err_lo_mv"] = el * 1e3
    return out, worst_line


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(clk)", "v(vdda)"] + [f"v(xdut.{s})" for s in STEPS]
    names += [f"v(xdut.{n}{j})" for j, n in LINES]
    raw = measure.read_raw(run / "preset.raw", names=names)
    w = {"time": raw["time"]}
    for name in names:
        w[name[2:-1].replace("xdut.", "")] = raw[name]
    ops = stimulus.preset()
    edges = stimulus.edges(ops)
    starts = preset_cycles(ops)
    if len(starts) != len(stimulus.PRESET_CASES):
        raise SystemExit(f"preset: the sequence starts {len(starts)} presets, "
                         f"not {len(stimulus.PRESET_CASES)}")
    rises = [e * NS for e in edges if e is not None]
    index = {e: i for i, e in enumerate(x for x in edges if x is not None)}
    cases = {case: index[edges[k]] for case, k in zip(stimulus.PRESET_CASES, starts)}
    try:
        out, worst_line = analyse(w, np.array(rises), cases, stimulus.T * NS)
    except (ValueError, measure.MeasureError) as err:
        raise SystemExit(f"preset: {err}")
    for case, name in worst_line.items():
        print(f"# preset {case}: worst line {name}, {out[f'err_{case}_mv']:.2f} mV")
    for key, v in out.items():
        print(f"{key} = {v:.4g}")


if __name__ == "__main__":
    main()
