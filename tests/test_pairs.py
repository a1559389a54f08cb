import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pairs  # noqa: E402


def test_missing_controller_stops_at_once(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pairs, "ROOT", tmp_path / "project")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    began = time.monotonic()
    assert pairs.main(["pairs.py", "sweep"]) == 1
    assert time.monotonic() - began < 5
    assert "make rtl" in capsys.readouterr().err
    assert not list(tmp_path.glob("case_*.sp"))


def test_only_the_weak_case_alters_the_switch(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "/dev/null")
    assert "alter @n.xcore.xpre" not in pairs.deck("drawn_0c", 0, None, 0.0, pairs.DRAWN_SWITCH, "")
    assert f"[l] = {pairs.WEAK_SWITCH}" in pairs.deck("weak_0c", 0, None, 0.0, pairs.WEAK_SWITCH, "")


def test_core_from_the_netlist_when_drawn(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", "/dev/null")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    netlist.write_text(".subckt ll_trip VDDA VSS IN REF VBN PD OUT\n.ends\n")
    assert "circuit/ll_core.sp" in pairs.deck("0c", 0, None, 0.0, pairs.DRAWN_SWITCH, "")
    netlist.write_text(".SUBCKT ll_core VDDA VSS VREF PCHG_N SEL PD TRIP_HI TRIP_LO\n.ends\n")
    assert "circuit/ll_core.sp" not in pairs.deck("0c", 0, None, 0.0, pairs.DRAWN_SWITCH, "")
