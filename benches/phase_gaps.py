#!/usr/bin/env python3
"""Post script of benches/phase_gaps.sp: from phase_gaps.raw in $SIGNOFF_DIR, the gaps (ns)
around the second CR write of the burst (row 2, benches/stimulus.py phase_gaps), each net taken
at half its own rail (EQ at VDDA/2, it runs from the CR group's VDDA driver supply; EV, the
local wordline LWL (VDD in CR writes) and HOLD at VDD/2):
  gap_eq_ev_ns    EQ falls (CLK falling) to EV rises: both on would short VDDA to VSS
  gap_ev_wl_ns    EV rises to LWL rises: the lines move before the cells open
  gap_wl_ev_ns    LWL falls (after CLK rising) to EV falls: the cells close first
  gap_ev_eq_ns    EV falls to the next EQ rises
  gap_wl_hold_ns  LWL falls to HOLD falls: the next address reaches the array only after
  min_gap_ns      the smallest of them
A missing edge fails."""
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
    eq, ev, wl, hold = "v(xdut.xcr0.eq)", "v(xdut.xcr0.ev)", "v(xdut.lwl2_0)", "v(xdut.hold)"
    w = measure.read_raw(run / "phase_gaps.raw", names=["v(clk)", "v(vdd)", "v(vdda)", eq, ev, wl, hold])
    t = w["time"]
    ops = stimulus.phase_gaps()
    e = stimulus.edges(ops)
    k = next(i for i, op in enumerate(ops) if op[0] == "W" and op[1] == 2)
    hv, ha = float(np.median(w["v(vdd)"])) / 2, float(np.median(w["v(vdda)"])) / 2
    t0, t1 = e[k] * NS, (e[k] + 1.5 * stimulus.T) * NS

    def edge(name, level, kind, after):
        return measure.first_crossing(t, w[name], level, edge=kind, t_after=after, t_before=t1)
    tck = edge("v(clk)", hv, "fall", t0)
    eq_f = edge(eq, ha, "fall", t0)
    ev_r = edge(ev, hv, "rise", eq_f)
    wl_r = edge(wl, hv, "rise", tck)
    wl_f = edge(wl, hv, "fall", wl_r)
    ev_f = edge(ev, hv, "fall", ev_r)
    eq_r = edge(eq, ha, "rise", ev_r)
    hd_f = edge(hold, hv, "fall", wl_r)
    g = {"gap_eq_ev_ns": ev_r - eq_f, "gap_ev_wl_ns": wl_r - ev_r, "gap_wl_ev_ns": ev_f - wl_f,
         "gap_ev_eq_ns": eq_r - ev_f, "gap_wl_hold_ns": hd_f - wl_f}
    for key, v in g.items():
        print(f"{key} = {v / NS:.4g}")
    print(f"min_gap_ns = {min(g.values()) / NS:.4g}")


if __name__ == "__main__":
    main()
