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
       array, H L on the left and L H on the right. Their sources and
       drains, and those of the signal units, carry local interconnect
       only, with a metal 1 pad under each via.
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
lower edge between the units. Three metal 2 tracks, 2 um apart, cross the
input row. The P output lies 0.8 um under the top of the diffusion, the
tail 1.2 um over its bottom and the N output halfway between. Each output
track ends at the outermost end-pair drain that it serves. The outputs
rise on metal 4 at 6 um either side of the folder centre, between the load
dummy and the common-mode tap. Lines that run over the full width join the
folders by abutment, and metal 1 ties at both folder edges join the three
tap strips.

3. Interpolation rows
=====================

The sixteen segments of each chain lie along the row at a pitch of a
quarter folder, so each folder output meets its node at the folder centre.
A node is a straight metal 1 line of 9.2 um between the heads of its two
segments. Row P holds the nodes f14n, f15n, f0p to f13p and f14p, and row N
the same with the polarities exchanged. The wrap-around segments RI32 and
RI33 thus sit at the left end of the opposite row, and the two returns of
f14 run once across the full width on metal 2, with metal 3 drops at the
ends. The return that leaves row P runs under row P and the one that leaves
row N runs over row N, so both carry the same wire and the two rows lie
between them. Each row ends in an upright shorted dummy on either side,
since a lying one would pass the core's left edge.

4. Wiring capacitance
=====================

The folder outputs and the f14 returns carry most of the core's wiring
capacitance, and on a fast input they set how well the extracted core
keeps up with the schematic. The layout therefore keeps them short, high
and apart from each other, as the table below gives by place.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Place
     - Drawing
   * - Input row
     - Source and drain strips without metal 1, so that no output runs
       beside a tail or end-pair source over a whole finger. Output tracks
       2 um apart and no longer than their drains need.
   * - Folder
     - Outputs on metal 4, 12 um apart over the resistors.
   * - Interpolation rows
     - Segments lying along the row, so each node is a short line between
       two heads.
   * - f14 returns
     - One under row P and one over row N, without the crossing at the
       centre and with short drops at the ends.

The signal units keep separate diffusions. Joining the two B halves of a
pair into one device with a shared drain would halve that drain's area, but
the A and B devices would then differ in diffusion length and no longer
match.

The table below gives the extracted capacitance of the lines concerned,
from ``signoff extract signoff/fold_core.toml fold_core`` on the layout of
commit 0490a39 and on that of this commit. Each folder has the same
figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net, extracted
     - 0490a39
     - This commit
     - This commit, to vss
   * - Folder output P (f0p, f4p, f8p, f12p)
     - 41.4 to 41.5 fF
     - 25.6 fF
     - 12.1 fF
   * - Folder output N (f0n, f4n, f8n, f12n)
     - 42.3 to 42.5 fF
     - 25.7 fF
     - 12.4 fF
   * - Between P and N of one folder
     - 5.9 fF
     - 2.1 fF
     -
   * - Folder output to the end pairs' sources
     - 8.2 to 8.5 fF
     - 3.2 to 3.4 fF
     -
   * - f14p, f14n
     - 25.5 fF
     - 22.3 fF, 22.7 fF
     - 17.7 fF, 20.1 fF
   * - Other interpolated nodes
     - 3.3 to 3.5 fF
     - 2.2 to 2.3 fF
     -

The dynamic effect was measured on a front-end transient at tt, in which
the ladder, preamplifiers, fold_core and bias run under the 47.66 MHz sine
with the comparators held in reset as the fine-line load. The deck is a
diagnostic one outside the sign-off configuration. Each fine signal is
sampled by an ideal quantiser and a sine is fitted to the codes, which
gives the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - fold_core in the run
     - SINAD, ideal sampling
   * - Schematic
     - 34.34 dB
   * - Extracted, layout of 0490a39
     - 33.54 dB
   * - Extracted, layout of this commit
     - 33.78 dB

5. Results
==========

The figures below are from ``signoff run signoff/fold_core.toml`` and
``signoff extract signoff/fold_core.toml fold_core`` on the extracted
layout of this commit.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Result
   * - Drawn area (242.2 x 89.7 um)
     - 21,714 um2
   * - Extracted wiring capacitance (pex, parasitics "c")
     - 748 fF
   * - DRC, KLayout deck and Magic full rules
     - 0 markers
   * - LVS against build/netlist/fold_core.spice
     - matched
   * - Planted fault tests/faults/input_drains_crossed.patch
     - caught by lvs

The fold bench of the same run gives the figures below (extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - End fold slope ratio, at least 0.9
     - 0.994
     - 0.994
     - 0.995
   * - Largest transition error on the triangle
     - 2.85 LSB
     - 2.78 LSB
     - 2.88 LSB
   * - Spread of the 16 fine-signal delays
     - 81 ps
     - 95 ps
     - 67 ps
