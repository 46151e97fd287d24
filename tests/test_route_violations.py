# ---------------------------------------------------------------------------
# test_route_violations.py violations read from the routed flow
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "route")
SCRIPT = os.path.join(ROOT, "flow", "route_violations.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import route_violations as rv  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(report, metrics):
    return subprocess.run([sys.executable, SCRIPT, report, metrics], capture_output=True, text=True)


def test_clean_route_reads_zero():
    result = run(case("clean_drc.rpt"), case("clean_metrics.json"))
    assert result.returncode == 0
    assert result.stdout.strip() == "route_violations = 0"


def test_two_violations_counted_once_each():
    assert rv.route_violations(case("two_drc.rpt"), case("two_metrics.json")) == 2


@pytest.mark.parametrize("report, metrics", [
    ("two_drc.rpt", "clean_metrics.json"),
    ("clean_drc.rpt", "two_metrics.json"),
])
def test_disagreement_fails(report, metrics):
    with pytest.raises(rv.RouteError):
        rv.route_violations(case(report), case(metrics))


@pytest.mark.parametrize("report, metrics", [
    ("garbled_drc.rpt", "clean_metrics.json"),
    ("clean_drc.rpt", "garbled_metrics.json"),
    ("clean_drc.rpt", "no_count_metrics.json"),
])
def test_garbled_input_fails(report, metrics):
    result = run(case(report), case(metrics))
    assert result.returncode != 0
    assert "route_violations =" not in result.stdout


@pytest.mark.parametrize("report, metrics", [
    ("missing_drc.rpt", "clean_metrics.json"),
    ("clean_drc.rpt", "missing_metrics.json"),
])
def test_missing_input_fails(report, metrics):
    result = run(case(report), case(metrics))
    assert result.returncode != 0
    assert "route_violations =" not in result.stdout
