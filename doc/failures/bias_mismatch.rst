.. ---------------------------------------------------------------------------
.. bias_mismatch.rst        fold common mode lost to bias mismatch
.. ---------------------------------------------------------------------------

Bias mismatch moved the fold common mode
========================================

Symptom
   In the offset bench at ss_cold, two of 30 mismatch samples gave raw
   offsets of 29 and 82 mV and residuals of -20 and -71 mV (run of
   621e76d, schematic). In sample 15 the gate differential was only 18% of
   the input differential.

Cause
   The fold common mode sat at 0.93 V instead of 1.19 V. The bias
   reference's unit diode (2/0.5 um) and its beta-multiplier pair set nbias
   for every tail in the macro, and their mismatch moved nbias by +32 mV in
   that sample. All tails then ran 30 to 40% high and the folder loads
   dropped 0.26 V more. At 1.62 V and -40 C the comparator's series PMOS
   barely conducts at 0.93 V, so the input no longer reached the gates. A
   DC sweep of 40 kit mismatch seeds at ss_cold gave an nbias sigma of
   9.9 mV and a fold common-mode sigma of 67 mV (lowest 0.925 V). The same
   shift applies to the whole converter, whose converter benches run without
   mismatch.

Fix
   The reference now runs eight unit diodes in parallel (M1 16/0.5 um) with
   the beta-multiplier, mirror and cascode devices scaled by eight and R1
   made of eight 9.6 kOhm strips, so each unit mirror still carries about
   10 uA at tt. The same 40 seeds gave an nbias sigma of 3.2 mV and a fold
   common-mode sigma of 20 mV (lowest 1.116 V). The reference draws about
   0.3 mW more at tt. Start-up settles within 181 ns at ff_hot and at once
   at tt and ss_cold (startup bench, schematic).
