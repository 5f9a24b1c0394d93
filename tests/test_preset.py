"""Tests of benches/preset.py's analysis on waveforms with known answers: each line's distance
from its level's midpoint 50 ps before CLK falls, the worst in both orders, the step times, the
PW pulse of each preset cycle, and missing input."""
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import preset  # noqa: E402

NS = 1e-9
VDD, VDDA = 1.8, 1.35
T = 20 * NS
RISES = np.array([10 + 20 * k for k in range(8)]) * NS
CASES = {"reset": 2, "read": 4, "fsw": 6, "aged": 7}


def step(t, points, start=0.0):
    """A waveform that holds each value from its time on (edges of one 10 ps sample)."""
    v = np.full_like(t, start)
    for t0, x in points:
        v = np.where(t >= t0, x, v)
    return v


def pulses(t, spans):
    return step(t, [p for a, b in spans for p in ((a, VDD), (b, 0.0))])


def waves(errors, low_errors=None, pw_cycles=None):
    """errors: {case: {line: error (V) at the end of the preset}}, every other line at its
    midpoint; low_errors: the same for the CLK-low half that follows (a swapped edge would read
    these); pw_cycles: the cycles (indices into RISES) with a PW pulse."""
    t = np.arange(0, 170, 0.01) * NS
    w = {"time": t, "vdda": np.full_like(t, VDDA)}
    w["clk"] = pulses(t, [(r, r + T / 2) for r in RISES])
    cycles = CASES.values() if pw_cycles is None else pw_cycles
    w["pw"] = pulses(t, [(RISES[k] + 6 * NS, RISES[k] + 10.3 * NS) for k in cycles])
    r = RISES[CASES["read"]]
    w["all"] = pulses(t, [(r + 1.5 * NS, r + 10.3 * NS)])
    w["pchu"] = pulses(t, [(r + 2.0 * NS, r + 3.5 * NS)])
    w["pd"] = pulses(t, [(r + 2.0 * NS, r + 2.7 * NS)])
    w["pl"] = pulses(t, [(r + 4.6 * NS, r + 5.3 * NS)])
    for j, n in preset.LINES:
        mid = (0.75 if preset.is_upper(j) else 0.25) * VDDA
        pts = []
        for case, k in CASES.items():
            pts.append((RISES[k], mid + errors.get(case, {}).get(f"{n}{j}", 0.0)))
            low = (low_errors or {}).get(case, {}).get(f"{n}{j}", 0.0)
            pts.append((RISES[k] + T / 2 + 0.2 * NS, mid + low))
        w[f"{n}{j}"] = step(t, pts, mid)
    return w


class Analyse(unittest.TestCase):
    def run_it(self, w):
        return preset.analyse(w, RISES, CASES, T)

    def test_known_errors(self):
        out, worst = self.run_it(waves({"reset": {"bl0": 0.004}, "read": {"blb5": -0.012},
                                        "fsw": {"blb6": -0.030}, "aged": {"bl9": 0.020}}))
        self.assertAlmostEqual(out["err_reset_mv"], 4.0, places=6)
        self.assertAlmostEqual(out["err_read_mv"], 12.0, places=6)
        self.assertAlmostEqual(out["err_fsw_mv"], 30.0, places=6)
        self.assertAlmostEqual(out["err_aged_mv"], 20.0, places=6)
        self.assertAlmostEqual(out["err_mv"], 30.0, places=6)
        self.assertAlmostEqual(out["err_up_mv"], -30.0, places=6)   # blb6: bit 2, upper
        self.assertAlmostEqual(out["err_lo_mv"], 20.0, places=6)    # bl9: bit 1, lower
        self.assertEqual(worst, {"reset": "bl0", "read": "blb5", "fsw": "blb6", "aged": "bl9"})

    def test_worst_in_both_orders(self):
        a = {"fsw": {"bl4": 0.010, "blb4": -0.025}}
        b = {"fsw": {"bl4": -0.025, "blb4": 0.010}}
        for errs, line in ((a, "blb4"), (b, "bl4")):
            out, worst = self.run_it(waves(errs))
            self.assertAlmostEqual(out["err_fsw_mv"], 25.0, places=6)
            self.assertEqual(worst["fsw"], line)
        out, _ = self.run_it(waves({"read": {"bl1": 0.005}, "aged": {"bl1": 0.015}}))
        self.assertAlmostEqual(out["err_mv"], 15.0, places=6)
        out, _ = self.run_it(waves({"read": {"bl1": 0.015}, "aged": {"bl1": 0.005}}))
        self.assertAlmostEqual(out["err_mv"], 15.0, places=6)

    def test_read_at_the_falling_edge(self):
        # the CLK-low half holds a larger error: a strobe at the wrong edge would read it
        out, _ = self.run_it(waves({"fsw": {"bl0": 0.010}}, low_errors={"fsw": {"bl0": 0.080}}))
        self.assertAlmostEqual(out["err_fsw_mv"], 10.0, places=6)

    def test_level_by_bit(self):
        # line pair 6 is bit 2 (upper): its midpoint is 3VDDA/4, not VDDA/4
        out, _ = self.run_it(waves({}))
        self.assertAlmostEqual(out["err_mv"], 0.0, places=6)

    def test_step_times(self):
        out, _ = self.run_it(waves({}))
        self.assertAlmostEqual(out["t_decode_ns"], 1.5, delta=0.02)
        self.assertAlmostEqual(out["t_restore_ns"], 1.5, delta=0.02)
        self.assertAlmostEqual(out["t_dump_ns"], 0.7, delta=0.02)
        self.assertAlmostEqual(out["t_link_ns"], 0.7, delta=0.02)
        self.assertAlmostEqual(out["t_pw_read_ns"], 6.0, delta=0.02)
        self.assertAlmostEqual(out["t_eq_read_ns"], 4.0, delta=0.02)
        self.assertAlmostEqual(out["t_eq_ns"], out["t_eq_read_ns"])

    def test_pw_missing_or_extra(self):
        with self.assertRaises(ValueError):
            self.run_it(waves({}, pw_cycles=[2, 4, 6]))
        with self.assertRaises(ValueError):
            self.run_it(waves({}, pw_cycles=[2, 3, 4, 6, 7]))

    def test_missing_line(self):
        w = waves({})
        del w["blb15"]
        with self.assertRaises(KeyError):
            self.run_it(w)


class Cycles(unittest.TestCase):
    def test_preset_cycles(self):
        ops = [("RST",), ("I",), ("W", 1, 0, 5), ("W", 2, 0, 10), ("R", 1, 0), ("W", 0, 0, 5),
               ("F", 3, 1, 6), ("W", 0, 0, 5), ("WA", 2, 0, 10), ("W", 3, 0, 5)]
        self.assertEqual(preset.preset_cycles(ops), [2, 5, 7, 8])


class Main(unittest.TestCase):
    def test_missing_raw_fails(self):
        with tempfile.TemporaryDirectory() as d:
            env = dict(os.environ, SIGNOFF_DIR=d)
            r = subprocess.run([sys.executable, str(ROOT / "benches" / "preset.py")], env=env,
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn("err_mv =", r.stdout)


if __name__ == "__main__":
    unittest.main()
