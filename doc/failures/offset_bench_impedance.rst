.. ---------------------------------------------------------------------------
.. offset_bench_impedance.rst offset bench source against the fold network
.. ---------------------------------------------------------------------------

Offset bench source against the fold network
============================================

The offset bench drives its comparator through 5 kOhm per side, the
impedance of the first interpolation network. With 1 kOhm segments and the
2 kOhm delay-matching resistors, the fine outputs now present about 1.3 to
3 kOhm.

Effect
   The StrongARM's kickback through the source resistance enlarges the trim
   step. With 2 kOhm per side at ff_hot (offset bench, schematic, 8 mismatch
   samples) the step reads
   2.08 mV and the range 32 mV, against 2.74 mV and 42.5 mV with 5 kOhm. The
   residual offset sigma is 6.5 mV over those samples, so the ff_hot miss
   does not come from the source impedance alone.

Fix
   The offset and trim benches now drive the comparator through 3.1 kOhm
   (folder-direct positions) or 1.6 kOhm (interpolated positions), with vcm
   through its share of the common-mode network and the fold common mode
   from a folder load at each corner (benches/comparator_load.spice). The
   tail was raised to 10.4/0.15 so the trim covers 40 mV through 1.6 kOhm.
   What remains of the impedance dependence is in
   trim_step_source_impedance.rst, and the cause of the ff_hot miss in
   residual_offset_cal_path.rst.
