"""Tests of wisp/measure.py on waveforms with known answers (tests/cases/README.md).

Each measurement is held tightly enough that a factor of 2 fails, is asked for the edge that
gives the known answer where the other edge gives another answer or none, and fails on a
missing and on a garbled file. Standard library unittest and numpy only:

    python3 -m unittest discover -s tests -p 'test_*.py'      (from the project's root)

A relative tolerance is |got - want| <= rel |want|, with no absolute floor (the energies are
about 1e-13 J: a floor of 1e-12 would pass any of them, a factor of 2 included); an absolute
one is |got - want| <= abs."""

import contextlib
import io
import math
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from wisp import measure as m  # noqa: E402
from wisp.measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
# the known-answer waveforms are not committed: ngspice writes them from the decks in
# tests/cases into build/tests/cases at the start of the module (setUpModule)
RAWS = os.path.join(ROOT, "build", "tests", "cases")
ENERGY = os.path.join(RAWS, "energy_rc.raw")
ENERGY_ASCII = os.path.join(RAWS, "energy_rc_ascii.raw")
ACCESS = os.path.join(RAWS, "access.raw")
TWO = os.path.join(RAWS, "two_plots.raw")
NS = 1e-9
TAU = 2e-9
SUPPLIES = {"vdd": (100e-15, 1.8), "vdda": (200e-15, 1.35)}
READS = [0.0, 10 * NS, 20 * NS]


def rc_energy(supply, t0, t1):
    c, v = SUPPLIES[supply]
    return c * v * v * (math.exp(-t0 / TAU) - math.exp(-t1 / TAU))


def setUpModule():
    """Runs ngspice on each deck of tests/cases in build/tests/cases. A missing ngspice, a
    failed run or a raw file not written is an error of every test in this module."""
    os.makedirs(RAWS, exist_ok=True)
    for deck, raws in (("energy_rc.sp", (ENERGY, ENERGY_ASCII)), ("access.sp", (ACCESS, TWO))):
        for raw in raws:
            if os.path.exists(raw):
                os.remove(raw)
        subprocess.run(["ngspice", "-b", os.path.abspath(os.path.join(CASES, deck))], cwd=RAWS,
                       check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        for raw in raws:
            if not os.path.exists(raw):
                raise RuntimeError(f"ngspice did not write {raw}")


class Case(unittest.TestCase):
    """The known-answer waveforms, read once a class, and the tolerances."""

    @classmethod
    def setUpClass(cls):
        cls.ew = m.read_raw(ENERGY)
        cls.aw = m.read_raw(ACCESS)

    def assertRel(self, got, want, rel):
        self.assertAlmostEqual(got, want, delta=rel * abs(want))

    def assertAbs(self, got, want, tol):
        self.assertAlmostEqual(got, want, delta=tol)

    def tmp_path(self):
        d = tempfile.mkdtemp(prefix="wisp-test-")
        self.addCleanup(shutil.rmtree, d, ignore_errors=True)
        return d


def _output(fn, *args):
    """fn(*args) with stdout and stderr caught: (its return value, stdout)."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = fn(*args)
    return rc, out.getvalue()


# ------------------------------------------------------------------ reading

def _bytes(path):
    with open(path, "rb") as f:
        return f.read()


def _garbled_variants(tmp_path):
    """Files that must not be read: name -> path."""
    binary = _bytes(ENERGY)
    text = _bytes(ENERGY_ASCII)
    head = binary.index(b"Binary:\n") + len(b"Binary:\n")
    out = {
        "empty": b"",
        "not raw": b"hello\nworld\n",
        "truncated binary": binary[:-100],
        "header only": binary[:head],
        "cut in header": binary[:head // 2],
        "junk after data": binary + b"\x00\x01garbage",
        "bad point count": binary.replace(b"No. Points: 131", b"No. Points: 13x"),
        "more points said": binary.replace(b"No. Points: 131", b"No. Points: 132"),
        "variable missing": binary.replace(b"No. Variables: 6", b"No. Variables: 7"),
        "complex data": binary.replace(b"Flags: real", b"Flags: complex"),
        "ascii bad number": text.replace(b"1.800000000000000e+00", b"1.8000000000000x0e+00", 1),
        "ascii truncated": text[:len(text) // 2],
        "ascii point index": text.replace(b"\n 7\t", b"\n 9\t", 1),
        # NaN: the first data value (time of point 0) replaced
        "nan in data": binary[:head] + struct.pack("<d", float("nan")) + binary[head + 8:],
        "time backwards": binary[:head] + struct.pack("<d", 1.0) + binary[head + 8:],
        "ascii nan": text.replace(b"1.800000000000000e+00", b"nan", 1),
    }
    paths = {}
    for name, data in out.items():
        p = os.path.join(tmp_path, name.replace(" ", "_") + ".raw")
        with open(p, "wb") as f:
            f.write(data)
        paths[name] = p
    return paths


class Reading(Case):

    def test_read_binary(self):
        ew = self.ew
        self.assertEqual(ew.plotname, "Transient Analysis")
        self.assertEqual(list(ew), ["time", "v(vdd)", "i(vdd)", "v(vdda)", "i(vdda)", "v(a)"])
        self.assertEqual(ew["time"].size, 131)
        self.assertTrue(np.all(ew["v(vdd)"] == 1.8))
        # the capacitor at the end: 1.8 (1 - exp(-6))
        self.assertRel(ew["v(a)"][-1], 1.8 * (1 - math.exp(-6)), rel=1e-3)
        # a delivering source shows a negative current: V/R at the start
        self.assertRel(ew["i(vdd)"][0], -1.8 / 20e3, rel=1e-3)

    def test_read_ascii_equals_binary(self):
        a = m.read_raw(ENERGY_ASCII)
        self.assertEqual(list(a), ["time", "v(vdd)", "i(vdd)"])
        for name in a:
            np.testing.assert_allclose(a[name], self.ew[name], rtol=1e-12, atol=0)

    def test_names_by_alias(self):
        ew = self.ew
        self.assertIs(ew["vdd"], ew["v(vdd)"])
        self.assertIs(ew["VDD#branch"], ew["i(vdd)"])
        self.assertTrue("v(vdda)" in ew and "v(nothere)" not in ew)

    def test_missing_vector_raises(self):
        with self.assertRaises(MeasureError):
            self.ew["v(nothere)"]
        with self.assertRaises(MeasureError):
            m.read_raw(ENERGY, names=["v(vdd)", "i(vddx)"])
        self.assertEqual(m.read_raw(ENERGY, names=["vdd", "i(vdda)"])["time"].size, 131)

    def test_picks_the_transient_plot(self):
        w = m.read_raw(TWO)
        self.assertEqual(w.plotname, "Transient Analysis")
        self.assertEqual(list(w), ["time", "v(clk)", "v(da)"])
        op = m.read_raw(TWO, plot="Operating")
        self.assertTrue("time" not in op and op["v(clk)"].size == 1)
        with self.assertRaises(MeasureError):
            m.read_raw(TWO, plot="AC")

    def test_missing_file_raises(self):
        with self.assertRaises(FileNotFoundError):
            m.read_raw(os.path.join(self.tmp_path(), "nothere.raw"))

    def test_garbled_files_raise(self):
        for name, path in _garbled_variants(self.tmp_path()).items():
            with self.subTest(variant=name):
                with self.assertRaises(MeasureError, msg="read a %s file" % name):
                    m.read_raw(path)

    def test_garbled_variants_are_otherwise_intact(self):
        # the edits above hit what they aim at: the unedited files read, with these texts in them
        binary = _bytes(ENERGY)
        text = _bytes(ENERGY_ASCII)
        for s in (b"No. Points: 131", b"No. Variables: 6", b"Flags: real"):
            self.assertIn(s, binary)
        self.assertTrue(b"\n 7\t" in text and b"1.800000000000000e+00" in text)


# ------------------------------------------------------------------ energy

class Energy(Case):

    def test_energy_known_answer(self):
        # every supply at every window: six cases
        for supply in ("vdd", "vdda"):
            for t0, t1 in [(1 * NS, 5 * NS), (0.37 * NS, 3.91 * NS), (None, 12 * NS)]:
                with self.subTest(supply=supply, t0=t0, t1=t1):
                    t = self.ew["time"]
                    t0 = t[0] if t0 is None else t0
                    e = m.energy(t, self.ew["v(%s)" % supply], self.ew["i(%s)" % supply], t0, t1)
                    self.assertRel(e, rc_energy(supply, t0, t1), rel=1e-3)

    def test_energy_whole_charge_is_cv2(self):
        # C V^2 (not the C V^2 / 2 that is stored): a factor of 2 fails
        t = self.ew["time"]
        e = m.energy(t, self.ew["v(vdd)"], self.ew["i(vdd)"], t[0], t[-1])
        self.assertRel(e, 100e-15 * 1.8 ** 2 * (1 - math.exp(-6)), rel=1e-3)

    def test_energy_ascii_file(self):
        w = m.read_raw(ENERGY_ASCII)
        e = m.energy(w["time"], w["vdd"], w["vdd#branch"], 1 * NS, 5 * NS)
        self.assertRel(e, rc_energy("vdd", 1 * NS, 5 * NS), rel=1e-3)

    def test_energy_sign(self):
        # a delivering supply gives positive energy; the same current reversed (a sink) negative
        t, v, i = self.ew["time"], self.ew["v(vdd)"], self.ew["i(vdd)"]
        e = m.energy(t, v, i, 1 * NS, 5 * NS)
        self.assertGreater(e, 0)
        self.assertRel(m.energy(t, v, -i, 1 * NS, 5 * NS), -e, rel=1e-12)

    def test_energy_window_ends_interpolated(self):
        # window ends between saved points: the parts add up to the whole exactly
        t, v, i = self.ew["time"], self.ew["v(vdd)"], self.ew["i(vdd)"]
        b = 0.5 * (t[20] + t[21])
        whole = m.energy(t, v, i, 0.37 * NS, 3.91 * NS)
        parts = m.energy(t, v, i, 0.37 * NS, b) + m.energy(t, v, i, b, 3.91 * NS)
        self.assertRel(parts, whole, rel=1e-12)

    def test_energy_by_supply(self):
        ew = self.ew
        e = m.energy_by_supply(ew, ["vdd", "vdda"], 1 * NS, 5 * NS)
        self.assertEqual(set(e), {"vdd", "vdda"})
        for s in e:
            self.assertRel(e[s], rc_energy(s, 1 * NS, 5 * NS), rel=1e-3)
        # the two answers differ by 12%: a swapped pair fails
        self.assertGreater(abs(e["vdd"] / e["vdda"] - 1), 0.1)
        e2 = m.energy_by_supply(ew, {"core": ("v(vdda)", "i(vdda)")}, 1 * NS, 5 * NS)
        self.assertEqual(e2["core"], e["vdda"])
        with self.assertRaises(MeasureError):
            m.energy_by_supply(ew, ["vdd", "vddx"], 1 * NS, 5 * NS)
        with self.assertRaises(MeasureError):
            m.energy_by_supply(ew, [], 1 * NS, 5 * NS)

    def test_energy_bad_window(self):
        t, v, i = self.ew["time"], self.ew["v(vdd)"], self.ew["i(vdd)"]
        for t0, t1 in [(5 * NS, 1 * NS), (2 * NS, 2 * NS), (0.0, 5 * NS), (1 * NS, 13 * NS)]:
            with self.assertRaises(MeasureError):
                m.energy(t, v, i, t0, t1)

    def test_energy_bad_arrays(self):
        t, v, i = self.ew["time"], self.ew["v(vdd)"], self.ew["i(vdd)"]
        with self.assertRaises(MeasureError):
            m.energy(t, v[:-1], i, 1 * NS, 5 * NS)
        bad = i.copy()
        bad[30] = np.nan
        with self.assertRaises(MeasureError):
            m.energy(t, v, bad, 1 * NS, 5 * NS)


# ------------------------------------------------------------------ crossings and access

class Access(Case):

    def test_crossings_by_edge(self):
        t, clk = self.aw["time"], self.aw["clk"]
        np.testing.assert_allclose(m.crossings(t, clk, 0.9, "rise"), np.array([1.05, 11.05, 21.05]) * NS,
                                   rtol=0, atol=1e-15)
        np.testing.assert_allclose(m.crossings(t, clk, 0.9, "fall"), np.array([6.05, 16.05, 26.05]) * NS,
                                   rtol=0, atol=1e-15)
        self.assertEqual(m.crossings(t, clk, 0.9, "either").size, 6)
        self.assertAbs(m.first_crossing(t, clk, 0.9, "rise", t_after=2 * NS), 11.05 * NS, 1e-15)
        self.assertAbs(m.first_crossing(t, clk, 0.9, "fall", t_after=2 * NS), 6.05 * NS, 1e-15)
        with self.assertRaises(MeasureError):
            m.first_crossing(t, clk, 0.9, "rise", t_after=22 * NS)
        with self.assertRaises(MeasureError):
            m.first_crossing(t, clk, 2.0, "either")
        with self.assertRaises(MeasureError):
            m.crossings(t, clk, 0.9, "up")

    def test_access_known_answer(self):
        t = self.aw["time"]
        np.testing.assert_allclose(m.accesses(t, self.aw["clk"], self.aw["da"], READS),
                                   np.array([0.7, 1.3, 0.9]) * NS, rtol=0, atol=1e-13)
        np.testing.assert_allclose(m.accesses(t, self.aw["clk"], self.aw["db"], READS),
                                   np.array([1.2, 0.6, 0.8]) * NS, rtol=0, atol=1e-13)

    def test_access_edges(self):
        t, clk, da = self.aw["time"], self.aw["clk"], self.aw["da"]
        self.assertAbs(m.access(t, clk, da, dout_edge="rise"), 0.7 * NS, 1e-13)
        # the clock's falling edge gives another answer (6.05 -> 12.35 ns)
        self.assertAbs(m.access(t, clk, da, clk_edge="fall"), 6.3 * NS, 1e-13)
        # no falling data edge in the first cycle: an error, not 0 and not the next cycle's edge
        with self.assertRaises(MeasureError):
            m.access(t, clk, da, dout_edge="fall")
        self.assertAbs(m.access(t, clk, da, dout_edge="fall", t_after=10 * NS), 1.3 * NS, 1e-13)
        with self.assertRaises(MeasureError):
            m.access(t, clk, da, dout_edge="rise", t_after=10 * NS)

    def test_access_levels(self):
        t, clk, da = self.aw["time"], self.aw["clk"], self.aw["da"]
        # default: 50% of each swing (0.9 V and 0.675 V)
        self.assertEqual(m.access(t, clk, da, level=(0.9, 0.675)), m.access(t, clk, da))
        # one level for both: da crosses 0.9 V two thirds up its 1.65-1.85 ns ramp
        self.assertAbs(m.access(t, clk, da, level=0.9), (1.65 + 0.2 * 2 / 3 - 1.05) * NS, 1e-13)
        with self.assertRaises(MeasureError):
            m.access(t, clk, np.full_like(t, 1.0))          # data that never moves has no 50%

    def test_access_no_stale_value(self):
        t, clk, da = self.aw["time"], self.aw["clk"], self.aw["da"]
        # no clock edge after 22 ns in the record
        with self.assertRaises(MeasureError):
            m.access(t, clk, da, t_after=22 * NS)
        # data that stays put over a read: an error, never 0 or the previous read's value
        flat = np.where(t < 13 * NS, da, 0.0)
        with self.assertRaises(MeasureError):
            m.access(t, clk, flat, level=(0.9, 0.675), t_after=20 * NS)
        with self.assertRaises(MeasureError):
            m.access(t, clk[:-1], da)

    def test_worst_both_orders(self):
        self.assertEqual(m.worst([1.0, 3.0, 2.0]), (3.0, 1))
        self.assertEqual(m.worst([3.0, 1.0, 2.0]), (3.0, 0))
        self.assertEqual(m.worst([1.0, 2.0, 3.0]), (3.0, 2))
        self.assertEqual(m.worst([2.0, 1.0]), (2.0, 0))
        self.assertEqual(m.worst([1.0, 2.0]), (2.0, 1))
        with self.assertRaises(MeasureError):
            m.worst([])
        with self.assertRaises(MeasureError):
            m.worst([1.0, float("nan")])

    def test_worst_access(self):
        t = self.aw["time"]
        x, k = m.worst_access(t, self.aw["clk"], self.aw["da"], READS)
        self.assertEqual(k, 1)
        self.assertAbs(x, 1.3 * NS, 1e-13)
        x, k = m.worst_access(t, self.aw["clk"], self.aw["db"], READS)
        self.assertEqual(k, 0)
        self.assertAbs(x, 1.2 * NS, 1e-13)
        with self.assertRaises(MeasureError):
            m.worst_access(t, self.aw["clk"], self.aw["da"], [])


# ------------------------------------------------------------------ bits

class Bits(Case):

    def test_sample_known_bits(self):
        t, da = self.aw["time"], self.aw["da"]
        times = np.array([5, 15, 25]) * NS
        self.assertEqual(list(m.sample(t, da, times, 0.675)), [1, 0, 1])
        self.assertEqual(list(m.sample(t, self.aw["db"], times, 0.9)), [1, 0, 1])
        # on a rising ramp: just before and after its 50% point
        self.assertEqual(list(m.sample(t, da, [1.74 * NS, 1.76 * NS], 0.675)), [0, 1])
        # at the threshold itself, within a margin: neither
        self.assertEqual(list(m.sample(t, da, [1.75 * NS], 0.675, margin=0.01)), [-1])
        with self.assertRaises(MeasureError):
            m.sample(t, da, [31 * NS], 0.675)
        with self.assertRaises(MeasureError):
            m.sample(t, da, [], 0.675)

    def test_bit_errors(self):
        self.assertEqual(m.bit_errors([1, 0, 1], [1, 0, 1]), 0)
        self.assertEqual(m.bit_errors("1011", "0010"), 2)
        self.assertEqual(m.bit_errors("0000 1111", [0, 0, 0, 1, 1, 1, 1, 1]), 1)
        self.assertEqual(m.bit_errors([1, 0, 1], [1, -1, 1]), 1)
        with self.assertRaises(MeasureError):
            m.bit_errors([1, 0], [1])
        with self.assertRaises(MeasureError):
            m.bit_errors("10x", "100")
        with self.assertRaises(MeasureError):
            m.bit_errors([], [])
        with self.assertRaises(MeasureError):
            m.bit_errors([1, 2], [1, 0])

    def test_read_errors_from_waveform(self):
        got = m.sample(self.aw["time"], self.aw["da"], np.array([5, 15, 25]) * NS, 0.675)
        self.assertEqual(m.bit_errors("101", got), 0)
        self.assertEqual(m.bit_errors("111", got), 1)
        self.assertEqual(m.bit_errors("010", got), 3)


# ------------------------------------------------------------------ command line

def _figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line)}


class CommandLine(Case):

    def test_cli_energy(self):
        rc, out = _output(m.main, ["energy", ENERGY, "--supply", "vdd", "--supply", "vdda",
                                   "--window", "1e-9", "5e-9"])
        self.assertEqual(rc, 0)
        f = _figures(out)
        self.assertRel(f["energy_vdd_pj"], rc_energy("vdd", 1 * NS, 5 * NS) * 1e12, rel=1e-3)
        self.assertRel(f["energy_vdda_pj"], rc_energy("vdda", 1 * NS, 5 * NS) * 1e12, rel=1e-3)

    def test_cli_access(self):
        rc, out = _output(m.main, ["access", ACCESS, "--clk", "clk", "--dout", "da",
                                   "--after", "0", "--after", "10e-9", "--after", "20e-9"])
        self.assertEqual(rc, 0)
        f = _figures(out)
        self.assertAbs(f["t_access_ns"], 1.3, 1e-4)
        self.assertEqual(f["t_access_worst_read"], 1)
        self.assertAbs(f["t_access_0_ns"], 0.7, 1e-4)

    def test_cli_fails_on_bad_input(self):
        tmp = self.tmp_path()
        bad = _garbled_variants(tmp)["truncated binary"]
        args = ["--supply", "vdd", "--window", "1e-9", "5e-9"]
        outs = []
        for argv in (["energy", os.path.join(tmp, "nothere.raw")] + args,
                     ["energy", bad] + args,
                     ["access", ACCESS, "--clk", "clk", "--dout", "da", "--after", "22e-9"]):
            rc, out = _output(m.main, argv)
            self.assertEqual(rc, 1, argv)
            outs.append(out)
        self.assertNotIn("=", "".join(outs))


# ------------------------------------------------------------------ differential at a strobe

class Differential(Case):

    def test_differentials_at(self):
        t = np.linspace(0, 4 * NS, 401)
        strobe = np.clip((t - 2 * NS) / (0.2 * NS), 0, 1) * 1.8   # rises through 0.9 V at 2.1 ns
        vp = 1.3 - 0.02 * t / NS                                     # 1.258 V at 2.1 ns
        vn = 1.3 - 0.05 * t / NS                                     # 1.195 V at 2.1 ns
        dv = m.differentials_at(t, strobe, [(vp, vn), (vp, vn)], [1, 0], 0.9, 0, 4 * NS)
        self.assertRel(dv[0], 0.063, rel=1e-6)                       # a factor of 2 fails
        self.assertRel(dv[1], -0.063, rel=1e-6)                      # signed towards the bit
        with self.assertRaises(MeasureError):                        # no rising strobe: an error
            m.differentials_at(t, 1.8 - strobe, [(vp, vn)], [1], 0.9, 0, 4 * NS)


# ------------------------------------------------------------------ write-energy arithmetic

class WriteEnergyArithmetic(Case):

    def test_write_ratio_pct(self):
        # (0.30 + 0.25) / (0.30 + 0.80) = 50 %: a factor of 2 on any term moves it off
        self.assertRel(m.write_ratio_pct(0.30, 0.25, 0.30, 0.80), 50.0, rel=1e-9)
        self.assertRel(m.write_ratio_pct(0.30, 0.50, 0.30, 0.80), 72.727, rel=1e-4)
        # the modes are not symmetric: swapping K and F gives another answer
        self.assertRel(m.write_ratio_pct(0.30, 0.80, 0.30, 0.25), 200.0, rel=1e-9)
        for bad in ((float("nan"), 0.2, 0.3, 0.8), (0.3, -0.1, 0.3, 0.8), (0, 0, 0, 0)):
            with self.assertRaises(MeasureError):
                m.write_ratio_pct(*bad)

    def test_burst_figures(self):
        be, pct = m.burst_figures(4.0, 3.0, 0.6, 1.3, 8)
        self.assertRel(be, 10.0, rel=1e-9)                           # 7 pJ over 0.7 pJ saved a write
        self.assertRel(pct, 100.0 * (8 * 0.6 + 7.0) / (8 * 1.3), rel=1e-9)
        # swapped energies: a CR write dearer than a full-swing one never breaks even
        with self.assertRaises(MeasureError):
            m.burst_figures(4.0, 3.0, 1.3, 0.6, 8)
        with self.assertRaises(MeasureError):
            m.burst_figures(4.0, float("nan"), 0.6, 1.3, 8)


if __name__ == "__main__":
    unittest.main()
