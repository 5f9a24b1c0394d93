"""Tests of layout/core_caps.py on a netlist with known answers (tests/cases/core_caps.spice):
totals to ground and between nets, the pair mismatch in both orders, the exit status at the
limit, and a missing or garbled netlist, which must fail."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import core_caps as cc  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "core_caps.spice")


def test_totals_known_answer():
    ports, total, caps = cc.read_caps(CASE)
    assert ports == ["DU", "DUB", "DL", "DLB", "EV", "VSS"]
    # a coupling capacitor counts on both of its nets; a factor of 2 fails
    assert total["DU"] == pytest.approx(3.5e-15, rel=1e-9)
    assert total["DUB"] == pytest.approx(3.5e-15, rel=1e-9)
    assert total["EV"] == pytest.approx(0.5e-15, rel=1e-9)
    assert total["tpub"] == pytest.approx(0.25e-15, rel=1e-9)     # the "a" suffix
    assert len(caps) == 8


def test_mismatch_both_orders():
    a, b = 4.0e-15, 4.02e-15
    assert cc.mismatch_pct(a, b) == pytest.approx(0.4988, abs=1e-4)
    assert cc.mismatch_pct(b, a) == pytest.approx(0.4988, abs=1e-4)
    assert cc.mismatch_pct(1e-15, 2e-15) == pytest.approx(66.667, abs=1e-3)
    with pytest.raises(ValueError):
        cc.mismatch_pct(0.0, 0.0)


def test_exit_status_at_the_limit(capsys):
    assert cc.main([CASE, "--limit-pct", "1"]) == 0
    out = capsys.readouterr().out
    assert "C_DU_fF = 3.500" in out and "C_DLB_fF = 4.020" in out
    assert "mismatch_DL_DLB_pct = 0.499" in out
    assert "cr_switched_wire_fF = 1.000" in out        # EV 0.5 + mean(tpu, tpub) 0.5
    assert cc.main([CASE, "--limit-pct", "0.4"]) == 1
    assert cc.main([CASE, "--limit-pct", "0.4", "--figures"]) == 0   # the row judges


def test_missing_and_garbled(tmp_path, capsys):
    assert cc.main([str(tmp_path / "none.spice")]) == 2
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt wisp_crgroup DU DUB DL DLB\nCw0 DU VSS x1f\n.ends wisp_crgroup\n")
    assert cc.main([str(bad)]) == 2
    cut = tmp_path / "cut.spice"
    cut.write_text(open(CASE).read().replace(".ends wisp_crgroup", ""))
    assert cc.main([str(cut)]) == 2
    noline = tmp_path / "noline.spice"
    noline.write_text(".subckt wisp_crgroup DU DUB DL DLB\nCw0 DU VSS 1f\n.ends wisp_crgroup\n")
    assert cc.main([str(noline)]) == 2          # DUB has no capacitance: cannot judge
