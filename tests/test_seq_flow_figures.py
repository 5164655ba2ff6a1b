"""Tests of scripts/seq_flow_figures.py, which reads bench seq_flow's figures from the flow's reports."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "seq_flow_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import seq_flow_figures as sff  # noqa: E402

# The detailed router's log and report in the form OpenROAD 26Q2 writes them (ORFS 5_2_route).
ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {n} violations.
[INFO DRT-0199]   Number of violations = {n}.
[INFO DRT-0198] Complete detail routing.
"""
ENTRY = """violation type: Metal Spacing
	srcs: net:CLK net:VDD
	bbox = (95.6000, 45.4600) - (95.9000, 45.6800) on Layer Metal3
"""
STA_LOG = """Found 1 unannotated drivers.
                                   194.775   slack (MET)
setup_slack_{c}_ns = {s}
hold_slack_{c}_ns = {h}
"""


def write_run(base, n_log=0, n_report=0, slow=("194.1180", "0.2917"), fast=("194.7754", "0.1231")):
    logs = base / "logs" / sff.STAGE
    reports = base / "reports" / sff.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(n=n_log))
    (reports / "5_route_drc.rpt").write_text(ENTRY * n_report)
    for c, (s, h) in (("slow", slow), ("fast", fast)):
        (base / f"sta_{c}.log").write_text(STA_LOG.format(c=c, s=s, h=h))


def test_known_run(tmp_path):
    write_run(tmp_path)
    assert sff.figures(str(tmp_path)) == {
        "drc_violations": 0,
        "setup_slack_slow_ns": 194.118,
        "hold_slack_slow_ns": 0.2917,
        "setup_slack_fast_ns": 194.7754,
        "hold_slack_fast_ns": 0.1231,
    }


def test_violations_counted_and_negative_slack_kept(tmp_path):
    write_run(tmp_path, n_log=3, n_report=3, fast=("194.7", "-0.0420"))
    figs = sff.figures(str(tmp_path))
    assert figs["drc_violations"] == 3
    assert figs["hold_slack_fast_ns"] == -0.042


def test_printed_form(tmp_path):
    write_run(tmp_path)
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 0
    assert out.stdout.splitlines() == [
        "drc_violations = 0",
        "setup_slack_slow_ns = 194.1180",
        "hold_slack_slow_ns = 0.2917",
        "setup_slack_fast_ns = 194.7754",
        "hold_slack_fast_ns = 0.1231",
    ]


def test_report_disagreeing_with_log_fails(tmp_path):
    write_run(tmp_path, n_log=1, n_report=0)
    with pytest.raises(sff.FigureError, match="router's log counts 1"):
        sff.figures(str(tmp_path))


def test_missing_drc_report_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "reports" / sff.STAGE / "5_route_drc.rpt")
    with pytest.raises(sff.FigureError, match="cannot read"):
        sff.figures(str(tmp_path))


def test_unfinished_routing_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "logs" / sff.STAGE / "5_2_route.log"
    log.write_text(log.read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(sff.FigureError, match="did not complete"):
        sff.figures(str(tmp_path))


@pytest.mark.parametrize("value", ["nan", "INF", "1e30x", "--"])
def test_garbled_slack_fails(tmp_path, value):
    write_run(tmp_path, slow=(value, "0.29"))
    with pytest.raises(sff.FigureError):
        sff.figures(str(tmp_path))


def test_missing_corner_log_fails_with_exit_1(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "sta_fast.log")
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1
    assert out.stdout == ""
    assert "sta_fast.log" in out.stderr


def test_slack_printed_twice_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "sta_slow.log"
    log.write_text(log.read_text() + "setup_slack_slow_ns = 1.0\n")
    with pytest.raises(sff.FigureError, match="2 lines"):
        sff.figures(str(tmp_path))
