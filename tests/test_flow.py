"""Report parsing of the logic flow script; the flow itself is not run here."""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "logic_flow.py"
spec = importlib.util.spec_from_file_location("logic_flow", SCRIPT)
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)
FlowError = logic_flow.FlowError

UNITS_NS = """ time 1ns
 capacitance 1pF
 resistance 1kohm
 power 1pW
"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.951958e-05 4.696144e-06 1.199740e-07 7.433569e-05   3.9%
Combinational        7.686869e-04 1.047346e-03 7.715493e-07 1.816804e-03  94.7%
------------------------------------------------------------------------
Total                8.574820e-04 1.059624e-03 9.855423e-07 1.918091e-03 100.0%
                            44.7%        55.2%         0.1%
"""


def timing(*slacks, units=UNITS_NS):
    lines = [f"slack {check} {value} reg{index}/D" for index, (check, value) in enumerate(slacks)]
    return units + "\n".join(lines) + "\n"


# slack

def test_setup_and_hold_are_not_swapped():
    text = timing(("setup", "393.6351"), ("hold", "0.1206"))
    assert logic_flow.worst_slack_ns(text, "setup") == pytest.approx(393.6351)
    assert logic_flow.worst_slack_ns(text, "hold") == pytest.approx(0.1206)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_in_both_orders(order):
    slacks = [("setup", "12.5"), ("setup", "3.25"), ("hold", "40.0"), ("hold", "0.75")]
    text = timing(*slacks[::order])
    assert logic_flow.worst_slack_ns(text, "setup") == pytest.approx(3.25)
    assert logic_flow.worst_slack_ns(text, "hold") == pytest.approx(0.75)


def test_negative_slack_keeps_its_sign():
    text = timing(("hold", "0.30"), ("hold", "-0.042"))
    assert logic_flow.worst_slack_ns(text, "hold") == pytest.approx(-0.042)


def test_picoseconds_become_nanoseconds():
    text = timing(("setup", "1500.0"), units=" time 1ps\n")
    assert logic_flow.worst_slack_ns(text, "setup") == pytest.approx(1.5)


@pytest.mark.parametrize("text", [
    timing(("setup", "1.0"), units=""),
    timing(("setup", "1.0"), units=" time 1ns\n time 1ps\n"),
    timing(("hold", "1.0")),
    timing(("setup", "INF")),
    timing(("setup", "1.0"), ("setup", "nan")),
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        logic_flow.worst_slack_ns(text, "setup")


# power, cells, route

def test_power_in_microwatts():
    assert logic_flow.total_power_uw(POWER) == pytest.approx(1918.091)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("(Watts)", ""),
    POWER.replace("1.918091e-03 100.0%", "- 100.0%"),
    POWER.replace("Total ", "Totals"),
])
def test_garbled_power_fails(text):
    with pytest.raises(FlowError):
        logic_flow.total_power_uw(text)


def test_cell_count_and_area():
    count, area = logic_flow.cell_count_and_area("x\nstandard cells 6397 area 75047.213 um2\n")
    assert (count, area) == (6397, pytest.approx(75047.213))


@pytest.mark.parametrize("text", ["", "standard cells 0 area 0.000 um2\n", "standard cells many area 1.0 um2\n"])
def test_missing_cells_fail(text):
    with pytest.raises(FlowError):
        logic_flow.cell_count_and_area(text)


DRC = """violation type: Short
\tsrcs: net:_00730_ net:_00731_
\tbbox = (100.2250, 417.5050) - (100.4150, 417.5750) on Layer Metal2
violation type: Cut Short
\tsrcs: net:_00730_
\tbbox = (100.2250, 417.5050) - (100.4150, 417.5750) on Layer Via2
"""


def test_route_violations_counted():
    assert logic_flow.route_violations(DRC, {"detailedroute__route__drc_errors": 2}) == 2
    assert logic_flow.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("report, metrics", [
    ("", {"detailedroute__route__drc_errors": 2}),
    (DRC, {"detailedroute__route__drc_errors": 0}),
    ("", {}),
    ("", {"detailedroute__route__drc_errors": None}),
])
def test_route_mismatch_or_missing_fails(report, metrics):
    with pytest.raises(FlowError):
        logic_flow.route_violations(report, metrics)


# corners reach the right figures

def finished_run(tmp_path, metrics=True):
    base = Path(logic_flow.PLATFORM) / logic_flow.DESIGN / "base"
    (tmp_path / "logs" / base).mkdir(parents=True)
    (tmp_path / "reports" / base).mkdir(parents=True)
    if metrics:
        (tmp_path / "logs" / base / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (tmp_path / "reports" / base / "5_route_drc.rpt").write_text("")
    return tmp_path


def fake_openroad(monkeypatch, reports):
    """Stands in for openroad: answers with the report of the corner whose Liberty it is given."""
    def run_logged(command, log, cwd, env=None):
        corner = next(name for name, liberty in logic_flow.LIBERTY.items() if env["FLOW_LIB"].endswith(liberty))
        log.write_text(reports[corner])
    monkeypatch.setattr(logic_flow, "run_logged", run_logged)
    monkeypatch.setattr(logic_flow.Path, "is_file", lambda path: True)


def test_corners_reach_their_figures(tmp_path, monkeypatch):
    run_dir = finished_run(tmp_path)
    reports = {
        "slow": timing(("setup", "380.5"), ("hold", "0.9")),
        "fast": timing(("setup", "395.25"), ("hold", "0.125")),
        "typical": timing(("setup", "390.0"), ("hold", "0.5")) + POWER + "standard cells 812 area 9000.5 um2\n",
    }
    fake_openroad(monkeypatch, reports)
    figures = logic_flow.measure(run_dir, Path("/flow"), 1)
    assert figures == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(380.5),
        "hold_slack_slow_ns": pytest.approx(0.9),
        "setup_slack_fast_ns": pytest.approx(395.25),
        "hold_slack_fast_ns": pytest.approx(0.125),
        "area_um2": pytest.approx(9000.5),
        "cells": 812,
        "power_uw": pytest.approx(1918.091),
    }


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.measure(finished_run(tmp_path, metrics=False), Path("/flow"), 1)


def test_missing_tool_exits_nonzero(monkeypatch, capsys):
    monkeypatch.setattr(logic_flow.shutil, "which", lambda tool: None)
    monkeypatch.setattr("sys.argv", ["logic_flow.py"])
    assert logic_flow.main() == 1
    assert " = " not in capsys.readouterr().out


def test_corner_libraries():
    assert logic_flow.LIBERTY["slow"] == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert logic_flow.LIBERTY["fast"] == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    assert logic_flow.LIBERTY["typical"] == "sg13g2_stdcell_typ_1p20V_25C.lib"
