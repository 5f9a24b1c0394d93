"""Tests of flow/flow_report.py (the figures of the logic's OpenROAD flow) on a run folder with
known answers (tests/cases/flow/wisp_logic, see tests/cases/README.md): the worst setup and hold
slack over both corners (each corner the worst once), a latch path's unused borrow, the DRC and
antenna counts, the derate; then copies with a swapped sign, a report in ps, a derate in %, a
missing or truncated report, a missing corner, an unconstrained endpoint and disagreeing DRC
counts, each of which must fail. Standard library unittest:

    python3 -m unittest discover -s tests -p 'test_*.py'      (from the project's root)
"""

import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_report as fr  # noqa: E402

CASE = os.path.join(HERE, "cases", "flow", "wisp_logic")
SUB = os.path.join("sky130hd", "wisp_logic", "base")
CHECKS = os.path.join("reports", SUB, "6_wisp_checks.rpt")
DRC = os.path.join("reports", SUB, "5_route_drc.rpt")
ROUTE_LOG = os.path.join("logs", SUB, "5_2_route.log")
SDC = os.path.join("results", SUB, "6_1_fill.sdc")


class FlowReport(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.run_dir = os.path.join(self.tmp, "wisp_logic")
        shutil.copytree(CASE, self.run_dir)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def edit(self, rel, old, new, count=1):
        path = os.path.join(self.run_dir, rel)
        with open(path) as f:
            text = f.read()
        self.assertIn(old, text)
        with open(path, "w") as f:
            f.write(text.replace(old, new, count))

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            rc = fr.main([self.run_dir])
        return rc, out.getvalue(), err.getvalue()

    def assertFails(self, words):
        rc, out, err = self.main()
        self.assertNotEqual(rc, 0, out)
        self.assertEqual(out, "")
        self.assertRegex(err, words)

    # ---- known answers
    def test_known_answer(self):
        fig = fr.figures(self.run_dir)
        self.assertEqual(fig["violations"], 3)
        self.assertEqual(fig["drc_violations"], 2)
        self.assertEqual(fig["antenna_violations"], 1)
        self.assertAlmostEqual(fig["setup_slack_ns"], 0.74, places=6)
        self.assertAlmostEqual(fig["hold_slack_ns"], 0.18, places=6)
        self.assertAlmostEqual(fig["setup_slack_slow_ns"], 0.74, places=6)
        self.assertAlmostEqual(fig["setup_slack_fast_ns"], 1.86, places=6)
        self.assertAlmostEqual(fig["hold_slack_slow_ns"], 0.30, places=6)
        self.assertAlmostEqual(fig["hold_slack_fast_ns"], 0.18, places=6)
        self.assertAlmostEqual(fig["derate_pct"], 5.0, places=6)

    def test_printed(self):
        rc, out, _ = self.main()
        self.assertEqual(rc, 0)
        self.assertIn("violations = 3\n", out)
        self.assertIn("setup_slack_ns = 0.740\n", out)
        self.assertIn("hold_slack_ns = 0.180\n", out)
        self.assertIn("derate_pct = 5.000\n", out)

    def test_worst_in_other_order(self):
        # the fast corner's setup made worse than the slow one's, the slow hold worse than fast
        self.edit(CHECKS, "  -0.05    1.95   library setup time\n           1.95   data required time\n---------------------------------------------------------\n           1.95   data required time\n          -0.09   data arrival time\n---------------------------------------------------------\n           1.86   slack (MET)",
                  "  -1.65    0.35   library setup time\n           0.35   data required time\n---------------------------------------------------------\n           0.35   data required time\n          -0.09   data arrival time\n---------------------------------------------------------\n           0.26   slack (MET)")
        self.edit(CHECKS, "   0.35    1.41   library hold time\n           1.41   data required time\n---------------------------------------------------------\n           1.41   data required time\n          -1.71   data arrival time\n---------------------------------------------------------\n           0.30   slack (MET)",
                  "   0.59    1.65   library hold time\n           1.65   data required time\n---------------------------------------------------------\n           1.65   data required time\n          -1.71   data arrival time\n---------------------------------------------------------\n           0.06   slack (MET)")
        self.edit(os.path.join("logs", SUB, "6_report.json"), "0.180412", "0.060412")
        fig = fr.figures(self.run_dir)
        self.assertAlmostEqual(fig["setup_slack_ns"], 0.26, places=6)
        self.assertAlmostEqual(fig["hold_slack_ns"], 0.06, places=6)

    def test_latch_unused_borrow(self):
        # less room to borrow: the latch's margin, 2.00 - 1.68 = 0.32, is now the worst
        self.edit(CHECKS, "max time borrow                         9.85", "max time borrow                         2.00")
        self.assertAlmostEqual(fr.figures(self.run_dir)["setup_slack_ns"], 0.32, places=6)

    def test_negative_slack_kept(self):
        self.edit(CHECKS, "           9.40   data required time\n---------------------------------------------------------\n           9.40   data required time\n          -8.66   data arrival time\n---------------------------------------------------------\n           0.74   slack (MET)",
                  "           8.40   data required time\n---------------------------------------------------------\n           8.40   data required time\n          -8.66   data arrival time\n---------------------------------------------------------\n          -0.26   slack (VIOLATED)")
        self.assertAlmostEqual(fr.figures(self.run_dir)["setup_slack_ns"], -0.26, places=6)

    # ---- what must fail
    def test_swapped_sign_marked_met(self):
        self.edit(CHECKS, "           0.74   slack (MET)", "          -0.74   slack (MET)")
        self.assertFails("marked MET")

    def test_swapped_sign_against_times(self):
        # the hold slack printed as required - arrival, of the right mark for its sign
        self.edit(CHECKS, "           0.30   slack (MET)", "          -0.30   slack (VIOLATED)")
        self.assertFails("not the difference")

    def test_report_in_ps(self):
        path = os.path.join(self.run_dir, CHECKS)
        with open(path) as f:
            text = f.read()
        text = re.sub(r"(-?\d+)\.(\d\d)(?=\s)", lambda m: f"{float(m.group(0)) * 1000:.2f}", text)
        with open(path, "w") as f:
            f.write(text)
        self.assertFails("not on the 20.0 ns period")

    def test_derate_in_percent(self):
        self.edit(SDC, "-late 1.0500", "-late 105")
        self.assertFails("not a factor")

    def test_derate_missing(self):
        self.edit(SDC, "set_timing_derate -early 0.9500\n", "")
        self.assertFails("no set_timing_derate")

    def test_derate_on_cells_only(self):
        self.edit(SDC, "set_timing_derate -late 1.0500", "set_timing_derate -cell_delay -late 1.0500")
        self.assertFails("no set_timing_derate")

    def test_missing_report(self):
        os.remove(os.path.join(self.run_dir, CHECKS))
        self.assertFails("6_wisp_checks.rpt: missing")

    def test_missing_drc_report(self):
        os.remove(os.path.join(self.run_dir, DRC))
        self.assertFails("5_route_drc.rpt: missing")

    def test_truncated_report(self):
        path = os.path.join(self.run_dir, CHECKS)
        with open(path) as f:
            text = f.read()
        with open(path, "w") as f:
            f.write(text[: len(text) // 2])
        self.assertFails("incomplete")

    def test_garbled_path(self):
        self.edit(CHECKS, "           1.86   slack (MET)", "           1.86   slak (MET)")
        self.assertFails("without its arrival, required time or slack")

    def test_missing_corner(self):
        path = os.path.join(self.run_dir, CHECKS)
        with open(path) as f:
            text = f.read()
        with open(path, "w") as f:
            f.write(text[: text.index("== corner fast min")] + "== end\n")
        self.assertFails("corner fast min missing")

    def test_unconstrained_endpoint(self):
        self.edit(CHECKS, "  AGED\n", "  AGED\nWarning: There are 2 unconstrained endpoints.\n  trim_done\n  TQ\n")
        self.assertFails("unconstrained")

    def test_drc_counts_disagree(self):
        self.edit(ROUTE_LOG, "Number of violations = 2.", "Number of violations = 0.")
        self.assertFails("lists 2 violations, the router 0")

    def test_no_antenna_count(self):
        self.edit(ROUTE_LOG, "[INFO ANT-0002] Found 1 net violations.\n", "")
        self.assertFails("net violations")

    def test_hold_disagrees_with_json(self):
        self.edit(os.path.join("logs", SUB, "6_report.json"), "0.180412", "0.480412")
        self.assertFails("6_report.json")


if __name__ == "__main__":
    unittest.main()
