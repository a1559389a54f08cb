import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

DRC_REPORT = """violation type: Short
\tsrcs: net:_0762_ net:net1101
\tbbox = (302.5800, 115.3600) - (302.7400, 115.4550) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_0762_ net:net1101
\tbbox = (302.5200, 115.3600) - (302.5400, 115.6350) on Layer Metal2
"""

TIMING_LOG = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
setup_slack 0.4215
hold_slack 0.0871
[INFO ANT-0002] Found 2 net violations.
antenna_nets 2
line_cell release_line.stage[1].delay sg13g2_dlygate4sd1_1 line_in release_line.taps[1]
line_cell release_line.stage[2].delay sg13g2_dlygate4sd1_1 release_line.taps[1] release_line.taps[2]
"""

SYNTHESIZED = [("release_line.stage[1].delay", "sg13g2_dlygate4sd1_1"),
               ("release_line.stage[2].delay", "sg13g2_dlygate4sd1_1")]


def test_timing_log_with_a_known_answer():
    assert flow.slacks(TIMING_LOG) == {"setup": 0.4215, "hold": 0.0871}
    assert flow.antenna_nets(TIMING_LOG) == 2
    assert flow.drc_violations(DRC_REPORT) == 2
    assert flow.drc_violations("") == 0


def test_worst_over_corners_in_either_order():
    slow = {"setup": -0.2, "hold": 0.3}
    fast = {"setup": 1.5, "hold": 0.05}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(corners) == {"setup": (-0.2, "slow"), "hold": (0.05, "fast")}


@pytest.mark.parametrize("log", [
    "",
    "setup_slack 0.4\n",
    "setup_slack 0.4\nhold_slack garbled\n",
    "setup_slack 0.4\nhold_slack nan\n",
    "setup_slack 1e+39\nhold_slack 0.1\n",
    "setup_slack 0.4\nsetup_slack 0.3\nhold_slack 0.1\n",
])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(flow.Failed):
        flow.slacks(log)


@pytest.mark.parametrize("report", [
    "Short between two nets\n",
    "\tsrcs: net:_0762_ net:net1101\n",
])
def test_garbled_drc_report_fails(report):
    with pytest.raises(flow.Failed):
        flow.drc_violations(report)


def test_missing_antenna_count_fails():
    with pytest.raises(flow.Failed):
        flow.antenna_nets("setup_slack 0.4\nhold_slack 0.1\n")


def test_no_corner_fails():
    with pytest.raises(flow.Failed):
        flow.worst({})


def test_delay_line_kept_whole():
    flow.check_line(SYNTHESIZED, flow.line_cells(TIMING_LOG))


@pytest.mark.parametrize("final", [
    [("release_line.stage[1].delay", "sg13g2_dlygate4sd2_1", "line_in", "release_line.taps[1]"),
     ("release_line.stage[2].delay", "sg13g2_dlygate4sd1_1", "release_line.taps[1]", "release_line.taps[2]")],
    [("release_line.stage[1].delay", "sg13g2_dlygate4sd1_1", "line_in", "release_line.taps[1]"),
     ("release_line.stage[2].delay", "sg13g2_dlygate4sd1_1", "hold12", "release_line.taps[2]")],
    [("release_line.stage[1].delay", "sg13g2_dlygate4sd1_1", "line_in", "release_line.taps[1]")],
])
def test_changed_delay_line_fails(final):
    with pytest.raises(flow.Failed):
        flow.check_line(SYNTHESIZED, final)


def test_synthesized_line_from_the_netlist():
    netlist = ("  sg13g2_dlygate4sd1_1 \\release_line.stage[1].delay  (\n"
               "  sg13g2_buf_1 input1 (\n")
    assert flow.synthesized_line(netlist) == [("release_line.stage[1].delay", "sg13g2_dlygate4sd1_1")]


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work, log: None)
    monkeypatch.setattr(flow, "core_charges", lambda folder: CORE_CHARGES)
    assert flow.main(["flow.py", "--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert "5_route_drc.rpt" in captured.err
    assert "=" not in captured.out


POWER_LOG = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.36e-05   0.00e+00   8.88e-10   1.36e-05  64.5%
Clock                  7.47e-06   0.00e+00   5.03e-10   7.47e-06  35.5%
----------------------------------------------------------------
Total                  2.11e-05   0.00e+00   1.39e-09   2.11e-05 100.0%
                         100.0%       0.0%       0.0%
"""


def test_power_report_with_a_known_answer():
    assert flow.total_power(POWER_LOG) == pytest.approx(2.11e-05)


@pytest.mark.parametrize("log", ["", POWER_LOG.replace("2.11e-05 100.0%", "nan? 100.0%"), POWER_LOG + POWER_LOG])
def test_missing_or_garbled_power_fails(log):
    with pytest.raises(flow.Failed):
        flow.total_power(log)


def test_cell_area_from_the_statistics():
    assert flow.cell_area("   Chip area for module '\\ll_ctrl': 22506.724800\n") == pytest.approx(22506.7248)
    with pytest.raises(flow.Failed):
        flow.cell_area("   Chip area for module '\\other': 1.0\n")


CORE_LOG = """No. of Data Rows : 1997
wake_charge         =  4.98845e-11 from=  1.20000e-05 to=  2.83840e-05
wake_charge_pc = 4.9884540000e+01
settled_ua = 3.2228730000e+00
settled_drift_na = 6.8000000000e-02
refill_pc = 3.3931824805e+00
Note: Simulation executed from .control section
"""

CORE_CHARGES = {"wake_charge_pc": 49.88454, "settled_ua": 3.222873, "refill_pc": 3.3931824805}


def test_core_log_with_a_known_answer():
    assert flow.core_figures(CORE_LOG) == pytest.approx(CORE_CHARGES)


@pytest.mark.parametrize("log", [
    "",
    CORE_LOG.replace("settled_ua = 3.2228730000e+00\n", ""),
    CORE_LOG.replace("refill_pc = 3.3931824805e+00", "refill_pc = nan"),
    CORE_LOG + "refill_pc = 3.4\n",
    "Error: measure  sense_end  find(AT) : out of interval\n" + CORE_LOG,
    CORE_LOG + " meas tran sense_end find v(xcore.sense) at=1 failed!\n",
])
def test_failed_or_missing_core_figure_fails(log):
    with pytest.raises(flow.Failed):
        flow.core_figures(log)


def test_core_energy_with_a_known_answer():
    # 50 pC, then 3 uA over the 454.6 us after the first precharge, and two refills of 4 pC
    charges = {"wake_charge_pc": 50.0, "settled_ua": 3.0, "refill_pc": 4.0}
    assert flow.core_energy(charges, 471000.0, 2) == pytest.approx(1.2 * (50 + 3 * 454.616 + 8) * 1e-3)


def test_core_outside_signoff_or_off_corner_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", *flow.CORE_CORNER):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(flow.Failed):
        flow.check_core_corner()
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    for name, value in {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "1.2"}.items():
        monkeypatch.setenv(name, value)
    flow.check_core_corner()
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    with pytest.raises(flow.Failed):
        flow.check_core_corner()
