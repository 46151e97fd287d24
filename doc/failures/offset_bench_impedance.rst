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
   Not made yet. A tail of 11.6/0.15 with the 2 kOhm source gives steps of
   2.48, 2.60 and 2.82 mV (offset bench, schematic, nominal) at ff_hot, tt and ss_cold, so the tail alone can
   just about centre the step, and the bench and the comparator must change
   together, with the converter benches run again.
