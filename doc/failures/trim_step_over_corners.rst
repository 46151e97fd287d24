.. ---------------------------------------------------------------------------
.. trim_step_over_corners.rst trim step against corners, second cut
.. ---------------------------------------------------------------------------

Trim step against corners, second cut
=====================================

With the replica trim units at L = 1 um, the step at the fold outputs'
common mode of 1.17 V was 3.5 mV at tt and above 5.2 mV at ss_cold, where
the code 0 and code 31 trip points reached the bench's +-80 mV limit.

Causes and fixes
   A 1 um unit responds about as slowly as the latch decides, so it adds
   more charge at the slow corner. Units at L = 0.5 um fixed the trend, but
   raised the step to 7.6 mV with the units already at minimum width.

   The units share the input pair's gates and tail, so the tail current
   sets the step without changing the unit-to-pair ratio. A tail of
   8.8/0.15 on nbias gives 2.78, 2.77 and 2.74 mV at tt, ss_cold and ff_hot
   (offset bench, schematic, nominal). A tail of width 2 reverses the trim at
   ss_cold, so the tail must stay at width 6 or above.

Still open
   Over 30 mismatch samples at tt (offset bench, schematic) the residual
   sigma is 2.23 mV, but its mean
   is -3.25 mV, and single samples range from 2.29 to 3.90 mV a step because
   the tail's mismatch against the bias mirror moves the step. During the
   search both inputs see vcm through the shared 20 kOhm source, not the
   5 kOhm per side of normal operation, which may explain the offset of the
   mean. This was not simulated.
