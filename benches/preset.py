#!/usr/bin/env python3
"""Post script of benches/preset.sp: from preset.raw in $SIGNOFF_DIR, for each preset of the
sequence (benches/stimulus.py, preset: the first from VDDA, the second with AGED from parked
levels), each of the 32 bit lines' distance from its level's midpoint (3VDDA/4 for bits 0 and
2, VDDA/4 for bits 1 and 3; line j is bit j mod 4) 50 ps before CLK falls, the end of the
preset phase. Prints (mV) err_mv (the worst over both presets and all lines: the locked row),
err_up_mv and err_lo_mv (signed worst of each level), err_vdda_mv and err_aged_mv (each
preset's worst), and, for the first preset, each step's time (ns): t_decode_ns (CLK rising to
ALL rising), t_restore_ns, t_dump_ns, t_link_ns (widths of the PCH, PD and PL pulses) and
t_eq_ns (PW rising to CLK falling: the equalise and string step). A missing step is a failure."""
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


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = [f"v(xdut.{n}{j})" for j in range(16) for n in ("bl", "blb")]
    steps = ["v(xdut.all)", "v(xdut.pch)", "v(xdut.pd)", "v(xdut.pl)", "v(xdut.pw)"]
    w = measure.read_raw(run / "preset.raw", names=["v(clk)", "v(vdda)"] + steps + lines)
    t = w["time"]
    ops = stimulus.preset()
    e = stimulus.edges(ops)
    presets = [k for k, op in enumerate(ops) if op[0] == "WA" or (op[0] == "W" and k == 3)]
    if [ops[k][0] for k in presets] != ["W", "WA"]:
        raise SystemExit("preset: the sequence does not hold a preset from VDDA and an aged one")
    vdd = float(max(w["v(clk)"]))
    out = {}
    worst = {}
    eu = el = 0.0
    for tag, k in zip(("vdda", "aged"), presets):
        tf = measure.first_crossing(t, w["v(clk)"], vdd / 2, edge="fall", t_after=e[k] * NS)
        tm = tf - 0.05 * NS
        vdda = float(np.interp(tm, t, w["v(vdda)"]))
        worst[tag] = 0.0
        for j in range(16):
            mid = 0.75 * vdda if j % 4 in (0, 2) else 0.25 * vdda
            for n in ("bl", "blb"):
                err = float(np.interp(tm, t, w[f"v(xdut.{n}{j})"])) - mid
                worst[tag] = max(worst[tag], abs(err))
                if j % 4 in (0, 2):
                    eu = err if abs(err) > abs(eu) else eu
                else:
                    el = err if abs(err) > abs(el) else el
        out[f"err_{tag}_mv"] = worst[tag] * 1e3
    out["err_mv"] = max(worst.values()) * 1e3
    out["err_up_mv"] = eu * 1e3
    out["err_lo_mv"] = el * 1e3
    # step times of the first preset
    k = presets[0]
    t0, t1 = e[k] * NS, (e[k] + stimulus.T) * NS
    tr = measure.first_crossing(t, w["v(clk)"], vdd / 2, edge="rise", t_after=t0 - 1 * NS)
    tf = measure.first_crossing(t, w["v(clk)"], vdd / 2, edge="fall", t_after=t0)

    def pulse(name):
        r = measure.first_crossing(t, w[name], vdd / 2, edge="rise", t_after=tr, t_before=tf)
        f = measure.first_crossing(t, w[name], vdd / 2, edge="fall", t_after=r, t_before=t1)
        return r, f
    out["t_decode_ns"] = (pulse("v(xdut.all)")[0] - tr) / NS
    for step, name in (("restore", "v(xdut.pch)"), ("dump", "v(xdut.pd)"), ("link", "v(xdut.pl)")):
        r, f = pulse(name)
        out[f"t_{step}_ns"] = (f - r) / NS
    out["t_eq_ns"] = (tf - pulse("v(xdut.pw)")[0]) / NS
    for key, v in out.items():
        print(f"{key} = {v:.4g}")


if __name__ == "__main__":
    main()
