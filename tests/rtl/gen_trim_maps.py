#!/usr/bin/env python3
"""Generates the cell maps of the trim search's bench (tests/cases/trim_maps/), fixed seed.

    python3 tests/rtl/gen_trim_maps.py [--out tests/cases/trim_maps]

Each map is a text file read by model/wisp_model.sv (load_map):
    default VFAIL WEAK          every cell not listed: failing source-line level (V), weak state
    cell WORD BIT VFAIL WEAK    one cell
    # expect N                  the highest code that holds every cell (0 if none), by the
                                rule below; the bench checks the exhaustive sweep against it
A cell fails at a code when VSL(code) is at least half a code step (dv_decay) over its level
(the hold covers a marginal cell's decay there); the generator keeps every cell either that
far under a code's VSL or above it, never in between, so the expectation is sharp. VSL per
code is the model's default (955.4 mV x (8 + code) / 15, standby at ff).
list.txt names the maps, one a line, for the bench (+maps=FILE).
"""
import argparse
import math
import os
import random

SEED = 20261223
VSL = [0.9554 * (8 + c) / 15.0 for c in range(8)]
DV = 0.5 * (VSL[7] - VSL[0]) / 7.0          # half a code step, the model's dv_decay
NOMINAL = 1.20                                # a cell that holds at every code (V)


def level_failing_at(rng, k):
    """A level at which a cell fails from code k up and holds below k: VSL(k) - DV or lower,
    and above VSL(k-1) (k = 0: below VSL(0) - DV)."""
    hi = VSL[k] - DV
    lo = VSL[k - 1] + 0.002 if k > 0 else VSL[0] - 0.2
    return rng.uniform(lo, hi - 0.001)


def expect(cells, default):
    vmin = min([v for (_, _, v, _) in cells] + [default])
    held = [c for c in range(8) if VSL[c] - vmin < DV]
    return max(held) if held else 0


def checker(w, b):
    """The checkerboard value of word w bit b in the search's first round."""
    return (w & 1) ^ (b & 1)


def make_maps(rng):
    maps = []
    # 1. no weak cell
    maps.append(("no weak cell", NOMINAL, []))
    # 2. a spread of nominal cells, every cell listed, all holding at code 7
    cells = [(w, b, rng.gauss(1.15, 0.035), rng.randint(0, 1)) for w in range(64) for b in range(4)]
    cells = [(w, b, max(v, VSL[7] + 0.01), s) for (w, b, v, s) in cells]
    maps.append(("every cell listed, spread, none weak", NOMINAL, cells))
    # 3. one weak cell failing from code k up, k = 1..7, random word, bit and weak state
    for k in range(1, 8):
        w, b = rng.randrange(64), rng.randrange(4)
        maps.append((f"one weak cell failing from code {k}", NOMINAL,
                     [(w, b, level_failing_at(rng, k), rng.randint(0, 1))]))
    # 4. every code failing (the cell fails at code 0 too)
    maps.append(("every code failing", NOMINAL, [(rng.randrange(64), rng.randrange(4),
                                                   level_failing_at(rng, 0), 1)]))
    # 5. every cell fails at code 0 (a map whose default level is below VSL(0))
    maps.append(("every cell failing at every code", VSL[0] - 0.1, []))
    # 6. weak state equal to the checkerboard value (seen only by the inverse round), and
    #    the opposite (seen by the first round), at codes 3 and 6
    for k, same in ((3, True), (6, False), (5, True), (2, False)):
        w, b = rng.randrange(64), rng.randrange(4)
        s = checker(w, b) if same else 1 - checker(w, b)
        what = "the checkerboard's value (inverse round)" if same else "the inverse's value (first round)"
        maps.append((f"one weak cell at code {k}, weak state {what}", NOMINAL,
                     [(w, b, level_failing_at(rng, k), s)]))
    # 7. marginal: a cell exactly half a code under VSL(k): lost within the hold
    for k in (7, 4, 1):
        w, b = rng.randrange(64), rng.randrange(4)
        maps.append((f"marginal cell, half a code under VSL({k})", NOMINAL,
                     [(w, b, math.floor((VSL[k] - DV) * 1e4) / 1e4, rng.randint(0, 1))]))
    # 8. several weak cells failing at different codes, in either state
    for n, k0 in ((2, 5), (3, 4), (4, 6), (6, 3), (8, 2), (16, 1)):
        ks = [rng.randint(k0, 7) for _ in range(n)]
        cells = []
        used = set()
        for k in ks:
            while True:
                w, b = rng.randrange(64), rng.randrange(4)
                if (w, b) not in used:
                    used.add((w, b))
                    break
            cells.append((w, b, level_failing_at(rng, k), rng.randint(0, 1)))
        maps.append((f"{n} weak cells failing from codes {sorted(set(ks))}", NOMINAL, cells))
    # 9. the first and last word, every bit weak, failing at code 5
    maps.append(("words 0 and 63, every bit failing from code 5", NOMINAL,
                 [(w, b, level_failing_at(rng, 5), rng.randint(0, 1)) for w in (0, 63) for b in range(4)]))
    return maps


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="tests/cases/trim_maps")
    args = ap.parse_args()
    rng = random.Random(SEED)
    os.makedirs(args.out, exist_ok=True)
    names = []
    for i, (what, default, cells) in enumerate(make_maps(rng)):
        # the levels as written (0.1 mV), from which the expectation follows
        cells = [(w, b, round(v, 4), s) for (w, b, v, s) in cells]
        default = round(default, 4)
        name = f"map{i:02d}.txt"
        names.append(name)
        with open(os.path.join(args.out, name), "w") as f:
            f.write(f"# generated by tests/rtl/gen_trim_maps.py (seed {SEED}); do not edit\n")
            f.write(f"# {what}\n")
            f.write(f"# expect {expect(cells, default)}\n")
            f.write(f"default {default:.4f} 0\n")
            for (w, b, v, s) in cells:
                f.write(f"cell {w} {b} {v:.4f} {s}\n")
    with open(os.path.join(args.out, "list.txt"), "w") as f:
        f.write(f"# generated by tests/rtl/gen_trim_maps.py (seed {SEED}); do not edit\n")
        for n in names:
            f.write(n + "\n")


if __name__ == "__main__":
    main()
