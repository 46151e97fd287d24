.. ---------------------------------------------------------------------------
.. trim_dac_first_cut.rst   comparator trim DAC, first cut
.. ---------------------------------------------------------------------------

Comparator trim DAC, first cut
==============================

The first trim DAC drew its unit currents from the constant-gm bias into the
precharged drain nodes. With fixed trim codes its trip points at the typical
corner were +36.4, +4.9 and -33.8 mV at codes 0, 16 and 31, a step of
2.26 mV, and the step was 1.94 mV at ss_cold and 2.62 mV at ff_hot
(schematic, a short deck with the trim pins driven from fixed sources and
the offset bench's source network).

Causes and fixes
   The step followed the bias current and not the latch's gm. The units
   were made replicas of the input devices, switched onto the clocked tail,
   so they conduct only while the latch evaluates.

   Idle units charged their source nodes to about vcm - Vt and dumped the
   charge into dp late in the evaluation, up to +15 mV at code 16. Fifteen
   idle units with an off switch on dn balance it.

   With the unit gates on the switched inputs, conducting units kicked their
   own gates through Cgs and reversed the sign of the trim. The unit gates
   moved to vcm, which carries a local 1.8 pF MIM capacitor, because the
   kick through the 20 kOhm common-mode source had cut the code 0 trip from
   46 to 12 mV.

   A replica unit's step follows the pair's Id/gm. A near-switch tail (64/0.15
   on nbias) fixes the inversion level, and the unit length sets the trend
   over corners.

Still open
   Kickback through the 5 kOhm source raises the step about 1.7 times over
   ideal sources, more at ss_cold. At a fold common mode of 1.35 V the step
   was 2.93 mV at tt, 3.78 mV at ss_cold and 2.75 mV at ff_hot. At the fold
   outputs' measured 1.17 V it is 3.52 mV at tt (offset bench, schematic,
   nominal).
