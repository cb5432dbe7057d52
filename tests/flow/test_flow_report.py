# ----------------------------------------------------------------------------
# test_flow_report.py    figures read from the final flow report
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from tools import flow_report

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "flow"


def read(capsys, name):
    status = flow_report.main([str(CASES / name)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return status, figures, output.err


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_report(capsys):
    status, figures, _ = read(capsys, "known.rpt")
    assert status == 0
    assert figures["setup_slack_ns"] == 12.7134
    assert figures["hold_slack_ns"] == 0.1597
    assert figures["violations"] == 0
    assert figures["cell_count"] == 229
    assert figures["cell_area_um2"] == pytest.approx(2419.82, abs=0.01)
    assert figures["core_area_um2"] == pytest.approx(5204.99, abs=0.01)
    assert figures["power_slow_uw"] == pytest.approx(154.61, abs=0.01)
    assert figures["power_fast_uw"] == pytest.approx(224.69, abs=0.01)


def test_worst_corner_in_either_order(capsys):
    status, figures, _ = read(capsys, "fast_first.rpt")
    assert status == 0
    assert figures["setup_slack_ns"] == 9.4521
    assert figures["setup_slack_fast_ns"] == 9.4521
    assert figures["hold_slack_ns"] == 0.1204
    assert figures["hold_slack_slow_ns"] == 0.1204


def test_negative_slack_keeps_its_sign(capsys):
    status, figures, _ = read(capsys, "negative_setup.rpt")
    assert status == 0
    assert figures["setup_slack_ns"] == -0.2513


def test_violations_add_up(capsys):
    status, figures, _ = read(capsys, "violations.rpt")
    assert status == 0
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["violations"] == 5


# ----------------------------------------------------------------------------
# Reports that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.rpt", "is missing"),
    ("missing_section.rpt", "finish fast hold slack"),
    ("garbled_slack.rpt", "unreadable line"),
    ("no_drc_count.rpt", "finish detailed route markers"),
])
def test_unreadable_report_fails(capsys, name, message):
    status, figures, error = read(capsys, name)
    assert status != 0
    assert figures == {}
    assert message in error


def test_command_exit_status():
    script = ROOT / "tools" / "flow_report.py"
    passed = subprocess.run([sys.executable, script, CASES / "known.rpt"], capture_output=True, text=True)
    failed = subprocess.run([sys.executable, script, CASES / "garbled_slack.rpt"], capture_output=True, text=True)
    assert passed.returncode == 0 and "violations = 0" in passed.stdout
    assert failed.returncode == 1 and failed.stdout == ""
