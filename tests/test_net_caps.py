# ---------------------------------------------------------------------------
# test_net_caps.py         extracted capacitance sums on a known netlist
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import net_caps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def rows_by_name(path):
    return {row[0]: row for row in net_caps.group_rows(net_caps.read_caps(path))}


def test_each_capacitor_counts_on_both_of_its_nets():
    rows = rows_by_name(os.path.join(CASES, "net_caps_small.spice"))
    assert rows["folder outputs"][2] == pytest.approx(12.5e-15)
    assert rows["folder outputs"][4] == pytest.approx(10e-15)
    assert rows["f14 returns"][2] == pytest.approx(5e-15)
    assert rows["f14 returns"][4] == pytest.approx(3e-15)
    assert rows["folder inputs"][3] == pytest.approx(0.5e-15)


def test_ground_is_read_in_either_position():
    caps = [("vss", "f1p", 1e-15), ("f1p", "vss", 2e-15), ("f1p", "f2p", 4e-15)]
    total, to_ground = net_caps.net_totals(caps)
    assert total["f1p"] == pytest.approx(7e-15)
    assert to_ground["f1p"] == pytest.approx(3e-15)


def test_largest_and_smallest_in_either_order():
    for caps in ([("f1p", "vss", 1e-15), ("f2p", "vss", 3e-15)],
                 [("f2p", "vss", 3e-15), ("f1p", "vss", 1e-15)]):
        caps = caps + [("f0p", "vss", 1e-15), ("f14p", "vss", 1e-15), ("a0p", "vss", 1e-15), ("t0s0", "vss", 1e-15)]
        row = {r[0]: r for r in net_caps.group_rows(caps)}["other interpolated"]
        assert row[2] == pytest.approx(1e-15)
        assert row[3] == pytest.approx(3e-15)


def test_garbled_value_fails():
    with pytest.raises(net_caps.NetlistError):
        net_caps.read_caps(os.path.join(CASES, "net_caps_garbled.spice"))


def test_missing_group_fails():
    with pytest.raises(net_caps.NetlistError):
        net_caps.group_rows([("f0p", "vss", 1e-15)])


def test_missing_file_fails():
    with pytest.raises(OSError):
        net_caps.read_caps(os.path.join(CASES, "no_such_netlist.spice"))
