.. ---------------------------------------------------------------------------
.. conversion_offset.rst    common offset of the fine comparators
.. ---------------------------------------------------------------------------

Conversion offset: the trim search landed a step up
===================================================

Symptom
   On the sine bench at ss_cold (nominal, extracted fold_core, commit
   0ab9631), 29 of the 2,048 fine decisions differed from the front end
   sampled ideally at the comparators' aperture, and 27 of them were a one
   while the gate was 0.6 to 9.4 mV negative. They were spread over all
   sixteen comparators, which reads as a common offset of about +6 mV in
   conversion (positive when a one is decided below the true crossing). The
   offset bench without mismatch gave a residual of +2.05 and +2.24 mV at
   ss_cold (1.6 and 3.1 kOhm), trim code 17, against the project row's
   +-1.5 mV.

Trace
   Each candidate cause was measured on the schematic comparator of
   0ab9631. M52 and M54 are off in conversion, so the block runs made while
   their length was being changed compare directly.

   1. A converter transient through the trim search at ss_cold
      (benches/converter_trims.sp, extracted fold_core, nominal, input at
      mid-scale) ends every one of the sixteen comparators on code 17, as
      the offset bench does. The converter's cal
      path sees nothing that the bench leaves out.
   2. benches/conversion_offset.sp holds four comparators on one stretch of
      the interpolation network. Two Thevenin folders (the kit load
      resistor behind a +-200 mV tanh of 3 LSB width, common mode from the
      offset bench's folder load) drive the folder-direct line through its
      2 kOhm delay resistor and three taps of the 1 kOhm string, with the
      outer strings to the next folders, the comparators' share of the vcm
      network and a running clock. A passive copy of the network gives the
      ideally sampled fine signals. The input steps through each
      comparator's crossing, one step a cycle, either held (DC) or ramping
      at the sine's peak slope of 9.6 LSB/ns in either direction. With the
      ramp, the trip point is read against the copy at 1.0 ns after the
      clock, and the mean of the rising and falling trip points does not
      depend on that choice. The ramp runs were made with aperture=1.0n,
      lead=0.3n, xstep=0.025 and xlow=-0.6 (code 17) or -0.55 (code 16),
      the DC runs with the deck's defaults, through
      corners/conversion_offset.toml.
   3. benches/cal_landing.sp finds, at code 16, the threshold shift of one
      input device that balances the cal decision, and with that shift in
      place the trip point through the conversion path. The search ends on
      the last code below this point, so residuals fall within one step
      below it, and it should sit half a step above zero.

   The block deck gives the trip points below, in mV as a conversion offset
   (schematic comparator, nominal, trim code fixed).

   ============================ ========= ========= ========= =========
   Run                          Line 0    Line 1    Line 2    Line 3
   ============================ ========= ========= ========= =========
   tt, code 16, DC              +1.32     +1.13     -0.63     -1.60
   ss_cold, code 16, DC         +1.45     +1.00     -0.62     -1.46
   ss_cold, code 17, DC         +3.61     +3.30     +1.85     +0.83
   ss_cold, code 16, ramps      --        +1.26     -0.11     --
   ss_cold, code 17, ramps      --        +3.64     +2.44     --
   ============================ ========= ========= ========= =========

   The spread from line 0 to line 3 follows the gate error that the
   neighbours' kickback leaves at the aperture (+2.0 to -1.7 mV). The deck
   ends after four lines, so the comparators at its ends see neighbours
   deciding one way only. In the converter every comparator has neighbours
   on both sides, and the mean over the four lines stands for it. That mean
   is +0.05 mV at tt and +0.09 mV at ss_cold at code 16, and +2.40 mV at
   ss_cold at code 17. The fine lines' common mode against vcm, the clock's
   kick through the open cal switches and the kickback therefore give no
   common offset at DC. The ramps raise lines 1 and 2 by about +0.4 mV on
   average at either code (+0.57 against +0.19 mV at code 16, +3.04 against
   +2.57 mV at code 17), the only common part that the slew adds. At the
   outer lines the ramp window did not bracket the trip point.

   The cal landing at tt was +2.32 mV against a step of 2.46 mV
   (cal_landing.sp, 3.1 kOhm, schematic). The
   residuals of a mismatch run then lie between -0.14 and +2.32 mV with a
   mean of about +1.1 mV, which is the +1.11 mV that the 30-sample sign-off
   run of 621e76d gave at tt. At ss_cold the cal-only unit weighs more and
   a comparator without mismatch crosses to code 17.

Cause
   The cal-only centring unit M52 (0.42/0.8 um on dn) moved the search's
   balance point by nearly a whole trim step, where half a step was meant.
   Every comparator without mismatch sat on the boundary between codes 16
   and 17, and at ss_cold all sixteen took 17, a common offset of +2.2 to
   +2.4 mV. With mismatch the residuals spread over a step that starts near
   zero, so their mean was about +1 mV at every corner. The input's slew
   adds about +0.4 mV at ss_cold. The block deck does not reproduce the
   rest of the +6 mV estimate, which was read from the gates of the 29
   differing decisions of one record, where the kickback and aperture
   scatter of each decision (about +-2 mV in this deck) also enters.

Fix
   M52 and its idle match M54 on dp are 0.42/1.05 um. The unit's weight
   follows its length more steeply than W/L and differently at each corner,
   so the length was set on the cal landing at tt and ff_hot and then
   checked on the offset bench at all three corners.

   ===================== ========== ========== ========== ==========
   M52 length            0.8 um     1.35 um    1.5 um     1.05 um
   ===================== ========== ========== ========== ==========
   Landing at tt (mV)    +2.32      +1.11      +0.80      +1.74
   Landing at ff_hot     --         +0.57      --         +1.31
   ===================== ========== ========== ========== ==========

   The half steps are 1.29 mV at tt and 1.64 mV at ff_hot (cal_landing.sp,
   3.1 kOhm, schematic). Two 0.42/0.5 um units in series, tried for
   tracking, landed at +0.29 and +0.18 mV, too weak at both corners. At
   0.95 um the comparator without mismatch returns to code 17 at ss_cold
   (+2.05 and +2.24 mV), so 1.05 um leaves little margin there, and a
   longer unit moves the ff_hot landing further below half a step.

Result
   With M52 at 1.05 um, every corner and both source positions end on
   code 16 without mismatch, residual +0.01 to +0.04 mV (offset bench,
   schematic). The mismatch check is in the next table (offset bench,
   3.1 kOhm, schematic, samples 1 to 6 and a second draw of six with
   --seed 2, residuals in mV).

   ====================== =========== =========== ============ ===========
   Corner and samples     Mean before Mean after  Sigma before Sigma after
   ====================== =========== =========== ============ ===========
   ss_cold, 1 to 6        -0.01       -1.85       2.88         3.76
   ss_cold, second draw   -0.38       -0.39       2.43         2.43
   ss_cold, all twelve    -0.20       -1.12       2.55         3.11
   tt, 1 to 6             -0.29       -0.29       1.61         1.62
   ff_hot, 1 to 6         +1.70       +0.68       1.80         1.14
   ====================== =========== =========== ============ ===========

   At tt no sample changed code. Of the twelve ss_cold samples only
   sample 6 changed code. With a raw offset of +2.99 mV it left code 16,
   where its residual was +3.22 mV, for code 15, where it is -7.75 mV. Its
   step from code 16 to 15 is about 11 mV, and the trim DAC's carry below
   is the reason.

   The sine bench (extracted fold_core, nominal) gives the figures below,
   with 0ab9631 run in the same set.

   ============ ============== ============== ==================
   Corner       0ab9631 (dB)   M52 1.05 um    CPU-minutes a run
   ============ ============== ============== ==================
   ss_cold      31.12          31.89          12.4
   tt           33.43          33.30          6.3 to 7.4
   ============ ============== ============== ==================

   With M52 at 1.35 um ss_cold also gave 31.89 dB. At tt the comparators
   without mismatch end on code 16 in both designs (all sixteen in the
   converter on benches/converter_trims.sp with M52 at 1.05 um), and M52 and M54 are
   off in conversion, so the 0.13 dB at tt is of the size that a change
   of time step alone has moved the sine before (converter_cpu.rst).

Trim DAC carry at ss_cold
   The step from code 16 down to 15 was read on benches/offset_planted.sp,
   the offset bench with the threshold of M1 lowered by 4 mV before the
   transient, so that the search of a comparator without mismatch ends
   below code 16 (3.1 kOhm, schematic, M52 at 1.05 um).

   ========== ======== ====== ========== ====================
   Corner     Raw (mV) Code   Residual   Step per code (mV)
   ========== ======== ====== ========== ====================
   tt         +3.86    15     +0.74      3.12
   ss_cold    +3.46    15     -2.59      6.05
   ff_hot     +3.93    14     -1.09      2.51
   ========== ======== ====== ========== ====================

   At ss_cold the carry from code 16 (the 16-unit cell on) to 15 (the
   1, 2, 4 and 8-unit cells on) is about 4 mV larger than the step from 16
   to 17 (2.2 mV), and about 9 mV larger in the mismatch samples above.
   The multi-finger cells share their diffusions, so each unit of the 8
   and 16-unit cells and of the reference carries less junction
   capacitance on its source node than the single-finger unit does. With
   every DAC device drawn as single-finger cells in parallel (nf 1, mult
   n), the step from 16 to 15 became 1.97 mV at ss_cold. The same change
   moved the trim step to 1.79 and 1.93 mV at ss_cold (range 27.7 and
   29.9 mV, 1.6 and 3.1 kOhm), 2.47 and 2.76 mV at tt and 3.23 and 3.68 mV
   at ff_hot, and the comparator without mismatch went back to code 17 at
   ss_cold. The multi-finger cells are kept, because their parasitics had
   held the step within 2.6 to 3.2 mV over the corners.

   The junction capacitance turned out not to be the cause. The kit's
   corner threshold shift follows each instance's total width, so the
   multi-finger cells shift less than the single-finger units at ss and
   ff. The cause, the attempts and a DAC of repeated 4-finger cells that
   was measured but not kept are in trim_dac_carry.rst.

Status
   residual_mean is met at every corner and both source positions on the
   schematic. The converter keeps the slew's +0.4 mV at ss_cold and the
   residual mean over mismatch at each corner. At ss_cold that mean is
   pulled negative by the DAC carry, because the lower balance point sends
   more comparators with a positive raw offset to code 15, and over twelve
   samples the sigma rose from 2.55 to 3.11 mV. The carry is still in the
   schematic (trim_dac_carry.rst).

   The 30-sample offset bench of the .ci/run of cf803ad (schematic, 3.1 kOhm)
   gives a residual sigma of 1.49, 3.54 and 1.87 mV and a mean of +0.41,
   -0.04 and -0.03 mV at tt, ss_cold and ff_hot, against 1.69, 3.27 and
   1.55 mV and +0.85, +0.36 and +1.37 mV in the run of d0bc1fe.

   The ramp bench's common offset in the same run, and on the comparators of
   0ab9631 (the ramp at each corner with this stage's measurement code,
   fold_core extracted, nominal), is given in the next table in mV.

   ============  ===========  ===========
   Corner        0ab9631      cf803ad
   ============  ===========  ===========
   tt            +2.48        +2.62
   ss_cold       +4.57        +1.29
   ff_hot        +3.11        +4.67
   ============  ===========  ===========

   ss_cold now holds the +-1.5 mV of the common_offset row. At tt and
   ff_hot the converter reads a common offset that the offset bench, where
   a comparator without mismatch ends on code 16 with 0.01 mV, and the
   four-comparator block deck at DC do not show. It rose at ff_hot with
   the lengthened unit. The converter's own search ends every one of the
   sixteen comparators on code 16 at ff_hot as well (benches/converter_trims.sp
   at ff_hot on commit cf803ad, nominal, fold_core extracted), so the offset
   arises in conversion and not in where the search lands. The fine lines
   themselves carry it, from the folders' fixed half pairs, and the fix is
   in fold_end_pairs.rst.
