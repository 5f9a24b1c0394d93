"""Tests of layout/core_caps.py on a netlist with known answers (tests/cases/core_caps.spice):
totals to ground and between nets, the pair mismatch in both orders, the toggling nets' sums
(names matched without regard to case), the columns' pairs, the exit status at the limit,
and a missing, garbled or ambiguous netlist, which must fail."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import core_caps as cc  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "core_caps.spice")


def test_totals_known_answer():
    ports, total, caps = cc.read_caps(CASE)
    assert ports == ["DU", "DUB", "DL", "DLB", "BU0", "BBU0", "EV", "VSS"]
    # a coupling capacitor counts on both of its nets; a factor of 2 fails
    assert total["DU"] == pytest.approx(3.5e-15, rel=1e-9)
    assert total["DUB"] == pytest.approx(3.5e-15, rel=1e-9)
    assert total["EV"] == pytest.approx(0.5e-15, rel=1e-9)
    assert total["tpub"] == pytest.approx(0.25e-15, rel=1e-9)     # the "a" suffix
    assert total["gk"] == pytest.approx(3e-15, rel=1e-9)
    assert len(caps) == 11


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
    # EV 0.5 + GK 3 (extracted as gk) + mean(tpu, tpub) 0.5; listed: 0.5 + 3 + 0.75 + 0.25
    assert "cr_write_wire_fF = 4.000" in out and "cr_nets_total_fF = 4.500" in out
    assert "C_GK_fF = 3.000" in out
    assert "column_difference_worst_fF = 0.100" in out
    assert "column_mismatch_worst_pct = 9.524" in out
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
    twice = tmp_path / "twice.spice"
    twice.write_text(open(CASE).read().replace("Cw8 gk VSS 3f", "Cw8 gk VSS 3f\nCw11 GK VSS 1f"))
    assert cc.main([str(twice)]) == 2          # gk and GK: which is the bootstrap node?
    noline = tmp_path / "noline.spice"
    noline.write_text(".subckt wisp_crgroup DU DUB DL DLB\nCw0 DU VSS 1f\n.ends wisp_crgroup\n")
    assert cc.main([str(noline)]) == 2          # DUB has no capacitance: cannot judge
