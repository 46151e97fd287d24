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
   build/layout/fold_core.gds of ``make layout``. Folders 0 and 1 take
   their inputs at the lower edge, folders 3 and 2 at the upper edge, and
   the four interpolation rows lie between them.

The four folders stand in two rows of two around the interpolation rows.
Folder 0 is placed as drawn and folder 1 as its mirror image about the
vertical centre line. Folders 3 and 2 are the mirror images of folders 0
and 1 about the horizontal centre line, so folder 3 stands over folder 0
and folder 2 over folder 1. Every folder output then reaches the rows at
its own folder's centre, and the ring of interpolation segments passes
every folder twice without crossing the core (section 3). The floorplan
replaces the single row of folders of f3a2a0b, in which the ring came back
across the whole core on f14p and f14n (section 4).

The vcm capacitor sits on the vertical centre line between folders 0 and 1,
in the space that the common-mode resistors leave free. The lines that run
across each folder row (nbias, endn, endp, vdd, vcm) are joined from the
lower row to the upper row on metal 4 at the outer edges, and metal 1 ties
at both edges join the substrate tap strips of the folders and the rows.

2. Folder
=========

A folder is one cell, fold_core_folder, with four rows from the bottom, as
the table below gives.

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
       The end pairs (one 6 um finger a side, regular threshold) stand
       beside the array, H L on the left and L H on the right. Their
       sources and drains, and those of the signal units, carry local
       interconnect only, with a metal 1 pad under each via.
   * - Lines
     - nbias, endn and endp on metal 2 over the full folder width.
   * - Resistors
     - The loads RLjP/N at 1.5 um either side of the folder centre and the
       common-mode taps RVjP/N at 7 um, each pair with a shorted dummy on
       its outer side. All resistors stand upright. vdd and vcm are metal 2
       lines over the full width at the upper heads.

The A units carry their gate contacts at the top and the B units at the
bottom, so that each pair's two gate nets are joined by a metal 1 strap on
opposite sides without crossing. Each gate net leaves on metal 3 at the
input edge between the units. Three metal 2 tracks, 2 um apart, cross the
input row. The P output lies 0.8 um under the top of the diffusion, the
tail 1.2 um over its bottom and the N output halfway between. Each output
track ends at the outermost end-pair drain that it serves. The outputs
rise on metal 4 at 6 um either side of the folder centre, between the load
dummy and the common-mode tap.

3. Interpolation rows
=====================

The 32 segments form one ring, f0p to f15p and on through RI33P to f0n,
f15n and back through RI33N to f0p, with a folder output at every fourth
node. They lie along four rows of eight at a pitch of a quarter folder, so
a node is a straight metal 1 line of 9.2 um between the heads of its two
segments. The table below gives the rows from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Row
     - Nodes, left to right
     - Folder outputs
   * - A
     - f14n f15n f0p f1p .. f5p f6p
     - f0p (folder 0), f4p (folder 1)
   * - C
     - f14p f15p f0n f1n .. f5n f6n
     - f0n (folder 0), f4n (folder 1)
   * - B
     - f14p f13p f12p .. f7p f6p
     - f12p (folder 3), f8p (folder 2)
   * - D
     - f14n f13n f12n .. f7n f6n
     - f12n (folder 3), f8n (folder 2)

The ring runs along A to the right, B to the left, C to the right and D to
the left, so it turns at the row ends on f6 and f14 only. On the right f6p
joins A to B and f6n joins C to D, and on the left f14p joins B to C and
f14n joins A to D. Because f6 and f14 carry the two sides of one signal at
the same row end, a turn that passes another row drops on metal 3 outside
the end heads and at 2 um or more from the other turn, which keeps the two
sides of a signal from coupling. Each of f6 and f14 carries four row
pitches of turn over its two sides, and no node runs across the core.

The lower folders' outputs rise into rows A and C and the upper folders'
outputs drop into rows B and D, so a riser never passes the end of
another in the same column. Every folder reaches its nearer row with one
output (7 um of riser in the band) and the next row with the other
(18 um). Each row ends in an upright shorted dummy on either side, since
a lying one would pass the core's edge.

4. Wiring capacitance
=====================

The table below gives the extracted capacitance of the fine-signal nets,
from ``signoff extract signoff/fold_core.toml fold_core`` and
benches/net_caps.py, on the layout of f3a2a0b (folders in one row, two
interpolation rows with the f14 returns across the core) and on the layout
of 4b35dfd, which this document describes.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Net, extracted
     - f3a2a0b
     - 4b35dfd
   * - Folder outputs (f0, f4, f8, f12, each side)
     - 21.2 to 21.4 fF
     - 20.3 to 22.1 fF
   * - f14p, f14n
     - 22.3 fF, 22.7 fF
     - 2.7 fF, 7.2 fF
   * - f6p, f6n
     - 2.2 fF, 2.2 fF
     - 5.1 fF, 4.1 fF
   * - Other interpolated nodes
     - 2.2 to 2.3 fF
     - 2.2 fF
   * - Coupling between the two sides of f14 or f6
     - 1.2 fF (f14)
     - 0.06 fF (f14), 0.45 fF (f6)
   * - All wiring
     - 682 fF
     - 713 fF

The fine-signal nets carry 29 fF less than on f3a2a0b, and nbias, endn,
endp, vdd and vcm 61 fF more, most of it on the metal 4 lines that join
the two folder rows. Over the height of the core those lines couple nbias
to endn by 14 fF and endp to vdd by 12 fF. The end lines are held by the
saturated end preamplifier and nbias by the bias mirror, so none of them
moves with the input.

5. Results
==========

The table below gives the checks of ``signoff run signoff/fold_core.toml
-j 2`` on the layout of 4b35dfd, which the later commits of this change
keep in every shape.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Result
   * - Drawn area (121.0 x 174.0 um)
     - 21,089 um2 (20,746 um2 on f3a2a0b)
   * - Extracted wiring capacitance (pex, parasitics "c")
     - 713 fF (682 fF on f3a2a0b)
   * - DRC, KLayout deck and Magic full rules
     - 0 markers
   * - LVS against build/netlist/fold_core.spice
     - matched
   * - Planted fault tests/faults/input_drains_crossed.patch
     - caught by lvs

The fold bench (``signoff sim signoff/fold_core.toml fold --corner X``)
and the front-end sine bench (``signoff sim signoff/feldspar_fold.toml
frontend_sine --corner X``) give the figures below, each on the extracted
layout of 4b35dfd and, for comparison, of f3a2a0b. The specification holds
the spread to 40 ps at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Layout
     - tt
     - ss_cold
     - ff_hot
   * - Spread of the 16 fine delays within +-28 LSB
     - 4b35dfd
     - 44.4 ps
     - 52.0 ps
     - 35.7 ps
   * -
     - f3a2a0b
     - 71.6 ps
     - 80.9 ps
     - 60.6 ps
   * - End fold slope ratio, at least 0.9
     - 4b35dfd
     - 0.997
     - 0.997
     - 0.998
   * -
     - f3a2a0b
     - 0.994
     - 0.994
     - 0.995
   * - Common delay of the fine signals
     - 4b35dfd
     - 1440.7 ps
     - 1536.3 ps
     - 1312.6 ps
   * -
     - f3a2a0b
     - 1444.8 ps
     - 1540.4 ps
     - 1316.5 ps
   * - Front-end mean SINAD
     - 4b35dfd
     - 35.37 dB
     - 33.96 dB
     - 36.16 dB
   * -
     - f3a2a0b
     - 35.25 dB
     - 33.86 dB
     - 36.05 dB

The spread is met at ff_hot and missed at tt and ss_cold. The wrap-around
pair no longer lags, and the remaining spread is the interpolation
network's own, which the failure note on folder bandwidth describes under
Delay balance.
