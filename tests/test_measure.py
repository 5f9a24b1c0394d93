"""Tests of wisp/measure.py on waveforms with known answers (tests/cases/README.md).

Each measurement is held tightly enough that a factor of 2 fails, is asked for the edge that
gives the known answer where the other edge gives another answer or none, and fails on a
missing and on a garbled file."""

import math
import os
import struct
import subprocess

import numpy as np
import pytest

from wisp import measure as m
from wisp.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
# the known-answer waveforms are not committed: ngspice writes them from the decks in
# tests/cases into build/tests/cases at the start of the session
RAWS = os.path.join(os.path.dirname(__file__), "..", "build", "tests", "cases")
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


@pytest.fixture(scope="session", autouse=True)
def waveforms():
    """Runs ngspice on each deck of tests/cases in build/tests/cases. A missing ngspice, a
    failed run or a raw file not written is an error of every test."""
    os.makedirs(RAWS, exist_ok=True)
    for deck, raws in (("energy_rc.sp", (ENERGY, ENERGY_ASCII)), ("access.sp", (ACCESS, TWO))):
        for raw in raws:
            if os.path.exists(raw):
                os.remove(raw)
        subprocess.run(["ngspice", "-b", os.path.abspath(os.path.join(CASES, deck))], cwd=RAWS,
                       check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        for raw in raws:
            assert os.path.exists(raw), f"ngspice did not write {raw}"


@pytest.fixture(scope="module")
def ew():
    return m.read_raw(ENERGY)


@pytest.fixture(scope="module")
def aw():
    return m.read_raw(ACCESS)


# ------------------------------------------------------------------ reading

def test_read_binary(ew):
    assert ew.plotname == "Transient Analysis"
    assert list(ew) == ["time", "v(vdd)", "i(vdd)", "v(vdda)", "i(vdda)", "v(a)"]
    assert ew["time"].size == 131
    assert np.all(ew["v(vdd)"] == 1.8)
    # the capacitor at the end: 1.8 (1 - exp(-6))
    assert ew["v(a)"][-1] == pytest.approx(1.8 * (1 - math.exp(-6)), rel=1e-3)
    # a delivering source shows a negative current: V/R at the start
    assert ew["i(vdd)"][0] == pytest.approx(-1.8 / 20e3, rel=1e-3)


def test_read_ascii_equals_binary(ew):
    a = m.read_raw(ENERGY_ASCII)
    assert list(a) == ["time", "v(vdd)", "i(vdd)"]
    for name in a:
        np.testing.assert_allclose(a[name], ew[name], rtol=1e-12, atol=0)


def test_names_by_alias(ew):
    assert ew["vdd"] is ew["v(vdd)"]
    assert ew["VDD#branch"] is ew["i(vdd)"]
    assert "v(vdda)" in ew and "v(nothere)" not in ew


def test_missing_vector_raises(ew):
    with pytest.raises(MeasureError):
        ew["v(nothere)"]
    with pytest.raises(MeasureError):
        m.read_raw(ENERGY, names=["v(vdd)", "i(vddx)"])
    assert m.read_raw(ENERGY, names=["vdd", "i(vdda)"])["time"].size == 131


def test_picks_the_transient_plot():
    w = m.read_raw(TWO)
    assert w.plotname == "Transient Analysis"
    assert list(w) == ["time", "v(clk)", "v(da)"]
    op = m.read_raw(TWO, plot="Operating")
    assert "time" not in op and op["v(clk)"].size == 1
    with pytest.raises(MeasureError):
        m.read_raw(TWO, plot="AC")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        m.read_raw(str(tmp_path / "nothere.raw"))


def _garbled_variants(tmp_path):
    """Files that must not be read: name -> path."""
    binary = open(ENERGY, "rb").read()
    text = open(ENERGY_ASCII, "rb").read()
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
        p = tmp_path / (name.replace(" ", "_") + ".raw")
        p.write_bytes(data)
        paths[name] = str(p)
    return paths


def test_garbled_files_raise(tmp_path):
    for name, path in _garbled_variants(tmp_path).items():
        with pytest.raises(MeasureError):
            m.read_raw(path)
            pytest.fail("read a %s file" % name)


def test_garbled_variants_are_otherwise_intact(tmp_path):
    # the edits above hit what they aim at: the unedited files read, with these texts in them
    binary = open(ENERGY, "rb").read()
    text = open(ENERGY_ASCII, "rb").read()
    for s in (b"No. Points: 131", b"No. Variables: 6", b"Flags: real"):
        assert s in binary
    assert b"\n 7\t" in text and b"1.800000000000000e+00" in text


# ------------------------------------------------------------------ energy

@pytest.mark.parametrize("supply", ["vdd", "vdda"])
@pytest.mark.parametrize("t0,t1", [(1 * NS, 5 * NS), (0.37 * NS, 3.91 * NS), (None, 12 * NS)])
def test_energy_known_answer(ew, supply, t0, t1):
    t = ew["time"]
    t0 = t[0] if t0 is None else t0
    e = m.energy(t, ew["v(%s)" % supply], ew["i(%s)" % supply], t0, t1)
    assert e == pytest.approx(rc_energy(supply, t0, t1), rel=1e-3)


def test_energy_whole_charge_is_cv2(ew):
    # C V^2 (not the C V^2 / 2 that is stored): a factor of 2 fails
    t = ew["time"]
    e = m.energy(t, ew["v(vdd)"], ew["i(vdd)"], t[0], t[-1])
    assert e == pytest.approx(100e-15 * 1.8 ** 2 * (1 - math.exp(-6)), rel=1e-3)


def test_energy_ascii_file():
    w = m.read_raw(ENERGY_ASCII)
    e = m.energy(w["time"], w["vdd"], w["vdd#branch"], 1 * NS, 5 * NS)
    assert e == pytest.approx(rc_energy("vdd", 1 * NS, 5 * NS), rel=1e-3)


def test_energy_sign(ew):
    # a delivering supply gives positive energy; the same current reversed (a sink) negative
    t, v, i = ew["time"], ew["v(vdd)"], ew["i(vdd)"]
    e = m.energy(t, v, i, 1 * NS, 5 * NS)
    assert e > 0
    assert m.energy(t, v, -i, 1 * NS, 5 * NS) == pytest.approx(-e, rel=1e-12)


def test_energy_window_ends_interpolated(ew):
    # window ends between saved points: the parts add up to the whole exactly
    t, v, i = ew["time"], ew["v(vdd)"], ew["i(vdd)"]
    b = 0.5 * (t[20] + t[21])
    whole = m.energy(t, v, i, 0.37 * NS, 3.91 * NS)
    parts = m.energy(t, v, i, 0.37 * NS, b) + m.energy(t, v, i, b, 3.91 * NS)
    assert parts == pytest.approx(whole, rel=1e-12)


def test_energy_by_supply(ew):
    e = m.energy_by_supply(ew, ["vdd", "vdda"], 1 * NS, 5 * NS)
    assert set(e) == {"vdd", "vdda"}
    for s in e:
        assert e[s] == pytest.approx(rc_energy(s, 1 * NS, 5 * NS), rel=1e-3)
    # the two answers differ by 12%: a swapped pair fails
    assert abs(e["vdd"] / e["vdda"] - 1) > 0.1
    e2 = m.energy_by_supply(ew, {"core": ("v(vdda)", "i(vdda)")}, 1 * NS, 5 * NS)
    assert e2["core"] == e["vdda"]
    with pytest.raises(MeasureError):
        m.energy_by_supply(ew, ["vdd", "vddx"], 1 * NS, 5 * NS)
    with pytest.raises(MeasureError):
        m.energy_by_supply(ew, [], 1 * NS, 5 * NS)


def test_energy_bad_window(ew):
    t, v, i = ew["time"], ew["v(vdd)"], ew["i(vdd)"]
    for t0, t1 in [(5 * NS, 1 * NS), (2 * NS, 2 * NS), (0.0, 5 * NS), (1 * NS, 13 * NS)]:
        with pytest.raises(MeasureError):
            m.energy(t, v, i, t0, t1)


def test_energy_bad_arrays(ew):
    t, v, i = ew["time"], ew["v(vdd)"], ew["i(vdd)"]
    with pytest.raises(MeasureError):
        m.energy(t, v[:-1], i, 1 * NS, 5 * NS)
    bad = i.copy()
    bad[30] = np.nan
    with pytest.raises(MeasureError):
        m.energy(t, v, bad, 1 * NS, 5 * NS)


# ------------------------------------------------------------------ crossings and access

def test_crossings_by_edge(aw):
    t, clk = aw["time"], aw["clk"]
    np.testing.assert_allclose(m.crossings(t, clk, 0.9, "rise"), np.array([1.05, 11.05, 21.05]) * NS,
                               rtol=0, atol=1e-15)
    np.testing.assert_allclose(m.crossings(t, clk, 0.9, "fall"), np.array([6.05, 16.05, 26.05]) * NS,
                               rtol=0, atol=1e-15)
    assert m.crossings(t, clk, 0.9, "either").size == 6
    assert m.first_crossing(t, clk, 0.9, "rise", t_after=2 * NS) == pytest.approx(11.05 * NS, abs=1e-15)
    assert m.first_crossing(t, clk, 0.9, "fall", t_after=2 * NS) == pytest.approx(6.05 * NS, abs=1e-15)
    with pytest.raises(MeasureError):
        m.first_crossing(t, clk, 0.9, "rise", t_after=22 * NS)
    with pytest.raises(MeasureError):
        m.first_crossing(t, clk, 2.0, "either")
    with pytest.raises(MeasureError):
        m.crossings(t, clk, 0.9, "up")


def test_access_known_answer(aw):
    t = aw["time"]
    np.testing.assert_allclose(m.accesses(t, aw["clk"], aw["da"], READS), np.array([0.7, 1.3, 0.9]) * NS,
                               rtol=0, atol=1e-13)
    np.testing.assert_allclose(m.accesses(t, aw["clk"], aw["db"], READS), np.array([1.2, 0.6, 0.8]) * NS,
                               rtol=0, atol=1e-13)


def test_access_edges(aw):
    t, clk, da = aw["time"], aw["clk"], aw["da"]
    assert m.access(t, clk, da, dout_edge="rise") == pytest.approx(0.7 * NS, abs=1e-13)
    # the clock's falling edge gives another answer (6.05 -> 12.35 ns)
    assert m.access(t, clk, da, clk_edge="fall") == pytest.approx(6.3 * NS, abs=1e-13)
    # no falling data edge in the first cycle: an error, not 0 and not the next cycle's edge
    with pytest.raises(MeasureError):
        m.access(t, clk, da, dout_edge="fall")
    assert m.access(t, clk, da, dout_edge="fall", t_after=10 * NS) == pytest.approx(1.3 * NS, abs=1e-13)
    with pytest.raises(MeasureError):
        m.access(t, clk, da, dout_edge="rise", t_after=10 * NS)


def test_access_levels(aw):
    t, clk, da = aw["time"], aw["clk"], aw["da"]
    # default: 50% of each swing (0.9 V and 0.675 V)
    assert m.access(t, clk, da, level=(0.9, 0.675)) == m.access(t, clk, da)
    # one level for both: da crosses 0.9 V two thirds up its 1.65-1.85 ns ramp
    assert m.access(t, clk, da, level=0.9) == pytest.approx((1.65 + 0.2 * 2 / 3 - 1.05) * NS, abs=1e-13)
    with pytest.raises(MeasureError):
        m.access(t, clk, np.full_like(t, 1.0))          # data that never moves has no 50%


def test_access_no_stale_value(aw):
    t, clk, da = aw["time"], aw["clk"], aw["da"]
    # no clock edge after 22 ns in the record
    with pytest.raises(MeasureError):
        m.access(t, clk, da, t_after=22 * NS)
    # data that stays put over a read: an error, never 0 or the previous read's value
    flat = np.where(t < 13 * NS, da, 0.0)
    with pytest.raises(MeasureError):
        m.access(t, clk, flat, level=(0.9, 0.675), t_after=20 * NS)
    with pytest.raises(MeasureError):
        m.access(t, clk[:-1], da)


def test_worst_both_orders():
    assert m.worst([1.0, 3.0, 2.0]) == (3.0, 1)
    assert m.worst([3.0, 1.0, 2.0]) == (3.0, 0)
    assert m.worst([1.0, 2.0, 3.0]) == (3.0, 2)
    assert m.worst([2.0, 1.0]) == (2.0, 0)
    assert m.worst([1.0, 2.0]) == (2.0, 1)
    with pytest.raises(MeasureError):
        m.worst([])
    with pytest.raises(MeasureError):
        m.worst([1.0, float("nan")])


def test_worst_access(aw):
    t = aw["time"]
    x, k = m.worst_access(t, aw["clk"], aw["da"], READS)
    assert k == 1 and x == pytest.approx(1.3 * NS, abs=1e-13)
    x, k = m.worst_access(t, aw["clk"], aw["db"], READS)
    assert k == 0 and x == pytest.approx(1.2 * NS, abs=1e-13)
    with pytest.raises(MeasureError):
        m.worst_access(t, aw["clk"], aw["da"], [])


# ------------------------------------------------------------------ bits

def test_sample_known_bits(aw):
    t = aw["time"]
    times = np.array([5, 15, 25]) * NS
    assert list(m.sample(t, aw["da"], times, 0.675)) == [1, 0, 1]
    assert list(m.sample(t, aw["db"], times, 0.9)) == [1, 0, 1]
    # on a rising ramp: just before and after its 50% point
    assert list(m.sample(t, aw["da"], [1.74 * NS, 1.76 * NS], 0.675)) == [0, 1]
    # at the threshold itself, within a margin: neither
    assert list(m.sample(t, aw["da"], [1.75 * NS], 0.675, margin=0.01)) == [-1]
    with pytest.raises(MeasureError):
        m.sample(t, aw["da"], [31 * NS], 0.675)
    with pytest.raises(MeasureError):
        m.sample(t, aw["da"], [], 0.675)


def test_bit_errors():
    assert m.bit_errors([1, 0, 1], [1, 0, 1]) == 0
    assert m.bit_errors("1011", "0010") == 2
    assert m.bit_errors("0000 1111", [0, 0, 0, 1, 1, 1, 1, 1]) == 1
    assert m.bit_errors([1, 0, 1], [1, -1, 1]) == 1
    with pytest.raises(MeasureError):
        m.bit_errors([1, 0], [1])
    with pytest.raises(MeasureError):
        m.bit_errors("10x", "100")
    with pytest.raises(MeasureError):
        m.bit_errors([], [])
    with pytest.raises(MeasureError):
        m.bit_errors([1, 2], [1, 0])


def test_read_errors_from_waveform(aw):
    got = m.sample(aw["time"], aw["da"], np.array([5, 15, 25]) * NS, 0.675)
    assert m.bit_errors("101", got) == 0
    assert m.bit_errors("111", got) == 1
    assert m.bit_errors("010", got) == 3


# ------------------------------------------------------------------ command line

def _figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_cli_energy(capsys):
    assert m.main(["energy", ENERGY, "--supply", "vdd", "--supply", "vdda", "--window", "1e-9", "5e-9"]) == 0
    f = _figures(capsys.readouterr().out)
    assert f["energy_vdd_pj"] == pytest.approx(rc_energy("vdd", 1 * NS, 5 * NS) * 1e12, rel=1e-3)
    assert f["energy_vdda_pj"] == pytest.approx(rc_energy("vdda", 1 * NS, 5 * NS) * 1e12, rel=1e-3)


def test_cli_access(capsys):
    assert m.main(["access", ACCESS, "--clk", "clk", "--dout", "da",
                   "--after", "0", "--after", "10e-9", "--after", "20e-9"]) == 0
    f = _figures(capsys.readouterr().out)
    assert f["t_access_ns"] == pytest.approx(1.3, abs=1e-4)
    assert f["t_access_worst_read"] == 1
    assert f["t_access_0_ns"] == pytest.approx(0.7, abs=1e-4)


def test_cli_fails_on_bad_input(tmp_path, capsys):
    bad = _garbled_variants(tmp_path)["truncated binary"]
    args = ["--supply", "vdd", "--window", "1e-9", "5e-9"]
    assert m.main(["energy", str(tmp_path / "nothere.raw")] + args) == 1
    assert m.main(["energy", bad] + args) == 1
    assert m.main(["access", ACCESS, "--clk", "clk", "--dout", "da", "--after", "22e-9"]) == 1
    assert "=" not in capsys.readouterr().out


# ------------------------------------------------------------------ differential at a strobe

def test_differentials_at():
    t = np.linspace(0, 4 * NS, 401)
    strobe = np.clip((t - 2 * NS) / (0.2 * NS), 0, 1) * 1.8   # rises through 0.9 V at 2.1 ns
    vp = 1.3 - 0.02 * t / NS                                     # 1.258 V at 2.1 ns
    vn = 1.3 - 0.05 * t / NS                                     # 1.195 V at 2.1 ns
    dv = m.differentials_at(t, strobe, [(vp, vn), (vp, vn)], [1, 0], 0.9, 0, 4 * NS)
    assert dv[0] == pytest.approx(0.063, rel=1e-6)               # a factor of 2 fails
    assert dv[1] == pytest.approx(-0.063, rel=1e-6)              # signed towards the bit
    with pytest.raises(MeasureError):                            # no rising strobe: an error
        m.differentials_at(t, 1.8 - strobe, [(vp, vn)], [1], 0.9, 0, 4 * NS)


# ------------------------------------------------------------------ write-energy arithmetic

def test_write_ratio_pct():
    # (0.30 + 0.25) / (0.30 + 0.80) = 50 %: a factor of 2 on any term moves it off
    assert m.write_ratio_pct(0.30, 0.25, 0.30, 0.80) == pytest.approx(50.0, rel=1e-9)
    assert m.write_ratio_pct(0.30, 0.50, 0.30, 0.80) == pytest.approx(72.727, rel=1e-4)
    # the modes are not symmetric: swapping K and F gives another answer
    assert m.write_ratio_pct(0.30, 0.80, 0.30, 0.25) == pytest.approx(200.0, rel=1e-9)
    for bad in ((float("nan"), 0.2, 0.3, 0.8), (0.3, -0.1, 0.3, 0.8), (0, 0, 0, 0)):
        with pytest.raises(MeasureError):
            m.write_ratio_pct(*bad)


def test_burst_figures():
    be, pct = m.burst_figures(4.0, 3.0, 0.6, 1.3, 8)
    assert be == pytest.approx(10.0, rel=1e-9)                   # 7 pJ over 0.7 pJ saved a write
    assert pct == pytest.approx(100.0 * (8 * 0.6 + 7.0) / (8 * 1.3), rel=1e-9)
    # swapped energies: a CR write dearer than a full-swing one never breaks even
    with pytest.raises(MeasureError):
        m.burst_figures(4.0, 3.0, 1.3, 0.6, 8)
    with pytest.raises(MeasureError):
        m.burst_figures(4.0, float("nan"), 0.6, 1.3, 8)
