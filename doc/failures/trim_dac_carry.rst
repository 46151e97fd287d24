.. ---------------------------------------------------------------------------
.. trim_dac_carry.rst       trim DAC carry from cells of unequal width
.. ---------------------------------------------------------------------------

Trim DAC carry: cells of unequal width
======================================

Symptom
   At ss_cold the trim DAC stepped 6.21 mV from code 15 to 16 and 4.99 mV
   from 7 to 8, against 2.20 mV between codes that change the 1-unit cell
   alone (trim sweep, 3.1 kOhm, schematic, nominal, commit dd62998). The
   steps into codes 2, 4, 8 and 16 were 2.98, 3.96, 4.99 and 6.21 mV, so
   every cell that turns off added about 1 mV whatever its size. At ff_hot
   the error has the other sign, and the step into code 16 was 1.05 mV
   against 4.08 mV into code 17. At tt the steps around codes 8 and 16 were
   3.14 to 3.21 mV.

Measurement
   benches/trim_sweep.sp runs the comparator of the offset bench with a
   harness (benches/trim_sweep_harness.sv) that finds the trip point by
   successive approximation at each code from 0 to 31 in one transient,
   after three discarded searches at code 0. offset_post.py prints the
   steps into codes 7, 8, 9, 15, 16, 17 and 24, the mean step over the span
   of codes 0 to 31, the largest and smallest step over that mean, and the
   range, and writes the 32 trip points to sweep.csv. A run costs 1.5
   CPU-minutes (``signoff sim corners/conversion_offset.toml sweep --corner
   X --samples 0 --schematic --at rsrc=R``). Step figures below are
   "trim sweep" and come from it. "Trim bench" figures are the project's
   trim_step and trim_range rows (benches/trim.sp).

Cause
   The source nodes of the multi-finger cells were not the cause. With
   every cell's source diffusion set to that of single-finger units and the
   bit switches drawn with their drains shared, the ss_cold step from 15 to
   16 stayed at 6.12 mV.

   The kit scales each device's corner threshold shift with the width and
   length of the instance, and a multi-finger instance enters with its
   total width. A cell of sixteen 0.42 um fingers is given the shift of a
   6.72 um device, the 1-unit cell that of a 0.42 um device, which is
   about 1.9 times larger at the same length. benches/unit_currents.sp
   draws sixteen fingers (0.42/0.5 um) as cells of 1, 2, 4, 8 and 16
   fingers at 1.1 V gate and 0.9 V drain. The table gives their currents
   in uA (``signoff sim corners/conversion_offset.toml units --corner X
   --samples 0``).

   ============ ========= ========= ========= ========= =========
   Corner       1 finger  2 fingers 4 fingers 8 fingers 16 fingers
   ============ ========= ========= ========= ========= =========
   tt           314.4     314.4     314.4     314.4     314.4
   ss_cold      266.7     277.7     282.6     284.9     286.1
   ff_hot       369.0     358.5     353.8     351.7     350.6
   ============ ========= ========= ========= ========= =========

   At ss the wide cells conduct more than the narrow ones and at ff less,
   so the 16-unit cell outweighs the fifteen units of the 1 to 8-unit
   cells at ss_cold. The same term held the old DAC's range over the
   corners, because its range rests on the 8 and 16-unit cells, whose
   shift is near that of the input pair (14 um, 7 fingers). By the kit's
   scaling a unit of one 0.42/0.5 um finger shifts about 1.7 times as much
   as the pair, which is why a DAC of such cells alone (design 2 below)
   loses its step at ss_cold and gains it at ff_hot.

Attempts
   Each design was run on the trim bench at tt, ss_cold and ff_hot through
   both source impedances, and where noted on the trim sweep at 3.1 kOhm
   and on the planted offset bench (benches/offset_planted.sp, M1 shifted
   by -4 and +4 mV, tt). The search should then end on codes 15 and 17. All
   are schematic, nominal. The trim bench column gives the least and the
   largest mean step over the six runs, and the least range where it is
   near 40 mV.

   ==== =============================== ================= ===================== ==========================
   No.  Change from dd62998             Trim bench step   Trim sweep, 3.1 kOhm  Why not kept
   ==== =============================== ================= ===================== ==========================
   1    source diffusion equalised,     not run           15 to 16 at ss_cold   carry unchanged
        switch drains shared                              6.12 mV
   2    every cell of nf 1 units        not run           mean 1.97, 2.86 and   step over corners
        (0.42/0.5 um), switches nf 1                      3.83 mV at ss_cold,
                                                          tt, ff_hot, uniform
   3    as 2, units L 1.0 um            not run           mean 2.08 and 2.11 mV search ends on codes 14
                                                          at ss_cold, ff_hot    and 19
   4    as 2, units 0.56/1.0 um,        2.39 to 2.83 mV   not run               search ends on codes 14
        tail M4 20 um                                                           and 18
   5    as 2, units 0.58/1.0 um, tail   2.61 to 2.95 mV,  mean 3.18 to 3.26 mV  search ends on codes 14
        24 um, switches 3.5 um a unit   range 40.5 mV                           and 18, residual sigma
                                                                                3.46 against 1.83 mV at
                                                                                tt over samples 1 to 10
   6    cells 1, 2 and 4 as before,     2.50 to 3.29 mV,  not run               range and step over
        8 and 16-unit cells as 2 and 4  range 38.8 mV                           corners
        copies of the 4-unit cell
   7    as 6, units L 0.65 um, tail     2.59 to 3.12 mV,  see below             residual sigma at ff_hot
        12 um                           range 40.1 mV                           and means, see below
   ==== =============================== ================= ===================== ==========================

   With units of 1 um length the search, which votes five times on each
   trial code, ends a code beyond the right one in both directions
   (designs 3 to 5), which points to units too slow to settle within a
   trial. Design 2 ends one code up for the +4 mV shift. Design 5 met both
   trim rows on the trim bench, but over ten mismatch samples at tt its
   residuals ran from -3.50 to +7.75 mV.

Best design measured
   Design 7 repeats one 4-finger unit of 1.68/0.65 um (the quad) in every
   cell of four units and more: one for bit 2, two for bit 3, four for bit
   4 and for the 16 units on dn, three for 12 of the 15 idle units. Bits 0
   and 1 keep their 1 and 2-finger cells, and the other 3 idle units are
   drawn the same way. The longer unit lowers each unit's current, and the
   tail M4 went from 10.4 to 12 um to hold the step. M52 and M54 were left
   at 0.42/1.05 um.

   The trim sweep gives the steps below in mV (schematic, nominal), for
   dd62998 and for design 7.

   ============= ========= ====== ====== ====== ====== ====== ======= ====== ======
   Corner        Design    7 to 8 8 to 9 15 to  16 to  Mean   Largest Least  Range
                                         16     17            / mean  / mean
   ============= ========= ====== ====== ====== ====== ====== ======= ====== ======
   tt, 1.6k      dd62998   2.86   2.84   2.81   2.77   2.72   1.05    0.89   42.1
   tt, 1.6k      design 7  2.79   2.77   2.77   2.74   2.69   1.04    0.91   41.7
   tt, 3.1k      dd62998   3.21   3.21   3.21   3.14   3.07   1.05    0.86   47.6
   tt, 3.1k      design 7  3.19   3.12   3.14   3.12   3.05   1.05    0.89   47.2
   ss_cold, 1.6k dd62998   4.62   2.02   5.74   2.02   2.68   2.14    0.61   41.6
   ss_cold, 1.6k design 7  4.05   2.46   4.24   2.44   2.94   1.44    0.67   45.6
   ss_cold, 3.1k dd62998   4.99   2.23   6.21   2.20   2.92   2.13    0.60   45.2
   ss_cold, 3.1k design 7  4.43   2.65   4.64   2.70   3.22   1.44    0.67   49.8
   ff_hot, 1.6k  dd62998   1.64   3.66   0.84   3.54   2.90   1.28    0.29   44.9
   ff_hot, 1.6k  design 7  2.18   3.23   2.02   3.14   2.72   1.21    0.64   42.1
   ff_hot, 3.1k  dd62998   1.97   4.22   1.05   4.08   3.35   1.27    0.31   51.9
   ff_hot, 3.1k  design 7  2.53   3.73   2.37   3.61   3.12   1.22    0.65   48.4
   ============= ========= ====== ====== ====== ====== ====== ======= ====== ======

   The carries at ss_cold fall from 2.13 to 1.44 times the mean step, and
   at ff_hot, where dd62998 steps only 1.05 mV into code 16, from 0.31 to
   0.76 times. The 1 and 2-unit cells still carry the narrow device's
   shift, so the steps that change them are smaller than the quads' at
   ss_cold and larger at ff_hot.

   The trim bench reads the project rows (mean step and range in mV,
   schematic, nominal).

   ============= ========= ================ ================ ================ ================
   Corner        Design    Step, 1.6 kOhm   Step, 3.1 kOhm   Range, 1.6 kOhm  Range, 3.1 kOhm
   ============= ========= ================ ================ ================ ================
   tt            dd62998   2.62             2.95             40.68            45.74
   tt            design 7  2.59             2.93             40.11            45.36
   ss_cold       dd62998   2.62             2.85             40.58            44.24
   ss_cold       design 7  2.85             3.12             44.24            48.36
   ff_hot        dd62998   2.79             3.23             43.21            50.05
   ff_hot        design 7  2.59             2.96             40.11            45.93
   ============= ========= ================ ================ ================ ================

   The trim bench reads its end codes right after the code changes, and
   their trip points fall on a 0.75 mV grid, so its mean step is 2 to 5%
   below the trim sweep's in both designs.

   Without mismatch every corner and both positions end on code 16 with a
   residual of -0.01 mV (offset bench). The cal landing
   (benches/cal_landing.sp, 3.1 kOhm) is +1.78 mV at tt and +1.31 mV at
   ff_hot, against +1.74 and +1.31 mV for dd62998. On the planted bench the
   search ends on codes 15 and 17 at ss_cold, but on 15 and 18 at tt and
   on 14 and 18 at ff_hot, where dd62998 ends on 15 and 17 at tt and on 14
   and 17 at ff_hot. The units of design 7 are 1.3 times as long,
   and a cell that has just turned off appears to go on conducting into
   the next trial.

   The offset bench with 30 mismatch samples (3.1 kOhm, schematic) gives
   the residuals below in mV. The dd62998 figures at tt and ss_cold are
   those of the .ci/run of cf803ad in conversion_offset.rst, whose
   comparator is the same. At ff_hot the run was repeated on dd62998 and
   gave the same 1.87 and -0.03 mV.

   ============ ============== ================ ============== ================
   Corner       Sigma, dd62998 Sigma, design 7  Mean, dd62998  Mean, design 7
   ============ ============== ================ ============== ================
   tt           1.49           1.39             +0.41          +0.53
   ss_cold      3.54           3.30             -0.04          +0.57
   ff_hot       1.87           2.06             -0.03          +0.59
   ============ ============== ================ ============== ================

   In both designs, samples 7, 8 and 9 at ss_cold end with residuals of
   +4.3 to +6.6 mV from raw offsets of +1.7 to +6.3 mV, on codes at or
   above 16, so the search moved the wrong way or not at all. That part of
   the ss_cold sigma comes from the cal path and not from the DAC.

   M52 and M54 at 0.42/1.25 um (design 8) bring the planted search at tt
   back to codes 15 and 17, but leave it on 18 at ff_hot. Over the 30
   samples at ff_hot design 8 gives a sigma of 1.99 mV and a mean of
   -0.27 mV. It was not run with mismatch at tt and ss_cold.

Status
   Design 7 is not in the schematic. It cuts the carry and lowers the
   largest trim step from 3.23 to 3.12 mV, but the residual sigma at ff_hot
   rises from 1.87 to 2.06 mV and the residual means move by about
   +0.5 mV, and the planted search overshoots by a code at tt and ff_hot.
   The comparator stays as in dd62998, with the carry given under Symptom.

   In the kit's model the 1 and 2-unit cells keep the larger shift of
   narrow devices however the larger cells are drawn, so equal steps at
   every corner need the small cells built from the same instance as the
   large ones. Units short enough for the search (0.5 um) then need
   another way to scale their current, which was not found. trim_step
   still misses the 3.0 mV ceiling in every design that kept the search.
   The step through 3.1 kOhm is 1.09 to 1.15 times the
   step through 1.6 kOhm, and a range of 40 mV needs 2.58 mV through
   1.6 kOhm, which leaves 1 to 6% for the spread over corners. Every other
   multi-finger device in the project is modelled with the same
   total-width term.
