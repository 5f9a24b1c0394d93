#!/usr/bin/env python3
"""Post script of benches/cell_write.sp: from cell_write.raw in $SIGNOFF_DIR, for each write of
the measured burst (benches/stimulus.py, cell_write: labelled 'burst'), each written cell's
differential v(Q) - v(QB), signed towards the written value, just before WLEN falls (the end of
its wordline window), and 5 ns after it; and the written column's lines 50 ps before CLK falls
(the end of the equalise that precedes the write's EV). Prints (mV unless named)
  dv_upper_mv, dv_lower_mv   the smallest differential of the upper (bits 0, 2) and lower
                             (bits 1, 3) level cells over the burst
  held_bits                  written cells holding their new value 5 ns after the window
  written_bits               written cells in the burst (16)
  eq_residual_mv             the largest |BL - BLB| of an upper column after its equalise,
                             over the burst's writes after the first (R19); eq_residual_lo_mv
                             the same for the lower columns
Missing vectors or edges fail."""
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
    ops = stimulus.cell_write()
    e = stimulus.edges(ops)
    burst = [k for k, op in enumerate(ops) if op[0] == "W" and len(op) > 4 and op[4] == "burst"]
    if not burst:
        raise SystemExit("cell_write: no burst in the sequence")
    cells = [f"v(xdut.xarr0.x{op[1]}_{b}.{n})" for k in burst for op in [ops[k]] for b in range(4)
             for n in ("q", "qb")]
    lines = [f"v(xdut.{n}{b})" for b in range(4) for n in ("bl", "blb")]
    w = measure.read_raw(run / "cell_write.raw", names=["v(clk)", "v(xdut.wlen)"] + lines + cells)
    t = w["time"]
    vdd = float(max(w["v(clk)"]))
    du, dl, held, n, ru, rl = [], [], 0, 0, [], []
    for i, k in enumerate(burst):
        op = ops[k]
        t_fall = measure.first_crossing(t, w["v(clk)"], vdd / 2, edge="fall", t_after=e[k] * NS)
        t_wl = measure.first_crossing(t, w["v(xdut.wlen)"], vdd / 2, edge="fall",
                                      t_after=t_fall, t_before=t_fall + stimulus.T * NS)
        for b in range(4):
            q = w[f"v(xdut.xarr0.x{op[1]}_{b}.q)"]
            qb = w[f"v(xdut.xarr0.x{op[1]}_{b}.qb)"]
            sign = 1.0 if (op[3] >> b) & 1 else -1.0
            d_end = sign * (np.interp(t_wl - 0.01 * NS, t, q) - np.interp(t_wl - 0.01 * NS, t, qb))
            d_hold = sign * (np.interp(t_wl + 5 * NS, t, q) - np.interp(t_wl + 5 * NS, t, qb))
            (du if b in (0, 2) else dl).append(float(d_end))
            held += d_hold > 0.2
            n += 1
            if i > 0:
                r = abs(np.interp(t_fall - 0.05 * NS, t, w[f"v(xdut.bl{b})"])
                        - np.interp(t_fall - 0.05 * NS, t, w[f"v(xdut.blb{b})"]))
                (ru if b in (0, 2) else rl).append(float(r))
    print(f"dv_upper_mv = {min(du) * 1e3:.4g}")
    print(f"dv_lower_mv = {min(dl) * 1e3:.4g}")
    print(f"held_bits = {held}")
    print(f"written_bits = {n}")
    print(f"eq_residual_mv = {max(ru) * 1e3:.4g}")
    print(f"eq_residual_lo_mv = {max(rl) * 1e3:.4g}")


if __name__ == "__main__":
    main()
