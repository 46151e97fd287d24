.. ---------------------------------------------------------------------------
.. end_code_width.rst       end codes widened by the fold width at ff_hot
.. ---------------------------------------------------------------------------

End codes at ff_hot
===================

Symptom
   With the folders' end pairs redrawn (fold_end_pairs.rst), the model
   bench at ff_hot read dnl_model 0.521 LSB against the specification's
   0.5, where the sign-off runs before had read 0.41. The worst code was
   code 1, with code 62 at 0.46 (model ramp of 16 samples a code, commit
   b752485, fold_core extracted).

Cause
   The transitions at -31 and +31 LSB come from the fine signals next to
   the wrap, where one folder is already saturated. Fine signal 15 crosses
   where folder 0's output has reached a third of its saturated level, so
   the -31 transition lies about 0.35 fold widths beyond the -30 crossing.
   The fold width grows at ff_hot, where the constant-gm bias raises the
   pair current and with it the pairs' overdrive. The front-end DC bench
   gives code 1 a width of 1.21, 0.96 and 1.47 LSB at tt, ss_cold and
   ff_hot, and the transistor ramp reads 1.58 LSB at ff_hot on 805a1e4 and
   on f3a2a0b. Before the end pairs were redrawn, the folders'
   fold-signed offset narrowed code 1 in the model. With the model's
   parameters of b752485, putting back the old fine crossings alone gives
   0.35 LSB.

Attempts
   The preamplifier load sets the fold width. Each row is one design,
   fold_core extracted, nominal; DNL from the model bench, the SINAD from
   the front-end sine bench (mean over every sampling phase).

   ========================= ========= ========= ========= ========= ========= =========
   Preamplifier load          DNL tt    ss_cold   ff_hot    SINAD tt  ss_cold   ff_hot
   ========================= ========= ========= ========= ========= ========= =========
   7.0 kOhm (L 29.19)         0.355     0.427     0.521     35.37     33.96     36.16
   7.25 kOhm (L 30.24)        0.356     0.491     0.523     35.20     33.99     --
   7.5 kOhm (L 31.3)          0.357     0.494     0.405     34.97     34.03     35.99
   8.0 kOhm (L 33.4)          0.425     0.497     0.348     34.75     34.11     35.74
   ========================= ========= ========= ========= ========= ========= =========

   At 8.0 kOhm the converter's sine at ss_cold fell from 33.27 to 32.58 dB
   (sine bench, nominal), so it was not kept. A load of 6.0 kOhm lifted the
   front-end sine at ss_cold to 34.70 dB on the layout of f3a2a0b but read
   a model DNL of 0.69 LSB at ff_hot and a fine slope of 23.6 mV/LSB at tt.
   Shorter end segments of the reference ladder (L 2.025 to 1.87 um) moved
   every transition outward with the ladder's gain and left code 1 at
   1.475 LSB at ff_hot, so the ladder cannot narrow it.

   At ss_cold the model's worst code is an inner one (code 28), set by
   the comparators' residuals of the model's own mismatch draws.

Fix
   The preamplifier loads R5 and R6 are 7.5 kOhm (L 31.3 um). The front
   end at 7.5 kOhm reads a static worst transition error of 0.18, 0.22 and
   0.49 LSB at tt, ss_cold and ff_hot (front-end DC bench), a minimum fine
   slope of 28.9, 26.1 and 28.1 mV/LSB and an end fold slope ratio of
   0.997 at every corner (fold bench).

Status
   dnl_model holds at every corner, by 0.006 LSB at ss_cold. The front-end
   sine at tt falls 0.4 dB below its value at 7.0 kOhm, under the
   project's 35 dB.
