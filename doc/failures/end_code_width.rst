.. ---------------------------------------------------------------------------
.. end_code_width.rst       end codes widened by the fold width at ff_hot
.. ---------------------------------------------------------------------------

End codes at ff_hot
===================

Symptom
   With the folders' end pairs redrawn (fold_end_pairs.rst), the model
   bench at ff_hot read dnl_model 0.521 LSB against the specification's
   0.5 (a stretch row), where the sign-off runs before had read 0.41. The worst code was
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
   The preamplifier load sets the fold width. The first four rows change
   every preamplifier, the last three only the two outermost ones
   (preamp_outer, levels -30 and +30). Each row is one design, fold_core
   extracted, nominal. DNL is from the model bench, SINAD from the
   front-end sine bench (mean over every sampling phase) and SNDR from the
   converter's sine bench, all at tt unless a corner is named. The uniform
   loads were run on the circuits of b752485 with only R5 and R6 changed,
   the 7.0 kOhm row is b752485 itself, and the outer loads are the separate
   cell described under Decision.

   ===================== ======= ======= ======= ======= ======= ======== ===========
   Preamplifier load      DNL tt  DNL ss  DNL ff  SINAD   SINAD   SNDR tt  Model gap
                                                  tt      ss_cold          tt (dB)
   ===================== ======= ======= ======= ======= ======= ======== ===========
   All 7.0 kOhm           0.355   0.427   0.521   35.37   33.96   34.70    +1.12
   All 7.25 kOhm          0.356   0.491   0.523   35.20   33.99   --       --
   All 7.5 kOhm           0.357   0.494   0.405   34.97   34.03   34.15    +2.52
   All 8.0 kOhm           0.425   0.497   0.348   34.75   34.11   --       --
   Outer 7.75 kOhm        0.360   0.433   0.406   34.49   --      34.01    +2.23
   Outer 8.0 kOhm         --      --      0.346   34.49   --      --       --
   Outer 8.5 kOhm         0.364   0.436   0.289   34.47   33.93   33.97    +1.94
   ===================== ======= ======= ======= ======= ======= ======== ===========

   With every load at 8.0 kOhm the converter's sine at ss_cold fell from
   33.27 to 32.58 dB. A load of 6.0 kOhm lifted the front-end sine at
   ss_cold to 34.70 dB on the layout of f3a2a0b, but read a model DNL of
   0.69 LSB at ff_hot and a fine slope of 23.6 mV/LSB at tt. Shorter end
   segments of the reference ladder (L 2.025 to 1.87 um) moved every
   transition outward with the ladder's gain and left code 1 at 1.475 LSB
   at ff_hot, so the ladder cannot narrow it.

   The model's SNDR at tt moves by up to 0.9 dB between these designs
   while the transistors' moves the other way, so model_agreement (2 dB
   at tt) fails at 7.5 kOhm uniform and at 7.75 kOhm outer. Higher-gain
   outer preamplifiers sharpen folder 0's and folder 12's last folds,
   which also moves the transitions at 28 and 29 LSB outward by 0.1 to
   0.17 LSB (front-end DC bench at tt). The sine's peak lies at 29.3 LSB,
   so those codes cost the front-end sine about 0.9 dB at tt whatever the
   outer load. At ss_cold the model's worst code is an inner one (code 28),
   set by the residuals of the model's own comparator draws.

Decision
   No load change is kept, and every preamplifier stays at 7.0 kOhm.
   dnl_model is a stretch row of the specification, while each design
   that meets it costs a binding row's margin or the converter's SNDR:
   uniform 7.5 kOhm loads put the model 2.52 dB above the transistors at tt
   against model_agreement's 2 dB, and outer loads of 8.5 kOhm hold
   model_agreement by 0.06 dB and take 0.73 dB off the sine at tt. The
   outer-load designs were built as a separate cell (preamp_outer) on
   commits 1b63c8f to 1698fb3 and removed again.

Status
   dnl_model reads 0.521 LSB at ff_hot on the model bench (code 1) and is
   printed as a missed stretch row. A narrower end fold at ff_hot needs a
   fold width that does not grow with the bias current there, for example
   folder tails that are not on the constant-gm bias.
