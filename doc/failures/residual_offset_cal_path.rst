.. ---------------------------------------------------------------------------
.. residual_offset_cal_path.rst   trim search off the conversion path
.. ---------------------------------------------------------------------------

Residual offset: the search balanced a different comparator
===========================================================

Symptom
   The sign-off run of 5fef096 gave a residual offset sigma of 8.80 mV at
   ff_hot against the limit of 4 mV (30 samples, schematic). Single samples
   ran from -17.5 to +21 mV and did not follow the raw offset. The residuals
   were close to multiples of 2.7 mV times 4 and 8, so the search was ending
   whole trim bits away from the right code.

Trace
   The trip point of one fine comparator was traced against all 32 trim
   codes twice (benches/trim_curves.sp, ngspice run with the kit's mismatch
   seed of the sample): through the conversion path by bisection of a DC
   input, and with the inputs shorted by the cal switches, where only the
   decision can be read. The search must end where the cal decision flips,
   and the conversion path must cross zero at the same code.

   .. image:: ../img/trim_curves.png

   At ff_hot sample 19 the conversion path crossed zero between codes 16 and
   17, while the cal path flipped only at code 25, a gap of about 22 mV. At
   tt sample 1 the gap was under a code. Both curves are monotonic and
   evenly stepped, so neither the trim DAC nor the logic was at fault.

Cause
   With cal high, each gate is tied to vcm through a 0.42 um NMOS and a
   0.84 um PMOS switch of several kOhm. When the clock rises, dp and dn are
   kicked above vdd and then fall together, and this common-mode kick
   couples onto both gates through the input pair. Through two small,
   mismatched switches the common kick turns into a differential voltage of
   several mV during the decision, which the search then trims away. The
   conversion path drives the gates through matched kOhm resistors, which
   does not convert the kick, so the two paths see different comparators.

Fix
   A transmission gate (2 um NMOS, 4 um PMOS) shorts gp to gn while cal is
   high, so the gates cannot differ during the search whatever the kick.
   The cal path of sample 19 then flips at code 15, next to the conversion
   path's zero crossing (same deck, cal decisions only). Three more faults
   were found on the way and are fixed in the same comparator:

   - The NAND SR latch loaded outp and outn with gates whose capacitance
     depended on the stored state. The comparator had a decision-dependent
     offset of +-1.6 mV at ff_hot without mismatch (staircase up and down
     through the trip point, reltol 1e-4). An inverter on each output now
     drives a NOR SR latch, and the band fell to the 50 uV step of the
     staircase.
   - At ngspice's default reltol a decision within about 2 mV of the trip
     point depends on the time step. The offset and trim benches set
     reltol 1e-4, which gave clean decisions to the staircase's 50 uV.
   - A binary search on the sign ends on the last code below the trip
     point, so the residual lies between minus one step and zero. A unit of
     0.6 of a trim unit (0.42/0.8 um) on dn, switched on by cal only, moves
     the search's decision point up. Over the 30 mismatch samples of the
     sign-off run the residual's mean is then within about +1 mV (tt 1.11,
     ss_cold 0.86 without its two bias outliers, ff_hot 0.97, schematic,
     run of 621e76d), where it was about -1.4 mV without the unit.
     Measured later through the cal landing, this unit moved the search
     by nearly a whole step, and it is now 0.42/1.05 um (see
     conversion_offset.rst).

   The offset bench now drives the comparator as the converter does. Its
   inputs see 3.1 kOhm (the four folder-direct positions with their delay
   resistors) or 1.6 kOhm (the interpolated ones), vcm sees one
   comparator's share of the common-mode network (80 kOhm into its own
   1.8 pF), the clock buffer carries the other 18 comparators as 400 fF,
   and a folder load with its share of the tail current sets the fold
   common mode at each corner.

Result
   The residual sigma at ff_hot fell from 8.80 mV to 1.52 mV, at tt it is
   1.74 mV (30 samples each, schematic, run of 621e76d at the folder-direct
   position). ss_cold gave 13.9 mV in that run because two samples lost
   their fold common mode to bias mismatch; see bias_mismatch.rst.
