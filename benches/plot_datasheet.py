#!/usr/bin/env python3
"""Draws the datasheet's curves (doc/datasheet.md) from finished runs, with ImageMagick's
convert (the same drawing code as benches/plot_age.py):

  doc/ds_energy_burst.png   write energy per word against burst length, CR (with one preset
                            and one restore a burst) and full swing, from write_energy at tt
  doc/ds_preset.png         preset level error at each corner and at ss 85 C, from preset
  doc/ds_access.png         read access (worst read) at each corner and temperature run, from
                            read_access
  doc/ds_leakage.png        array leakage and VSL against the trim code at ff, from leakage_codes
                            (a command bench: its figures are in command.log)
  doc/ds_loop.png           the bias loop's gain and phase at codes 0 and 7, at tt, ss and ff,
                            from stability

    python3 benches/plot_datasheet.py RUNS [--leak DIR] [--only NAME ...]

RUNS is a folder of signoff's runs (build/signoff/wisp of `signoff run`, or the --out of a
`signoff sim`), holding spec/BENCH/CORNER[...]/post.log or run.log; --leak is the --out of
`make leakage-codes` (default build/leakage-codes/sim-ff). Each plot names, in its title, the
bench that made it; a run folder or figure that is missing fails the script (exit 1): nothing
is drawn from a default.
"""
import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from plot_age import mvg_plot, write_png            # noqa: E402
from wisp import measure                             # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def figures(path):
    """name = number lines of a run's log."""
    if not path.exists():
        sys.exit(f"plot_datasheet: missing {path}")
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def need(figs, name, where):
    if name not in figs:
        sys.exit(f"plot_datasheet: {where} has no figure {name}")
    return figs[name]


def run_dirs(runs, bench):
    """Folders of one bench's runs: spec/BENCH/WHERE (WHERE = corner, or corner and point)."""
    base = runs / "spec" / bench
    dirs = sorted(d for d in base.glob("*") if d.is_dir()) if base.exists() else []
    if not dirs:
        sys.exit(f"plot_datasheet: no runs of {bench} under {base}")
    return dirs


def energy_burst(runs):
    d = runs / "spec" / "write_energy" / "tt"
    f = figures(d / "post.log")
    cr, fsw = need(f, "cr_pj", d), need(f, "fsw_pj", d)
    pre, res = need(f, "preset_pj", d), need(f, "restore_pj", d)
    n = np.arange(1, 65)
    cr_n = np.array([measure.burst_figures(pre, res, cr, fsw, int(k))[1] * fsw / 100 for k in n])
    be = (pre + res) / (fsw - cr)
    top = float(np.ceil(max(cr_n[1], fsw) + 0.5))
    write_png(mvg_plot([(n, cr_n, f"CR, one preset and restore a burst ({pre:.2f} + {res:.2f} pJ)"),
                        (n, np.full(n.shape, fsw), f"full swing, {fsw:.3f} pJ a word"),
                        (n, np.full(n.shape, cr), f"CR alone, {cr:.3f} pJ a word")],
                       (0, 64), (0, top), "writes in the burst", "pJ per word",
                       "Write energy per word, tt (write_energy; extracted CR group)",
                       [("v", be, f"break-even {be:.1f}")]), "ds_energy_burst")


def preset(runs):
    xs, ys, labels = [], [], []
    # the lock's five corners, then ss at 85 C (the row preset_error_hot)
    points = [(c, c) for c in CORNERS] + [("ss_temp_85", "ss 85 C")]
    for k, (folder, label) in enumerate(points):
        d = runs / "spec" / "preset" / folder
        f = figures(d / "post.log") if (d / "post.log").exists() else figures(d / "run.log")
        name = "err_mv"              # the worst line over every preset of the bench
        xs.append(k)
        ys.append(need(f, name, d))
        labels.append(label)
    marks = [("h", 25, "limit 25 mV"), ("h", 15, "aim 15 mV")]
    curves = [(np.array([x - 0.2, x - 0.2, x + 0.2, x + 0.2]), np.array([0, y, y, 0]),
               f"{c}: {y:.1f} mV") for x, y, c in zip(xs, ys, labels)]
    write_png(mvg_plot(curves, (-0.5, 5.5), (0, 30),
                       "corner: tt ss ff sf fs, ss 85 C (left to right)", "mV",
                       "Preset level error, worst line of four presets (preset; extracted CR group)",
                       marks),
              "ds_preset")


def access(runs):
    pts = []
    for d in run_dirs(runs, "read_access"):
        f = figures(d / "post.log")
        pts.append((d.name, need(f, "t_access_ns", d)))
    xs = np.arange(len(pts))
    curves = [(np.array([x - 0.2, x - 0.2, x + 0.2, x + 0.2]), np.array([0, v, v, 0]),
               f"{w}: {v:.3f} ns") for x, (w, v) in zip(xs, pts)]
    write_png(mvg_plot(curves, (-0.5, len(pts) - 0.5), (0, 7), "run (left to right as listed)",
                       "ns", "Read access, worst read (read_access; extracted CR group)",
                       [("h", 6, "limit 6 ns")]), "ds_access")


def leakage(leak):
    d = leak / "spec" / "leakage_codes" / "ff"
    f = figures(d / "command.log")
    codes = np.arange(8)
    lk = np.array([need(f, f"leak_code{c}_na", d) for c in codes])
    vsl = np.array([need(f, f"vsl{c}_mv", d) for c in codes])
    gnd = need(f, "leak_gnd_na", d)
    top = float(np.ceil(gnd * 1.1 / 10) * 10)
    write_png(mvg_plot([(codes, lk, "array leakage at the code (nA)"),
                        (codes, vsl * top / 1000, f"VSL (mV, scaled: {top:g} nA = 1000 mV)")],
                       (0, 7), (0, top), "trim code", "nA",
                       "Standby at ff 85 C (leakage_codes; schematic, 16 x 16 array)",
                       [("h", gnd, f"source line grounded {gnd:.0f} nA"),
                        ("h", gnd / 2, "half of it")]), "ds_leakage")


def loop(runs):
    curves = []
    # tt and the two extremes of the loop's margin (ff lowest, ss highest at the last run)
    for d in [x for x in run_dirs(runs, "stability") if x.name in ("tt", "ss", "ff")]:
        for code in (0, 7):
            p = d / f"loop_code{code}.txt"
            if not p.exists():
                sys.exit(f"plot_datasheet: missing {p}")
            data = np.loadtxt(p)
            fr, gain, ph = data[:, 0], data[:, 1], data[:, 3]
            curves.append((np.log10(fr), gain, f"gain dB, {d.name} code {code}"))
            curves.append((np.log10(fr), ph + 180, f"phase + 180 deg, {d.name} code {code}"))
    write_png(mvg_plot(curves, (1, 9), (-60, 140), "log10 frequency (Hz)", "dB, deg",
                       "Source-bias loop gain and phase (stability; schematic)",
                       [("h", 0, "0 dB"), ("h", 45, "45 deg margin")]), "ds_loop")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("runs")
    ap.add_argument("--leak", default=str(ROOT / "build" / "leakage-codes" / "sim-ff"))
    ap.add_argument("--only", nargs="*", default=None)
    a = ap.parse_args()
    runs, leak = pathlib.Path(a.runs), pathlib.Path(a.leak)
    plots = {"energy_burst": lambda: energy_burst(runs), "preset": lambda: preset(runs),
             "access": lambda: access(runs), "leakage": lambda: leakage(leak),
             "loop": lambda: loop(runs)}
    for name in a.only or plots:
        if name not in plots:
            sys.exit(f"plot_datasheet: no plot {name}")
        plots[name]()
        print(f"plot_datasheet: {name} drawn")


if __name__ == "__main__":
    main()
