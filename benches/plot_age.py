#!/usr/bin/env python3
"""Draws the datasheet's two curves of the age timer from the runs of `make droop-rate` and
`make age` (ngspice wrdata files in build/), drawn by ImageMagick's convert from a vector (MVG) file:

  doc/droop_ff.png  how far each parked level has moved (mV) over 20 us at ff, 85 C, with
                    T_age at ff and the bound (half the time to 100 mV of the fastest line)
  doc/age_x.png     the timing node x and AGED after a RESET at ff, tt and ss

Usage: python3 benches/plot_age.py  (after make droop-rate and make age). It fails if a run's
file is missing.
"""
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
W, H, L, R, T, B = 640, 400, 70, 20, 30, 50          # canvas and margins, px
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#555555"]


def load(path, columns):
    """wrdata file: time, value pairs; returns time and the value columns."""
    if not path.exists():
        sys.exit(f"missing {path}: run make droop-rate and make age first")
    data = np.loadtxt(path)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def mvg_plot(curves, xlim, ylim, xlabel, ylabel, title, marks=()):
    """curves: (x, y, label); marks: ('v' or 'h', value, label). Returns ImageMagick MVG text."""
    def px(x):
        return L + (x - xlim[0]) / (xlim[1] - xlim[0]) * (W - L - R)

    def py(y):
        return H - B - (y - ylim[0]) / (ylim[1] - ylim[0]) * (H - T - B)

    def text(x, y, s, colour="black", anchor="start"):
        shift = {"start": 0, "middle": -3.3 * len(s), "end": -6.6 * len(s)}[anchor]
        return [f"fill '{colour}'", "stroke none", f"text {x + shift:.1f},{y:.1f} '{s}'"]

    out = [f"viewbox 0 0 {W} {H}", "fill white", f"rectangle 0,0 {W},{H}", "font-size 12",
           "fill none", "stroke black", "stroke-width 1", f"rectangle {L},{T} {W - R},{H - B}"]
    out += text(W / 2 + 30, 16, title, anchor="middle")
    out += text(W / 2, H - 12, xlabel, anchor="middle")
    out += text(4, T - 8, ylabel)
    for k in range(6):
        xv = xlim[0] + k * (xlim[1] - xlim[0]) / 5
        yv = ylim[0] + k * (ylim[1] - ylim[0]) / 5
        out += text(px(xv), H - B + 15, f"{xv:g}", anchor="middle")
        out += text(L - 5, py(yv) + 4, f"{yv:g}", anchor="end")
    for kind, value, label in marks:
        out += ["fill none", "stroke '#888888'", "stroke-dasharray 4 3"]
        if kind == "v":
            out.append(f"line {px(value):.1f},{T} {px(value):.1f},{H - B}")
            out += ["stroke-dasharray none"] + text(px(value) + 3, T + 14, label, "#444444")
        else:
            out.append(f"line {L},{py(value):.1f} {W - R},{py(value):.1f}")
            out += ["stroke-dasharray none"] + text(W - R - 3, py(value) - 3, label, "#444444", "end")
    for n, (x, y, label) in enumerate(curves):
        step = max(1, len(x) // 600)
        c = COLOURS[n % len(COLOURS)]
        pts = " ".join(f"{px(a):.1f},{py(np.clip(b, *ylim)):.1f}" for a, b in zip(x[::step], y[::step]))
        out += ["fill none", f"stroke '{c}'", "stroke-width 1.5", f"polyline {pts}", "stroke-width 1"]
        out += text(L + 15, T + 36 + 15 * n, label, c)
    return "\n".join(out) + "\n"


def write_png(mvg, name):
    mvg_path = ROOT / "build" / (name + ".mvg")
    mvg_path.parent.mkdir(exist_ok=True)
    mvg_path.write_text(mvg)
    subprocess.run(["convert", "-font", "DejaVu-Sans", f"mvg:{mvg_path}", "+dither", "-colors", "48",
                    str(ROOT / "doc" / (name + ".png"))],
                   check=True)


def figure(log, name):
    for line in log.read_text().splitlines():
        if line.startswith(name + " ="):
            return float(line.split("=")[1])
    sys.exit(f"{log} has no {name}")


def main():
    runs = ROOT / "build"
    t, v = load(runs / "droop-rate/sim-ff/spec/droop_rate/ff/droop.txt", 8)
    lines = [(v[0], "BL0 from 3VDDA/4"), (v[2], "BL1 from VDDA/4"),
             (v[4], "BL2 from VDDA"), (v[6], "BL3 from VDDA/2"), (v[7], "BLB3 from 0 (rising)")]
    t_age = figure(runs / "age/sim-ff/spec/age/ff/run.log", "t_age_restart_ns") / 1000
    bound = figure(runs / "droop-rate/sim-ff/spec/droop_rate/ff/run.log", "t100_top_ns") / 2000
    curves = [(t * 1e6, np.abs(y - y[0]) * 1000, label) for y, label in lines]
    write_png(mvg_plot(curves, (0, 20), (0, 200), "time after parking (us)", "|level moved| (mV)",
                       "Parked bit lines, ff 85 C, VDDA 1.40 V (array quarter, worst data)",
                       [("v", t_age, f"T_age {t_age:.2f} us"), ("v", bound, f"bound {bound:.1f} us"),
                        ("h", 100, "100 mV")]), "droop_ff")
    curves = []
    for corner in ("ff", "tt", "ss"):
        t, (reset, x, aged) = load(runs / f"age/sim-{corner}/spec/age/{corner}/age.txt", 3)
        keep = (t > 2.49e-6) & (t < 3.7e-6)
        curves.append(((t[keep] - 2.5e-6) * 1e6, x[keep], f"x, {corner}"))
        curves.append(((t[keep] - 2.5e-6) * 1e6, aged[keep], f"AGED, {corner}"))
    write_png(mvg_plot(curves, (0, 1.2), (0, 2), "time after RESET (us)", "V",
                       "wisp_age: timing node x and AGED after a 2 ns RESET"), "age_x")


if __name__ == "__main__":
    main()
