#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fold_network.py          fine-line source impedances and first-moment delays
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

RING = 32          # f0p .. f15p, f0n .. f15n
FOLDERS = 4


class NetworkError(Exception):
    pass


def build(load, segment, delay, common, comparator=0.0, folder=0.0):
    """Conductance matrix and node capacitances of the fold network.

    Nodes 0 to 31 are the ring, 32 to 39 the folder-direct comparator
    inputs behind their delay resistors, 40 is vcm. Each folder output has
    its load to vdd and its common-mode tap to vcm. vdd and vss are AC
    ground, vcm floats."""
    if min(load, segment, delay, common) <= 0:
        raise NetworkError("every resistance must be positive")
    size = RING + 2 * FOLDERS + 1
    conductance = np.zeros((size, size))
    capacitance = np.zeros(size)

    def resistor(a, b, ohm):
        g = 1.0 / ohm
        conductance[a, a] += g
        if b is not None:
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

    for node in range(RING):
        resistor(node, (node + 1) % RING, segment)
    direct = {}
    for j in range(FOLDERS):
        for side, node in enumerate((4 * j, 4 * j + RING // 2)):
            resistor(node, None, load)
            resistor(node, size - 1, common)
            capacitance[node] += folder
            tap = RING + 2 * j + side
            resistor(node, tap, delay)
            capacitance[tap] += comparator
            direct[node] = tap
    for node in range(RING):
        if node % 4:
            capacitance[node] += comparator
    return conductance, capacitance, direct


def comparator_nodes(direct, index):
    """Positive and negative comparator input of fine signal index."""
    p, n = index, index + RING // 2
    return (direct[p], direct[n]) if index % 4 == 0 else (p, n)


def source_impedances(load, segment, delay, common):
    """Differential and per-side impedance at each fine signal's comparator."""
    conductance, _, direct = build(load, segment, delay, common)
    impedance = np.linalg.inv(conductance)
    rows = []
    for index in range(RING // 2):
        p, n = comparator_nodes(direct, index)
        differential = impedance[p, p] + impedance[n, n] - 2 * impedance[p, n]
        rows.append((index, differential, differential / 2))
    return rows


def tap_delays(load, segment, delay, common, comparator, folder):
    """First-moment delay of each fine signal, with its two neighbouring
    folders driven differentially at equal slopes, and of the folder
    output itself."""
    conductance, capacitance, direct = build(load, segment, delay, common, comparator, folder)
    impedance = np.linalg.inv(conductance)
    moment = impedance @ np.diag(capacitance) @ impedance

    def drive(folders):
        vector = np.zeros(len(capacitance))
        for j, sign in folders:
            vector[4 * j] += sign
            vector[4 * j + RING // 2] -= sign
        return vector

    delays = []
    for index in range(RING // 2):
        first = index // 4
        second = (first + 1) % FOLDERS
        # past f15 the ring continues at f0n, so folder 0 enters inverted
        sign = -1 if first == FOLDERS - 1 else 1
        source = drive(((first, 1), (second, sign)))
        p, n = comparator_nodes(direct, index)
        delays.append(((moment @ source)[p] - (moment @ source)[n]) / ((impedance @ source)[p] - (impedance @ source)[n]))
    source = drive(((0, 1),))
    folder_node = ((moment @ source)[0] - (moment @ source)[RING // 2]) / \
        ((impedance @ source)[0] - (impedance @ source)[RING // 2])
    return np.array(delays), folder_node


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--load", type=float, required=True, help="folder load, ohm")
    parser.add_argument("--segment", type=float, required=True, help="interpolation segment, ohm")
    parser.add_argument("--delay", type=float, required=True, help="folder-direct delay resistor, ohm")
    parser.add_argument("--common", type=float, default=43.7e3, help="common-mode tap, ohm")
    parser.add_argument("--comparator", type=float, default=42e-15, help="comparator input with its line, F")
    parser.add_argument("--folder", type=float, default=100e-15, help="folder output, F")
    args = parser.parse_args()
    try:
        impedances = source_impedances(args.load, args.segment, args.delay, args.common)
        delays, folder_node = tap_delays(args.load, args.segment, args.delay, args.common,
                                         args.comparator, args.folder)
    except (NetworkError, np.linalg.LinAlgError) as error:
        sys.exit(f"fold_network: {error}")

    print("signal  differential_ohm  per_side_ohm  delay_ps")
    for (index, differential, side), delay in zip(impedances, delays):
        print(f"f{index:<6d} {differential:>16.0f} {side:>13.0f} {1e12 * delay:>9.1f}")
    print(f"folder_output_delay_ps = {1e12 * folder_node:.1f}")


if __name__ == "__main__":
    main()
