"""Known-answer tests of benches/setup_hold.py's analysis on drawn waveforms."""
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import setup_hold as sh  # noqa: E402

VDD = 1.8


def waves(t_star, pushout=0.01, delay=0.5, inverting=False, t_star_odd=None, missed=()):
    """CLK, a pin toggling at edge + tau_k, and an output that takes the new value when
    tau_k < t_star (t_star_odd for falling data), after delay + pushout / (t_star - tau)."""
    t = np.arange(0.0, sh.stop_ns(), 0.005)
    clk = np.zeros_like(t)
    for e in sh.edges():
        clk[(t >= e) & (t < e + sh.PERIOD / 2)] = VDD
    pin = np.zeros_like(t)
    out = np.full_like(t, VDD if inverting else 0.0)
    level = 0
    for k, (e, tau) in enumerate(zip(sh.edges(), sh.taus())):
        ts = t_star if (k % 2 == 0 or t_star_odd is None) else t_star_odd
        new = 1 - k % 2
        pin[t >= e + tau] = new * VDD
        taken = tau < ts and k not in missed
        val = new if taken else level
        level = new
        d = delay + (pushout / (ts - tau) if taken else 0.0)
        o = (1 - val) if inverting else val
        out[t >= e + d] = o * VDD
    return t, {"CLK": clk, "ADDR0": pin, "RA0": out, "CRW": out}


class Analyse(unittest.TestCase):
    def test_known_answer(self):
        t, w = waves(0.325)
        su, ho, _ = sh.analyse(t, w, {"ADDR0": ["RA0"]}, VDD)["ADDR0"]
        # taken up to tau = 0.30: hold 0.35; delay within 10 % of 0.5066 up to tau = 0.10
        self.assertAlmostEqual(ho, 0.35, places=2)
        self.assertAlmostEqual(su, -0.10, places=2)

    def test_later_threshold_moves_both(self):
        t, w = waves(0.625)
        su, ho, _ = sh.analyse(t, w, {"ADDR0": ["RA0"]}, VDD)["ADDR0"]
        self.assertAlmostEqual(ho, 0.65, places=2)
        self.assertAlmostEqual(su, -0.40, places=2)

    def test_worst_of_both_directions_either_order(self):
        # rising data on the even cycles' grid (-1.2 + 0.1 k), falling on the odd (-1.15 + 0.1 k)
        for even, odd, hold, setup in ((0.325, 0.125, 0.35, 0.05), (0.125, 0.325, 0.30, 0.10)):
            t, w = waves(even, t_star_odd=odd)
            su, ho, _ = sh.analyse(t, w, {"ADDR0": ["RA0"]}, VDD)["ADDR0"]
            self.assertAlmostEqual(ho, hold, places=2)     # the later threshold's hold
            self.assertAlmostEqual(su, setup, places=2)    # the earlier threshold's setup

    def test_erratic_window_counts_on_both_sides(self):
        t, w = waves(0.325, missed=(24,))          # tau = 0.0 not taken, 0.1-0.3 taken again
        su, ho, er = sh.analyse(t, w, {"ADDR0": ["RA0"]}, VDD)["ADDR0"]
        self.assertAlmostEqual(su, 0.10, places=2)  # the last take before the miss: -0.10
        self.assertAlmostEqual(ho, 0.35, places=2)
        self.assertAlmostEqual(er, 0.35, places=2)

    def test_inverting_output(self):
        t, w = waves(0.325, inverting=True)
        sh.INVERTING.add(("ADDR0", "CRW"))
        try:
            su, ho, _ = sh.analyse(t, w, {"ADDR0": ["CRW"]}, VDD)["ADDR0"]
        finally:
            sh.INVERTING.discard(("ADDR0", "CRW"))
        self.assertAlmostEqual(ho, 0.35, places=2)
        # read as non-inverting, the first transition reads as not taken
        with self.assertRaises(ValueError):
            sh.analyse(t, w, {"ADDR0": ["RA0"]}, VDD)

    def test_sweep_that_spans_no_threshold_fails(self):
        t, w = waves(5.0)                      # every transition taken
        with self.assertRaises(ValueError):
            sh.analyse(t, w, {"ADDR0": ["RA0"]}, VDD)

    def test_missing_pin_fails(self):
        t, w = waves(0.325)
        del w["ADDR0"]
        with self.assertRaises(KeyError):
            sh.analyse(t, w, {"ADDR0": ["RA0"]}, VDD)


if __name__ == "__main__":
    unittest.main()
