import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CLEAN_LOG = ("[INFO DRT-0199]   Number of violations = 3.\n"
             "[INFO DRT-0199]   Number of violations = 0.\n"
             "[INFO DRT-0198] Complete detail routing.\n")


def sta_log(setup, hold, unit="1ns"):
    return f" time {unit}\n capacitance 1pF\nworst slack max {setup}\nworst slack min {hold}\n"


# detailed routing

def test_route_violations_listed():
    report = flow.read(CASES / "flow_route_drc_ten.rpt")
    log = flow.read(CASES / "flow_route_ten.log")
    assert flow.route_violations(report, log) == 10


def test_route_clean():
    assert flow.route_violations("", CLEAN_LOG) == 0


@pytest.mark.parametrize("report, log", [
    ("", flow.read(CASES / "flow_route_ten.log")),
    (flow.read(CASES / "flow_route_drc_ten.rpt"), CLEAN_LOG),
    ("", CLEAN_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
], ids=["report_empty", "log_clean", "unfinished", "no_count"])
def test_route_inconsistent(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


# timing

def test_corner_slacks():
    assert flow.corner_slacks(flow.read(CASES / "flow_sta_slow.log")) == (39.1258, 0.4188)


@pytest.mark.parametrize("text", [
    sta_log("39.1", "0.4", unit="1ps"),
    sta_log("INF", "0.4"),
    sta_log("39.1", "abc"),
    sta_log("39.1", "0.4").replace("worst slack min 0.4\n", ""),
    sta_log("39.1", "0.4") + "worst slack max 38.0\n",
    "",
], ids=["unit", "untimed", "garbled", "missing_hold", "repeated", "empty"])
def test_corner_slacks_bad(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_negative_slack():
    assert flow.corner_slacks(sta_log("-0.25", "-0.0300")) == (-0.25, -0.03)


@pytest.mark.parametrize("slacks, expected", [
    ({"slow": (1.5, 0.40), "fast": (3.0, 0.10)}, (1.5, 0.10)),
    ({"slow": (3.0, 0.10), "fast": (1.5, 0.40)}, (1.5, 0.10)),
    ({"slow": (-2.0, 0.30), "fast": (1.0, -0.2)}, (-2.0, -0.2)),
], ids=["slow_setup", "fast_setup", "negative"])
def test_worst_of_corners(slacks, expected):
    assert flow.worst(slacks) == expected


def test_missing_corner():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": (1.0, 0.1)})


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# the command

def test_missing_tool(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": str(tmp_path)}, cwd=ROOT)
    assert result.returncode != 0
    assert "=" not in result.stdout
