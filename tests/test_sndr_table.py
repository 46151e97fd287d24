# ---------------------------------------------------------------------------
# test_sndr_table.py       SNDR table from make sndr-table's output
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import sndr_table  # noqa: E402


def output(skip=None):
    lines = ["$ signoff sim corners/converter.toml sine frontend_sine"]
    for corner in sndr_table.CORNERS:
        for number, temp in enumerate(sndr_table.TEMPERATURES):
            if (corner, temp) != skip:
                lines.append(f"sine {corner} temp={temp}.0: sndr_db={33 + number}.5, power_mw=9.9")
            lines.append(f"frontend_sine {corner} temp={temp}: sinad_mean_db=3{4 + number}.25, sinad_worst_db=1")
    return "\n".join(lines)


def test_table_in_corner_and_temperature_order():
    text = sndr_table.csv_text(sndr_table.read_runs(output()), "run X")
    rows = [line for line in text.splitlines() if not line.startswith("#")]
    assert rows[0] == "corner,temp,sndr_db,frontend_sinad_db"
    assert rows[1] == "tt,-40,33.50,34.25"
    assert rows[3] == "tt,85,35.50,36.25"
    assert rows[4].startswith("ss_cold,-40,")
    assert "run X" in text


def test_missing_cell_fails():
    with pytest.raises(sndr_table.TableError):
        sndr_table.read_runs(output(skip=("ff_hot", 85)))


def test_garbled_figure_fails():
    with pytest.raises(sndr_table.TableError):
        sndr_table.read_runs("sine tt temp=27: power_mw=9.9\n" + output())
