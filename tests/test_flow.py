import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from letvo import flow
from letvo.flow import FlowError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

# Excerpts of real output: flow/slack.tcl and flow/power.tcl on the routed logic, the flow's route metrics, a
# detailed route stopped after its first pass, and the standby deck's log.
SLACK = (CASES / "flow_slack_slow.txt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
METRICS = (CASES / "flow_route_metrics.json").read_text()
POWER = {corner: (CASES / f"flow_power_{corner}.rpt").read_text() for corner in flow.LIBERTY}

# figures of the reports in tests/cases
SETUP_SLOW_NS = 1.4774
HOLD_SLOW_NS = 0.2616
READ_CURRENT_UA = 4.388318e-06 / 1.2 * 1e6
STANDBY_CURRENT_NA = 1.352443e-07 / 1.08 * 1e9


def slack_report(setup, hold, hold_first=False):
    sections = [f"setup\nworst slack max {setup}\n", f"hold\nworst slack min {hold}\n"]
    if hold_first:
        sections.reverse()
    return "liberty sg13g2_stdcell_slow_1p08V_125C.lib\n" + "".join(sections) + "end\n"


def power_folder(folder, reports=None):
    folder.mkdir(parents=True, exist_ok=True)
    for corner, text in (reports or POWER).items():
        flow.power_report(corner, folder).write_text(text)
    return folder


# slack

def test_slack_of_a_known_report():
    assert flow.read_slack(SLACK) == (SETUP_SLOW_NS, HOLD_SLOW_NS)
    assert flow.worst_slack(SLACK) == HOLD_SLOW_NS


@pytest.mark.parametrize("setup, hold, worst", [("-0.0500", "0.3000", -0.05), ("0.8000", "0.0200", 0.02)])
@pytest.mark.parametrize("hold_first", [False, True])
def test_worse_slack_in_either_order(setup, hold, worst, hold_first):
    assert flow.worst_slack(slack_report(setup, hold, hold_first)) == pytest.approx(worst)


def test_negative_slack_keeps_its_sign():
    assert flow.read_slack(slack_report("-1.2500", "0.1000")) == (-1.25, 0.1)
    assert flow.worst_slack(slack_report("0.5000", "-0.0100")) == pytest.approx(-0.01)


def test_hold_line_under_setup_fails():
    swapped = SLACK.replace("worst slack max", "worst slack tmp").replace("worst slack min", "worst slack max")
    with pytest.raises(FlowError, match="section"):
        flow.read_slack(swapped.replace("worst slack tmp", "worst slack min"))


@pytest.mark.parametrize("text", [
    "",
    SLACK[:SLACK.index("hold")],
    SLACK.replace("end\n", ""),
    SLACK.replace("0.2616", "0.26x6"),
    SLACK.replace("0.2616", "INF"),
    SLACK.replace("0.2616", "nan"),
    SLACK.replace("worst slack min 0.2616\n", ""),
    SLACK.replace("hold\n", "setup\n"),
    SLACK + "worst slack min 0.1000\n",
    SLACK.replace("worst slack max 1.4774", "worst slack max 1.4774\nworst slack max 0.1000"),
    SLACK.replace("setup", "Error: no paths"),
])
def test_truncated_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow.read_slack(text)


# route violations

def test_clean_route():
    assert flow.read_route_violations(METRICS, "") == 0


def test_route_with_violations():
    assert flow.read_route_violations(json.dumps({"detailedroute__route__drc_errors": 3}), DRC) == 3


@pytest.mark.parametrize("metrics, drc", [
    (METRICS, DRC),
    (json.dumps({"detailedroute__route__drc_errors": 2}), DRC),
    (json.dumps({"detailedroute__route__drc_errors": 4}), DRC),
    (METRICS[:len(METRICS) // 2], ""),
    (json.dumps({"detailedroute__route__wirelength": 3250}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ""),
    (json.dumps({"detailedroute__route__drc_errors": -1}), ""),
    (json.dumps({"detailedroute__route__drc_errors": 3}), DRC[:DRC.rindex("\tbbox")]),
    (json.dumps({"detailedroute__route__drc_errors": 0}), "Segmentation fault\n"),
])
def test_route_reports_that_disagree_or_are_garbled_fail(metrics, drc):
    with pytest.raises(FlowError):
        flow.read_route_violations(metrics, drc)


# power

def test_power_of_a_known_report():
    power = flow.read_power(POWER["typ"])
    assert power["supply_v"] == 1.2
    assert power["total_w"] == 4.388318e-06
    assert power["leakage_w"] == 2.976966e-08


@pytest.mark.parametrize("text", [
    "",
    POWER["typ"][:POWER["typ"].index("Total")],
    POWER["typ"].replace("end\n", ""),
    POWER["typ"].replace("supply_v 1.2\n", ""),
    POWER["typ"].replace("4.388318e-06", "4.388318e-05"),
    POWER["typ"].replace("4.388318e-06", "4.38x318e-06"),
    POWER["typ"].replace("2.976966e-08", "-2.976966e-08"),
])
def test_truncated_or_garbled_power_fails(text):
    with pytest.raises(FlowError):
        flow.read_power(text)


def test_logic_currents(tmp_path):
    read_ua, standby_na = flow.logic_currents(power_folder(tmp_path))
    assert read_ua == pytest.approx(READ_CURRENT_UA, rel=1e-9)
    assert standby_na == pytest.approx(STANDBY_CURRENT_NA, rel=1e-9)


def test_standby_takes_the_largest_leakage_current(tmp_path):
    hot = POWER["fast"].replace("6.657388e-08 5.440134e-06", "2.000000e-07 5.573560e-06")
    standby_na = flow.logic_currents(power_folder(tmp_path, dict(POWER, fast=hot)))[1]
    assert standby_na == pytest.approx(2e-7 / 1.32 * 1e9, rel=1e-6)


def test_missing_power_report_fails(tmp_path):
    power_folder(tmp_path)
    flow.power_report("fast", tmp_path).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow.logic_currents(tmp_path)


def test_stale_power_report_fails(tmp_path):
    power_folder(tmp_path)
    source = tmp_path / "letvo_cal.sv"
    source.write_text("")
    old = source.stat().st_mtime - 60
    os.utime(flow.power_report("typ", tmp_path), (old, old))
    with pytest.raises(FlowError, match="older"):
        flow.logic_currents(tmp_path, sources=[source])


def test_power_report_of_another_supply_fails(tmp_path):
    power_folder(tmp_path, dict(POWER, fast=POWER["typ"]))
    with pytest.raises(FlowError, match="supply"):
        flow.logic_currents(tmp_path)


def test_garbled_power_report_names_its_file(tmp_path):
    power_folder(tmp_path, dict(POWER, slow=POWER["slow"].replace("end\n", "")))
    with pytest.raises(FlowError, match="power_slow"):
        flow.logic_currents(tmp_path)


# the command bench

def test_figures_without_a_routed_result_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path)
    assert flow.main(["figures"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_final" in captured.err


def test_figures_of_a_stale_route_fails(tmp_path, monkeypatch, capsys):
    for path in flow.routed_files(tmp_path).values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    spef = flow.routed_files(tmp_path)["spef"]
    old = flow.SOURCES[0].stat().st_mtime - 60
    os.utime(spef, (old, old))
    monkeypatch.setattr(flow, "WORK", tmp_path)
    assert flow.main(["figures"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_final.spef" in captured.err and "older" in captured.err
