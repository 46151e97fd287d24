# ---------------------------------------------------------------------------
# test_sine_run.py         deck composition of the sine command bench
# ---------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sine_run  # noqa: E402


def test_compose_puts_models_and_cells_first_and_inlines_the_macro():
    text = sine_run.compose("/corner/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".subckt feldspar_fold " in text and ".subckt fold_frontend " in text
    assert "$ROOT" not in text
    assert f'simulation="{ROOT}/build/logic/fold_logic_cosim.so"' in text
    assert text.count("tran 0.25n 2110n") == 1


def test_missing_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include benches/no_such_file.spice\n")
    with pytest.raises(sine_run.BenchError, match="no file"):
        sine_run.inline(str(deck))


def test_unresolved_variable_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.model m d_cosim simulation=\"$HOME/x.so\"\n")
    monkeypatch.setattr(sine_run, "DECK", str(deck))
    with pytest.raises(sine_run.BenchError, match=r"\$HOME"):
        sine_run.compose("h", "n")
