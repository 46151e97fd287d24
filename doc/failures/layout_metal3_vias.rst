.. ---------------------------------------------------------------------------
.. layout_metal3_vias.rst   metal 3 enclosures and a lost via cut
.. ---------------------------------------------------------------------------

Metal 3 enclosures and a lost via cut
=====================================

After the offset fix of layout_mos_offset, the drawn fold_core still broke
m3.1 (233 markers) and m3.4 (573) in KLayout, and LVS found f14p one
resistor end short, with the first segment of row N on a net of its own.

Cause
   The metal 3 pad of each via2 was stretched along x only, 0.33 by
   0.28 um, which leaves 0.04 um of enclosure where 0.065 um is needed and
   a 0.28 um neck where a 0.3 um wire ends on it. The returns of f14 were
   drawn as rectangles that met at their centre lines, leaving notches at
   the corners. The open came from rounding: via edges were computed as the
   centre plus or minus half the size in microns and rounded one by one,
   and at x = 234.7875 um the right edge rounded down, leaving a 0.275 um
   via2 area in which Magic writes no cut.

Fix
   The via2 pad is square (0.33 um), the return wires are drawn as paths
   whose segments overlap by half a width at each corner, and via edges
   are taken in grid units from the snapped centre. The last two markers,
   a metal 3 area at the capacitor link and an li spacing where a second
   tap strip met a folder's, were mended with a larger pad and a plain
   metal 1 link. DRC is clean in both decks and LVS matches.
