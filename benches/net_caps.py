#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# net_caps.py              extracted wiring capacitance of fold_core by net group
# ---------------------------------------------------------------------------

import argparse
import re
import sys

# net groups, each with the nets it takes
GROUPS = (
    ("folder outputs",       r"f(0|4|8|12)[pn]"),
    ("f14 returns",          r"f14[pn]"),
    ("other interpolated",   r"f(1|2|3|5|6|7|9|10|11|13|15)[pn]"),
    ("folder inputs",        r"a\d+[pn]"),
    ("pair tails",           r"t\ds\d"),
)

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fapn]?)[fF]?", text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_caps(path):
    """Each extracted capacitor as (net, net, farad)."""
    caps = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line[:1] in "Cc":
                continue
            fields = line.split()
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor without a value")
            caps.append((fields[1], fields[2], value(fields[3])))
    if not caps:
        raise NetlistError(f"{path}: no capacitors")
    return caps


def net_totals(caps, ground="vss"):
    """Total and to-ground capacitance of every net."""
    total, to_ground = {}, {}
    for first, second, farad in caps:
        for net, other in ((first, second), (second, first)):
            total[net] = total.get(net, 0.0) + farad
            if other == ground:
                to_ground[net] = to_ground.get(net, 0.0) + farad
    return total, to_ground


def group_rows(caps):
    """Per group: net count, smallest and largest total, and largest to vss."""
    total, to_ground = net_totals(caps)
    rows = []
    for name, pattern in GROUPS:
        nets = [net for net in total if re.fullmatch(pattern, net)]
        if not nets:
            raise NetlistError(f"no net of group {name!r}")
        rows.append((name, len(nets), min(total[n] for n in nets), max(total[n] for n in nets),
                     max(to_ground.get(n, 0.0) for n in nets)))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    args = parser.parse_args()
    try:
        caps = read_caps(args.netlist)
        rows = group_rows(caps)
    except (OSError, NetlistError) as error:
        sys.exit(f"net_caps: {error}")

    print(f"{'group':<20} {'nets':>4} {'total min fF':>13} {'total max fF':>13} {'to vss max fF':>14}")
    for name, count, low, high, ground in rows:
        print(f"{name:<20} {count:>4} {1e15 * low:>13.1f} {1e15 * high:>13.1f} {1e15 * ground:>14.1f}")
    print(f"all wiring capacitance {1e15 * sum(c[2] for c in caps):.0f} fF")


if __name__ == "__main__":
    main()
