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

   Drawn layout of fa55a45 (not a simulation), written by doc/layout_png.py
   from the build/layout/fold_core.gds of ``make layout``. Inputs enter at
   the lower edge and the fine outputs leave from the two interpolation rows
   at the top.

The four folders stand side by side in one row. Folders 0 and 1 are placed
as drawn and folders 2 and 3 as their mirror images, so folder j is the
mirror of folder 3 - j about the centre line. The two interpolation rows run
above the folders over their full width, and the vcm capacitor stands beside
folder 3 at the right end of the core.

2. Folder
=========

A folder is one cell, fold_core_folder, with five rows from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Content
   * - Tails
     - The four signal-pair tails (10 fingers of 3.6 um) under their pairs
       and the two end-pair tails (5 fingers of 3.6 um) under the end pairs.
       Sources run straight down to a substrate tap strip, drains to a
       metal 2 track.
   * - Input array
     - Each signal device is split into its two 12 um fingers, drawn as
       separate units in the order A B B A, so each pair has a common
       centroid. The sixteen units stand at a 2.25 um pitch with a dummy
       unit at each end, whose gate and both sides are tied to the tap.
       The end pairs (low threshold, 2 fingers of 12 um) stand beside the
       array, H L on the left and L H on the right. Their sources and
       drains, and those of the signal units, carry local interconnect
       only, with a metal 1 pad under each via.
   * - Lines
     - nbias, tap0 and tap15 on metal 2 over the full folder width.
   * - Loads
     - RLjP/N upright at 1.5 um either side of the folder centre, each with
       a shorted dummy on its outer side. vdd runs on metal 2 over the full
       width at their upper heads.
   * - Common-mode taps
     - RVjP and RVjN lying along the folder, P below N, between two lying
       shorted dummies whose metal 1 runs to the folder edges. vcm runs on
       metal 2 between the two taps. Standing, the 47 um taps set the
       folder height, and most of the folder was empty.

The A units carry their gate contacts at the top and the B units at the
bottom, so that each pair's two gate nets are joined by a metal 1 strap on
opposite sides without crossing. Each gate net leaves on metal 3 at the
lower edge between the units. Three metal 2 tracks, 5 um apart, cross the
input row. The P output lies 0.8 um under the top of the diffusion, the
tail 1.2 um over its bottom and the N output halfway between. Each output
track ends at the outermost end-pair drain that it serves. The outputs
rise on metal 4 at 6 um either side of the folder centre, beside the load
dummies, and each common-mode tap meets its output on metal 2 at the riser.
Lines that run over the full width join the folders by abutment, and
metal 1 ties at both folder edges join the three tap strips and the lying
dummies.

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
       5 um apart and no longer than their drains need.
   * - Folder
     - Outputs on metal 4, 12 um apart, rising only through the loads and
       the lying common-mode taps to the interpolation rows.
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

The f14 returns still run once across the rows' full width, because folder
3 and folder 0 stand at the two ends of the row. Returns on metal 3 under
row P and metal 4 over row N were drawn and extracted (22.1 and 19.8 fF to
vss against 20.1 fF on metal 2), and two metal 4 returns side by side over
row N coupled 10.3 fF into each other, so both stay on metal 2. A return
as short as the other taps needs the folders in the ring's own order
around the core (for example 0, 1, 3, 2 along the row with the rows
closed at both ends), which moves every input pin and was not drawn.

The table below gives the extracted capacitance by net group, from
``signoff extract signoff/fold_core.toml fold_core`` and
``python3 benches/net_caps.py build/extracted/fold_core.spice`` on the
layout of 0ab9631 and on that of fa55a45 (totals, with the largest
share to vss in parentheses).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net group, extracted
     - 0ab9631
     - fa55a45
   * - Folder outputs (f0, f4, f8, f12)
     - 25.6 to 25.7 fF (12.4)
     - 26.6 fF (12.4)
   * - f14p, f14n
     - 22.3 to 22.7 fF (20.1)
     - 22.7 to 22.9 fF (20.1)
   * - Other interpolated nodes
     - 2.2 to 2.3 fF (2.2)
     - 2.2 to 2.3 fF (2.2)
   * - Folder inputs (aNp, aNn)
     - 2.4 to 3.5 fF (1.7)
     - 3.3 to 5.1 fF (2.2)
   * - Pair tails
     - 7.4 to 7.5 fF (3.4)
     - 11.4 fF (5.4)
   * - Whole core
     - 748 fF
     - 825 fF

The folder outputs keep their wiring although their devices doubled,
because the small end pairs and the shorter risers make up for the wider
pairs. The fine lines' dynamic behaviour with this drawing is in
failures/folder_bandwidth.rst, and that of the earlier drawings in
failures/dynamic_accuracy.rst.

5. Results
==========

The figures below are from ``signoff run signoff/fold_core.toml --only
drc,lvs`` and ``--only faults`` and from ``signoff extract
signoff/fold_core.toml fold_core`` on the layout of fa55a45.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Result
   * - Drawn area (276.4 x 64.8 um)
     - 17,977 um2 (21,714 um2 before)
   * - Extracted wiring capacitance (pex, parasitics "c")
     - 825 fF
   * - DRC, KLayout deck and Magic full rules
     - 0 markers
   * - LVS against build/netlist/fold_core.spice
     - matched
   * - Planted fault tests/faults/input_drains_crossed.patch
     - caught by lvs

The fold bench (``signoff sim signoff/fold_core.toml fold --corner X``,
extracted layout of fa55a45) gives the figures below. The slopes are those
the triangle reads at the first and last transition as the input leaves
saturation, and the spread within +-28 LSB is taken from the bench's
fold_crossings.txt as in failures/folder_bandwidth.rst.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - End fold slope ratio, at least 0.9
     - 0.993
     - 0.992
     - 0.994
   * - Slopes at -31 and +31 on the triangle
     - 18.6, 18.8 mV/LSB
     - 16.9, 17.0 mV/LSB
     - 19.6, 19.7 mV/LSB
   * - Largest transition error on the triangle
     - 2.68 LSB
     - 2.52 LSB
     - 2.79 LSB
   * - Spread of the 16 fine-signal delays, all transitions
     - 76.6 ps
     - 86.4 ps
     - 65.0 ps
   * - Spread within +-28 LSB
     - 70.3 ps
     - 78.7 ps
     - 59.8 ps

The same figures for the layout of 0ab9631 were 0.994, 0.994 and 0.995 for
the end fold slope ratio and 81, 95 and 67 ps for the spread over all
transitions. The spread within +-28 LSB is set by f14, which lags the mean
by 51 ps at tt, while the other fifteen lie within 19 ps early and 15 ps
late.
