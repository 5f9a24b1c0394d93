"""Known-answer tests of doc/results_table.py (the worst value a corner, the limit's side)."""
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import results_table as rt  # noqa: E402


def run_dir(tmp, rows):
    d = pathlib.Path(tmp) / "wisp"
    (d / "spec").mkdir(parents=True)
    text = "row,where,value,unit,netlist\n" + "".join(
        f"{r},{w},{v},ns,extracted\n" for r, w, v in rows)
    (d / "spec" / "values.csv").write_text(text)
    return d


def cells(line):
    return [c.strip() for c in line.strip("|").split("|")]


class Table(unittest.TestCase):
    def test_worst_against_a_maximum_either_order(self):
        for a, b in ((5.1, 6.2), (6.2, 5.1)):
            with tempfile.TemporaryDirectory() as tmp:
                d = run_dir(tmp, [("read_access", "ss -40C", a), ("read_access", "ss 85C", b)])
                row = cells(rt.table([d])[2])
                self.assertEqual(row[0], "wisp:read_access")
                self.assertEqual(row[5], "6.2 (miss)")          # ss: the larger, over 6
                self.assertEqual(row[4], "-")                   # tt not run

    def test_worst_against_a_minimum(self):
        with tempfile.TemporaryDirectory() as tmp:
            d = run_dir(tmp, [("function_words", "tt", 37), ("function_words", "tt", 12)])
            row = cells(rt.table([d])[2])
            self.assertEqual(row[4], "12 (miss)")              # the smaller, under 32

    def test_met_value_is_not_marked(self):
        with tempfile.TemporaryDirectory() as tmp:
            d = run_dir(tmp, [("read_access", "ss", 5.7)])
            self.assertEqual(cells(rt.table([d])[2])[5], "5.7")

    def test_missing_values_fail(self):
        with tempfile.TemporaryDirectory() as tmp:
            d = pathlib.Path(tmp) / "wisp"
            d.mkdir()
            with self.assertRaises(SystemExit):
                rt.table([d])

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            d = run_dir(tmp, [("read_access", "ss", "fast")])
            with self.assertRaises(SystemExit):
                rt.table([d])

    def test_unknown_row_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            d = run_dir(tmp, [("no_such_row", "tt", 1.0)])
            with self.assertRaises(SystemExit):
                rt.table([d])


if __name__ == "__main__":
    unittest.main()
