.. ---------------------------------------------------------------------------
.. trim_step_source_impedance.rst   trim step against source impedance
.. ---------------------------------------------------------------------------

Trim step depends on the comparator's source impedance
======================================================

Symptom
   With the offset bench at the converter's own impedances, the trim step
   of one nominal comparator read 2.41 mV through 1.6 kOhm (interpolated
   positions) and 2.71 mV through 3.1 kOhm (folder-direct positions) at tt
   (trim bench, schematic, run of efaa2eb). The range through 1.6 kOhm was
   37.3 mV, under the 40 mV that the trim must cover.

Cause
   The step is read at the input, and the input reaches the gates through
   the source impedance while the clock kick and the regenerating drains
   disturb them during the decision. The higher the impedance, the more of
   the input is lost at the decision instant, so the same trim current reads
   as a larger input step. Fitting the two points gives an equivalent
   10.5 kOhm at which the step would double.

Attempts
   1. Tail current source M4 from 8.8 to 9.6 and then 10.4 um. All steps
      scale together, so the range at 1.6 kOhm reaches 40 mV, but the ratio
      between the positions stays near 1.12.
   2. Cross-coupled neutralisation devices (gate on gp, drain and source on
      dn, and the mirror image) of 3.5 and 7 um. Both steps rose, the ratio
      went to 1.13 and 1.15, so the kick through the pair's gate-drain
      overlap is not what sets it. Not kept.
   3. The bias reference rebuilt from eight unit diodes with R1 of eight
      narrow strips (for its mismatch, see bias_mismatch.rst). This moved
      the corner spread of the step, not the position ratio.

Result
   With M4 at 10.4 um the range covers 40 mV at every corner and both
   positions (40.6 mV lowest, ss_cold at 1.6 kOhm), and the step lies
   between 2.62 and 3.23 mV (trim bench, schematic, run of ddbebf2). The
   project's 3.0 mV ceiling on the step is missed at ff_hot through 3.1 kOhm
   (3.23 mV) and listed in signoff/pending. A larger step costs residual
   offset (its sigma is about the step over the square root of 12), which
   the residual rows still hold with margin.
