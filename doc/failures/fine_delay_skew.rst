.. ---------------------------------------------------------------------------
.. fine_delay_skew.rst      SNDR lost to fine-signal delay skew
.. ---------------------------------------------------------------------------

SNDR lost to fine-signal delay skew
===================================

The first sine bench runs at the typical corner (schematic) gave 31.0 dB
and, with the retuned comparator, 31.5 dB, against the specification's 33 dB.
Fitting a sine to the 128 codes left 0.53 LSB rms, and the residual had a
four-code period whose sign followed the slope of the input, which marks a
delay difference between comparators.

Cause
   A 70 ns transient of the whole converter held in reset at the typical
   corner (schematic), driven by the 47.66 MHz sine, showed that the zero crossings of fine signals 0, 4, 8 and
   12 (the folder outputs) lagged the input by about 1.37 ns and those of the
   interpolated signals by up to 1.56 ns. The difference comes from the
   comparator input capacitance charged through the 2 kOhm interpolation
   segments. At the input's steepest slope of 9 LSB/ns, 150 ps is more than
   1 LSB.

Fix
   The interpolation segments were cut to 1 kOhm, and 2 kOhm kit resistors
   in series with the folder-output comparators give them the RC of a tap.
   The mean lags then lie within 35 ps of one another, the DC crossings stay
   within 0.24 LSB of the signal plan, and the smallest fold slope at a
   crossing is 35.6 mV/LSB. The sine bench gives 34.0 dB at the typical
   corner (schematic), with HD3 at -37.6 dBc left as the largest term.
