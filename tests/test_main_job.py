# ---------------------------------------------------------------------------
# test_main_job.py         pending rows read by the main job
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import main_job  # noqa: E402


def test_pending_rows_of_one_design(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n"
                    "feldspar_fold:spec:sndr_model   32.70 dB at ss_cold\n"
                    "fold_core:spec:fold_delay_spread   81 ps\n"
                    "feldspar_fold:faults:ladder   hidden\n"
                    "ci_budget   over\n")
    rows = main_job.pending_rows(str(path), "feldspar_fold")
    assert rows == {"sndr_model": "32.70 dB at ss_cold"}
    assert main_job.pending_rows(str(path), "fold_core") == {"fold_delay_spread": "81 ps"}


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(OSError):
        main_job.pending_rows(str(tmp_path / "none"), "feldspar_fold")


def test_missed_row_pattern():
    assert main_job.ROW.match("row trim_step, missed on the schematic: 3.2 mV").group(1) == "trim_step"
    assert main_job.ROW.match("row trim_range, met on the schematic: 43 mV") is None
