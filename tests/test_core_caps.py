"""Tests of layout/core_caps.py on a netlist with known answers (tests/cases/core_caps.spice):
totals to ground and between nets, the pair mismatch in both orders, the toggling nets' sums
(names matched without regard to case), the columns' pairs, the exit status at the limit,
and a missing, garbled or ambiguous netlist, which must fail. Standard library unittest:

    python3 -m unittest discover -s tests -p 'test_*.py'      (from the project's root)

A relative tolerance is |got - want| <= rel |want|, with no absolute floor (the totals are
about 1e-15 F: a floor of 1e-12 would pass any of them); an absolute one is
|got - want| <= abs."""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import core_caps as cc  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "core_caps.spice")


def _text(path):
    with open(path) as f:
        return f.read()


def _run(argv):
    """core_caps.main(argv) with stdout and stderr caught: (exit status, stdout)."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = cc.main(argv)
    return rc, out.getvalue()


class CoreCaps(unittest.TestCase):

    def assertRel(self, got, want, rel):
        self.assertAlmostEqual(got, want, delta=rel * abs(want))

    def assertAbs(self, got, want, tol):
        self.assertAlmostEqual(got, want, delta=tol)

    def test_totals_known_answer(self):
        ports, total, caps = cc.read_caps(CASE)
        self.assertEqual(ports, ["DU", "DUB", "DL", "DLB", "BU0", "BBU0", "EV", "VSS"])
        # a coupling capacitor counts on both of its nets; a factor of 2 fails
        self.assertRel(total["DU"], 3.5e-15, rel=1e-9)
        self.assertRel(total["DUB"], 3.5e-15, rel=1e-9)
        self.assertRel(total["EV"], 0.5e-15, rel=1e-9)
        self.assertRel(total["tpub"], 0.25e-15, rel=1e-9)      # the "a" suffix
        self.assertRel(total["gk"], 3e-15, rel=1e-9)
        self.assertEqual(len(caps), 11)

    def test_mismatch_both_orders(self):
        a, b = 4.0e-15, 4.02e-15
        self.assertAbs(cc.mismatch_pct(a, b), 0.4988, 1e-4)
        self.assertAbs(cc.mismatch_pct(b, a), 0.4988, 1e-4)
        self.assertAbs(cc.mismatch_pct(1e-15, 2e-15), 66.667, 1e-3)
        with self.assertRaises(ValueError):
            cc.mismatch_pct(0.0, 0.0)

    def test_exit_status_at_the_limit(self):
        rc, out = _run([CASE, "--limit-pct", "1"])
        self.assertEqual(rc, 0)
        self.assertTrue("C_DU_fF = 3.500" in out and "C_DLB_fF = 4.020" in out)
        self.assertIn("mismatch_DL_DLB_pct = 0.499", out)
        # EV 0.5 + GK 3 (extracted as gk) + mean(tpu, tpub) 0.5; listed: 0.5 + 3 + 0.75 + 0.25
        self.assertTrue("cr_write_wire_fF = 4.000" in out and "cr_nets_total_fF = 4.500" in out)
        self.assertIn("C_GK_fF = 3.000", out)
        self.assertIn("column_difference_worst_fF = 0.100", out)
        self.assertIn("column_mismatch_worst_pct = 9.524", out)
        self.assertEqual(_run([CASE, "--limit-pct", "0.4"])[0], 1)
        self.assertEqual(_run([CASE, "--limit-pct", "0.4", "--figures"])[0], 0)   # the row judges

    def test_missing_and_garbled(self):
        tmp = tempfile.mkdtemp(prefix="wisp-test-")
        self.addCleanup(shutil.rmtree, tmp, ignore_errors=True)

        def write(name, text):
            p = os.path.join(tmp, name)
            with open(p, "w") as f:
                f.write(text)
            return p

        self.assertEqual(_run([os.path.join(tmp, "none.spice")])[0], 2)
        bad = write("bad.spice", ".subckt wisp_crgroup DU DUB DL DLB\nCw0 DU VSS x1f\n.ends wisp_crgroup\n")
        self.assertEqual(_run([bad])[0], 2)
        cut = write("cut.spice", _text(CASE).replace(".ends wisp_crgroup", ""))
        self.assertEqual(_run([cut])[0], 2)
        twice = write("twice.spice", _text(CASE).replace("Cw8 gk VSS 3f", "Cw8 gk VSS 3f\nCw11 GK VSS 1f"))
        self.assertEqual(_run([twice])[0], 2)          # gk and GK: which is the bootstrap node?
        noline = write("noline.spice", ".subckt wisp_crgroup DU DUB DL DLB\nCw0 DU VSS 1f\n.ends wisp_crgroup\n")
        self.assertEqual(_run([noline])[0], 2)         # DUB has no capacitance: cannot judge


if __name__ == "__main__":
    unittest.main()
