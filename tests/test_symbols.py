# ---------------------------------------------------------------------------
# test_symbols.py          xschem symbols against the netlists
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "xschem"))

import symbols  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return str(path)


def test_ports_follow_the_subckt_line_and_pininfo(tmp_path):
    path = write(tmp_path, ".subckt cell a b\n+ q vdd vss\n*.PININFO a:I b:B q:O vdd:B vss:B\nR1 a b 1k\n.ends\n")
    assert symbols.ports(path, "cell") == [("a", "in"), ("b", "inout"), ("q", "out"), ("vdd", "supply"), ("vss", "supply")]


def test_pin_order_is_kept_in_the_symbol(tmp_path):
    path = write(tmp_path, ".subckt cell z a q vdd vss\n*.PININFO z:I a:I q:O vdd:B vss:B\n.ends\n")
    text = symbols.symbol(symbols.ports(path, "cell"))
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5")]
    assert names == ["z", "a", "q", "vdd", "vss"]


def test_port_without_direction_fails(tmp_path):
    path = write(tmp_path, ".subckt cell a q vss\n*.PININFO a:I vss:B\n.ends\n")
    with pytest.raises(ValueError):
        symbols.ports(path, "cell")


def test_missing_subckt_fails(tmp_path):
    path = write(tmp_path, ".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        symbols.ports(path, "cell")


def test_committed_symbols_are_current():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "xschem", "symbols.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
