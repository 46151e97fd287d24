.. ---------------------------------------------------------------------------
.. trim_crossed_corners.rst trim step and search at crossed corners
.. ---------------------------------------------------------------------------

Trim step and search at crossed corners
=======================================

At the locked corners the trim step is 2.74 to 2.78 mV. The crossed-corner
runs (`make crossed`, trim and offset benches, schematic, nominal, 3.1 kOhm
source) give the figures below against the project rows' 2.5 to 3.0 mV
step, 40 mV range and +-1.5 mV residual.

============== ========= ========== ==========================
Corner         Step (mV) Range (mV) Offset bench
============== ========= ========== ==========================
ss_cold_low_rc 4.25      65.8       search ends on code 17,
                                    residual 3.69 mV
ff_hot_low_vdd 2.63      40.8       code 16, 0.01 mV
sf             3.57      55.4       code 16, -0.04 mV
fs             2.62      40.6       code 16, 0.04 mV
============== ========= ========== ==========================

Cause
   The step follows the tail current, which follows nbias from the
   constant-gm reference and so the kit resistor. The start-up bench's 596
   mirror units carry 0.95 mA at ss_cold (resistors high) and 1.38 mA at
   ss_cold_low_rc, and 1.81 mA at ff_hot (resistors low) against 1.22 mA at
   ff_hot_low_vdd. The locked corners pair slow devices with high resistors
   and fast devices with low ones, which partly cancel. The crossed corners
   add the two spreads instead. sf runs above the bound at nominal
   resistors.

   At ss_cold_low_rc the raw offset is 0.06 mV, yet the search leaves the
   reset code 16 for 17. With a step of 4.25 mV the cal-mode offset (inputs
   shorted to vcm) and the offset through the fold impedance fall on either
   side of a decision, as at ff_hot in the mismatch runs. The cause of that
   difference is not found yet.

Fix
   Not made. A trim reference that does not scale with the constant-gm
   current, or a bias resistor whose spread the step does not see, would
   hold the step. Whether the crossed corners bind is for the specification
   to say. They are outside it today.
