"""Tests of model/fit.py (and of the equations of model/wisp_energy.sv in Icarus) on a typed-in
input with known answers (tests/cases/model_fit_runs.txt, whose header derives each answer).

Each fitted parameter is held to 1e-6 relative, so a factor of 2 fails; a word's doubling of
a CR group's supplies (and not of the shared ones) is checked in both directions; a missing,
repeated or garbled input and a missing file must fail. Standard library unittest:

    python3 -m unittest discover -s tests -p 'test_*.py'      (from the project's root)
"""
import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_fit_runs.txt")
REL = 1e-6

KNOWN = {
    "c_bl": 100e-15, "c_bl_upper": 100e-15, "dv_lines_cr": 0.3, "dv_lines_fsw": 1.2,
    "r_sw": 3000.0, "r_link": 2000.0, "r_bot": 1000.0,
    "v_write_upper": 0.09, "v_write_lower": -0.01,
    "leak_i0": 10e-12, "leak_v": 0.1,
    "c_rails_cr": 20e-15, "c_gates_cr": 100e-15, "c_boot_cr": 50e-15, "c_phases_cr": 60e-15,
    "c_wordline_cr": 30e-15, "c_wordline_a_cr": 0.0, "c_mux_cr": 10e-15,
    "c_rails_fsw": 5e-15, "c_gates_fsw": 40e-15, "c_boot_fsw": 0.0, "c_phases_fsw": 50e-15,
    "c_wordline_fsw": 30e-15, "c_wordline_a_fsw": 5e-15, "c_mux_fsw": 20e-15,
    "e_preset": 2e-12,
    "e_tail_mux": 80e-15, "e_tail_lines": 0.0, "e_tail_gates": 0.0, "e_tail_phases": 0.0,
}
E_CR = 0.8208e-12      # J a word (the case's header)
E_FSW = 1.044e-12


def close(a, b, rel=REL):
    return abs(a - b) <= rel * abs(b) if b != 0 else abs(a) <= 1e-24


class Known(unittest.TestCase):
    def setUp(self):
        self.p = fit.fit(fit.read_kv(CASE))

    def test_each_parameter(self):
        for k, want in KNOWN.items():
            with self.subTest(k=k):
                self.assertTrue(close(self.p[k], want), f"{k} = {self.p[k]!r}, want {want!r}")

    def test_model_energy(self):
        self.assertTrue(close(fit.model_energy(self.p, "cr"), E_CR))
        self.assertTrue(close(fit.model_energy(self.p, "fsw"), E_FSW))
        # bit lines alone: the lines class only, 2 x 1.2 V x 100 fF x 0.3 V
        self.assertTrue(close(fit.model_energy(self.p, "cr", ("lines",)), 72e-15))

    def test_factor_of_two_fails(self):
        runs = fit.read_kv(CASE)
        runs["line_q_full_u"] *= 2
        runs["line_q_full_l"] *= 2
        p = fit.fit(runs)
        self.assertFalse(close(p["c_bl"], KNOWN["c_bl"]))
        self.assertTrue(close(p["c_bl"], 2 * KNOWN["c_bl"]))
        runs = fit.read_kv(CASE)
        runs["fit_cr_e_vddp"] *= 2
        self.assertFalse(close(fit.model_energy(fit.fit(runs), "cr"), E_CR))

    def test_tail_in_the_shared_supply_not_doubled(self):
        runs = fit.read_kv(CASE)
        runs["fit_lead_e_vddk"] += 40e-15          # a group supply: 80 fJ a word
        p = fit.fit(runs)
        self.assertTrue(close(p["e_tail_gates"], 80e-15))
        self.assertFalse(close(p["e_tail_gates"], 40e-15))

    def test_group_supplies_doubled_shared_not(self):
        w = fit.word_energy({s: 1.0 for s in fit.SUPPLIES})
        for s in ("vddk", "vddak", "vddal", "vddap", "vdda"):
            self.assertEqual(w[s], 2.0, s)
        for s in ("vddp", "vddw", "vddg", "vddas"):
            self.assertEqual(w[s], 1.0, s)

    def test_classes_sum_to_the_counted_supplies(self):
        per = {s: float(i + 1) for i, s in enumerate(fit.SUPPLIES)}
        w = fit.word_energy(per)
        for mode in fit.MODES:
            total = sum(fit.class_energy(w, c, mode) for c in fit.CLASSES)
            self.assertEqual(total, sum(w.values()))


class Failing(unittest.TestCase):
    def _write(self, text):
        d = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, d)
        path = os.path.join(d, "runs.txt")
        with open(path, "w") as f:
            f.write(text)
        return path

    def _case_text(self):
        with open(CASE) as f:
            return f.read()

    def test_missing_file(self):
        with self.assertRaises(fit.FitError):
            fit.read_kv(os.path.join(tempfile.gettempdir(), "no_such_dir_h", "runs.txt"))

    def test_missing_key(self):
        text = "\n".join(ln for ln in self._case_text().splitlines()
                         if not ln.startswith("sw_i_link"))
        with self.assertRaises(fit.FitError):
            fit.fit(fit.read_kv(self._write(text)))

    def test_garbled_lines(self):
        for bad in ("vdd = 1.8 V", "vdd 1.8", "vdd = ", "= 1.8", "vdd = nan", "a b = 1"):
            with self.subTest(bad=bad):
                path = self._write(self._case_text().replace("vdd = 1.8", bad, 1))
                with self.assertRaises(fit.FitError):
                    fit.fit(fit.read_kv(path))

    def test_repeated_key(self):
        with self.assertRaises(fit.FitError):
            fit.read_kv(self._write(self._case_text() + "vdda = 1.3\n"))

    def test_non_positive_capacitance(self):
        path = self._write(self._case_text().replace("line_q_upper = 30e-15", "line_q_upper = -30e-15"))
        with self.assertRaises(fit.FitError):
            fit.fit(fit.read_kv(path))

    def test_leakage_rising_with_bias(self):
        text = self._case_text().replace("leak_i_3 = 4.978706837e-13", "leak_i_3 = 1e-10")
        text = text.replace("leak_i_2 = 1.353352832e-12", "leak_i_2 = 5e-11")
        with self.assertRaises(fit.FitError):
            fit.fit(fit.read_kv(self._write(text)))

    def test_command_line_fails(self):
        path = self._write("vdd = garbled\n")
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            self.assertEqual(fit.main(["fit.py", path, path + ".out"]), 1)
        self.assertFalse(os.path.exists(path + ".out"))


class Icarus(unittest.TestCase):
    """model/wisp_energy.sv's equations against the known answer, through wisp_model and the
    model bench's harness (iverilog must be installed: a check that can't run fails)."""

    def _run(self, params_text):
        d = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, d)
        params = os.path.join(d, "params.txt")
        with open(params, "w") as f:
            f.write(params_text)
        vvp = os.path.join(d, "tb.vvp")
        src = [os.path.join(ROOT, "model", n) for n in
               ("wisp_energy.sv", "wisp_model.sv", "tb_wisp_energy.sv")]
        r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        return subprocess.run(["vvp", "-n", vvp, f"+wisp_energy_params={params}"],
                              capture_output=True, text=True)

    def _params_text(self):
        p = fit.fit(fit.read_kv(CASE))
        return "".join(f"{k} = {v!r}\n" for k, v in p.items())

    def test_energies(self):
        r = self._run(self._params_text())
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        got = {}
        for line in r.stdout.splitlines():
            if line.startswith("model.") and "=" in line:
                k, v = line.split("=")
                got[k.strip()] = float(v)
        # eight CR writes after a preset: the first carries the preset's tail (80 fJ)
        self.assertTrue(close(got["model.cr_pj"], (E_CR + 80e-15 / 8) * 1e12, 1e-5),
                        got.get("model.cr_pj"))
        self.assertTrue(close(got["model.preset_tail_pj"], 0.08, 1e-5))
        self.assertTrue(close(got["model.fsw_pj"], E_FSW * 1e12, 1e-5), got.get("model.fsw_pj"))
        self.assertTrue(close(got["model.blonly_cr_pj"], 0.072, 1e-5))
        self.assertTrue(close(got["model.preset_pj"], 2.0, 1e-5))
        # restore: 16 columns x 100 fF x 1.2 V x 1.2 V
        self.assertTrue(close(got["model.restore_pj"], 2.304, 1e-5))

    def test_unknown_key_fails(self):
        r = self._run(self._params_text() + "c_bitline = 1e-13\n")
        self.assertNotEqual(r.returncode, 0)

    def test_missing_key_fails(self):
        text = "".join(ln + "\n" for ln in self._params_text().splitlines()
                       if not ln.startswith("c_gates_cr"))
        r = self._run(text)
        self.assertNotEqual(r.returncode, 0)

    def test_garbled_line_fails(self):
        r = self._run(self._params_text().replace("r_sw = ", "r_sw : ", 1))
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
