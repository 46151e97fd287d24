# ---------------------------------------------------------------------------
# test_logic_run.py        summaries of the logic bench and reset test
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def summary(*lines):
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def test_counts_are_read_exactly():
    text = summary("FAIL 1: a", "FAIL 2: b", "FAIL 3: c", "ramp: 640 conversions, 3 failures",
                   "checks = 120", "failures = 3")
    assert logic_run.parse_summary(text, "failures", "FAIL ") == {"checks": 120, "failures": 3}


def test_clean_run_reads_zero():
    text = summary("ramp: 640 conversions, 0 failures", "checks = 11346", "failures = 0")
    assert logic_run.parse_summary(text, "failures", "FAIL ")["failures"] == 0


def test_reset_summary_uses_its_own_mark():
    text = summary("UNKNOWN 2176.0 ns: code[0]", "UNKNOWN 2176.0 ns: code[1]", "checks = 897",
                   "unknown_outputs = 2")
    assert logic_run.parse_summary(text, "unknown_outputs", "UNKNOWN ")["unknown_outputs"] == 2
    with pytest.raises(logic_run.RunError):
        logic_run.parse_summary(text, "failures", "FAIL ")


@pytest.mark.parametrize("text", [
    summary("checks = 5"),
    summary("failures = 0"),
    summary("checks = 5", "failures = 0", "failures = 0"),
    summary("checks = 5", "failures = 3x"),
    summary("checks = 5", "failures = -1"),
    summary("checks = 5", "failures = "),
    summary("checks = 5.5", "failures = 0"),
    summary(""),
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(logic_run.RunError):
        logic_run.parse_summary(text, "failures", "FAIL ")


def test_no_checks_fails():
    with pytest.raises(logic_run.RunError, match="no checks"):
        logic_run.parse_summary(summary("checks = 0", "failures = 0"), "failures", "FAIL ")


def test_reports_must_agree_with_the_count():
    with pytest.raises(logic_run.RunError):
        logic_run.parse_summary(summary("FAIL 1: a", "checks = 5", "failures = 0"), "failures", "FAIL ")
    with pytest.raises(logic_run.RunError):
        logic_run.parse_summary(summary("checks = 5", "failures = 2"), "failures", "FAIL ")


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def case(name):
    return [os.path.join(CASES, f"{name}.sv")]


def test_simulated_summary_is_read(tmp_path):
    output = logic_run.simulate("logic_summary_good", case("logic_summary_good"), str(tmp_path))
    assert logic_run.parse_summary(output, "failures", "FAIL ") == {"checks": 7, "failures": 2}
    assert (tmp_path / "logic_summary_good.log").exists()


def test_simulated_garbled_summary_fails(tmp_path):
    output = logic_run.simulate("logic_summary_garbled", case("logic_summary_garbled"), str(tmp_path))
    with pytest.raises(logic_run.RunError):
        logic_run.parse_summary(output, "failures", "FAIL ")


def test_fatal_stop_fails(tmp_path):
    with pytest.raises(logic_run.RunError, match="vvp exited"):
        logic_run.simulate("logic_summary_fatal", case("logic_summary_fatal"), str(tmp_path))


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic_run.RunError, match="iverilog exited"):
        logic_run.simulate("logic_summary_broken", case("logic_summary_broken"), str(tmp_path))


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_run, "SOURCES", {"logic_reset": ("benches/no_such_bench.sv",)})
    with pytest.raises(logic_run.RunError):
        logic_run.run_checks(str(tmp_path))
