# ---------------------------------------------------------------------------
# test_results.py          README results block from a sign-off run
# ---------------------------------------------------------------------------

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results  # noqa: E402

TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| Gain | at least 2 | 3.1 | | tt | 3.1 | 3.4 | met |\n"


def make_run(folder, verdict="OPEN", table=TABLE):
    os.makedirs(os.path.join(folder, "spec"))
    with open(os.path.join(folder, "spec", "table.md"), "w") as handle:
        handle.write(table)
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump({"verdict": verdict}, handle)


def test_block_replaced_once(tmp_path):
    make_run(str(tmp_path / "a"), "PASS")
    readme = f"# top\n{results.BEGIN}\nold figures\n{results.END}\ntail\n"
    text = results.rewrite(readme, results.block([("a", str(tmp_path / "a"))], "run X"))
    assert "old figures" not in text
    assert "| Gain | at least 2 | 3.1 |" in text
    assert "SIGNOFF PASS" in text and "run X" in text
    assert text.startswith("# top\n") and text.endswith("tail\n")


def test_readme_without_block_fails():
    with pytest.raises(results.ResultsError):
        results.rewrite("# top\n", "x")


def test_two_blocks_fail():
    one = f"{results.BEGIN}\n{results.END}\n"
    with pytest.raises(results.ResultsError):
        results.rewrite(one + one, "x")


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.spec_table(str(tmp_path / "none"))


def test_garbled_table_fails(tmp_path):
    make_run(str(tmp_path / "a"), table="no table here\n")
    with pytest.raises(results.ResultsError):
        results.spec_table(str(tmp_path / "a"))
