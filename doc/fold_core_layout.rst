.. ---------------------------------------------------------------------------
.. fold_core_layout.rst     drawn folding and interpolation core
.. ---------------------------------------------------------------------------

==================
fold_core layout
==================

1. Floorplan
============

fold_core is drawn by layout/fold_core.tcl, a Magic script that places the
kit's generated devices and wires them. ``make layout`` runs it and writes
build/layout/fold_core.gds with its .mag views. Device sizes are variables at
the top of the script, and every position follows from them and from a few
floorplan pitches.

.. figure:: img/fold_core_layout.png

   Drawn layout (not a simulation), written by doc/layout_png.py from the
   build/layout/fold_core.gds of ``make layout``. Inputs enter at the lower
   edge and the fine outputs leave from the two interpolation rows at the
   top.

The four folders stand side by side in one row. Folders 0 and 1 are placed
as drawn and folders 2 and 3 as their mirror images, so folder j is the
mirror of folder 3 - j about the centre line. The vcm capacitor sits on that
line between folders 1 and 2, in the space that the common-mode resistors
leave free. The two interpolation rows run above the folders over the full
width.

2. Folder
=========

A folder is one cell, fold_core_folder, with four rows from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Content
   * - Tails
     - The four signal-pair tails (10 fingers of 2 um) under their pairs and
       the two end-pair tails (5 fingers) under the end pairs. Sources run
       straight down to a substrate tap strip, drains to a metal 2 track.
   * - Input array
     - Each signal device is split into its two 6 um fingers, drawn as
       separate units in the order A B B A, so each pair has a common
       centroid. The sixteen units stand at a 2.25 um pitch with a dummy
       unit at each end, whose gate and both sides are tied to the tap.
       The end pairs (low threshold, 4 fingers of 10 um) stand beside the
       array, H L on the left and L H on the right.
   * - Lines
     - nbias, tap0 and tap15 on metal 2 over the full folder width.
   * - Resistors
     - The loads RLjP/N at 1.5 um either side of the folder centre and the
       common-mode taps RVjP/N at 7 um, each pair with a shorted dummy on
       its outer side. All resistors stand upright. vdd and vcm are metal 2
       lines over the full width at the upper heads.

The A units carry their gate contacts at the top and the B units at the
bottom, so that each pair's two gate nets are joined by a metal 1 strap on
opposite sides without crossing. Each gate net leaves on metal 3 at the
lower edge between the units. The outputs rise on metal 3 at 9 um either
side of the folder centre. Lines that run over the full width join the
folders by abutment, and metal 1 ties at both folder edges join the three
tap strips.

3. Interpolation rows
=====================

The sixteen segments of each chain stand at a pitch of a quarter folder, so
each folder output meets its node at the folder centre. Row P holds the
nodes f14n, f15n, f0p to f13p and f14p, and row N the same with the
polarities exchanged. The wrap-around segments RI32 and RI33 thus sit at the
left end of the opposite row, and the two returns of f14 run once across
the full width, crossing at the centre. Each return is half metal 2 and half
metal 3, so both carry the same wire. Every segment conducts from its lower
to its upper head, and each row ends in a shorted dummy on either side.

4. Results
==========

The figures below are from ``signoff run signoff/fold_core.toml`` and
``signoff extract signoff/fold_core.toml fold_core`` on the extracted
layout of this commit.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Result
   * - Drawn area (242.0 x 92.3 um)
     - 22,347 um2
   * - Extracted wiring capacitance (pex, parasitics "c")
     - 920 fF
   * - DRC, KLayout deck and Magic full rules
     - 0 markers
   * - LVS against build/netlist/fold_core.spice
     - matched
   * - Planted fault tests/faults/input_drains_crossed.patch
     - caught by lvs

The extracted capacitance of a folder output is 41.4 to 42.5 fF for all
four folders. The interpolated nodes carry 3.3 to 3.5 fF each, except the
pair f14p and f14n, which carry 25.5 fF each from the returns.

The row end_fold_slope is not run yet, since its bench is not in the
configuration.
