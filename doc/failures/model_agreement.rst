.. ---------------------------------------------------------------------------
.. model_agreement.rst      model SNDR above the transistor converter's
.. ---------------------------------------------------------------------------

Model SNDR above the transistor converter's
===========================================

On the sine bench's own input (128 samples at 61/128 of the clock, typical
corner, no mismatch) the first cut of the real-number model read 36.36 dB
against 33.27 dB from the transistor converter with the extracted fold_core,
a gap of +3.09 dB against the 2 dB of the specification's agreement row.

Cause
   The model's folder poles and fine-signal delays were fitted on a fast
   triangle through the front end with nothing on the fine lines but their
   wire estimates. In the converter each fine line also drives a comparator
   input, which is the cal switch pair in series with the input pair's
   gates. Its admittance at 100 MHz with the clock low reads as 2.97 kOhm in
   series with 22.2 fF per side at the typical corner (6.7 kOhm at ss_cold,
   where the switches are weak). Without that load the fitted folder pole
   was 345 ps and the fine delays 1.06 to 1.08 ns, so the model's front end
   was faster than the converter's.

   A second error lay ahead of the folding. About 1.06 ns of the front
   end's delay is already at the preamplifier outputs on the triangle, and
   it comes from poles (the resistive input summing into the gates and the
   output load), not from a pure delay. On a ramp a pole only delays, but
   on the sine it also attenuates, which moves the crossings of the outer
   preamplifiers outward. A 360 ns front-end transient at tt driven by the
   sine (fine lines loaded as below, run outside the bench) showed the
   model's fine-signal crossings off the transistors' by an odd function
   of the input, +0.39 LSB on average between -20 and -8 LSB and -0.43 LSB
   between +8 and +20 LSB, and 0.46 LSB rms over all crossings.

Fix
   The model bench measures the comparator input network from the
   comparator itself (one AC run) and places it on both sides of every fine
   line in the front-end decks, and the fine delays are taken at the gate
   node behind the series resistance, where the comparator decides. The
   fitted folder pole rose to 505 ps. The model then read 35.09 dB on the
   sine bench's input, a gap of +1.82 dB.

   The model also carries a preamplifier pole on its input, ahead of the
   limiting, of 1/sqrt(2) of the preamplifier delay on the triangle, which
   is the single pole that attenuates the sine as much as two equal ones
   (747 ps at tt). The fine delays drop by as much. Against the same
   transient the crossing error falls to 0.20 LSB rms, with the averages of
   the outer ranges within 0.12 LSB. On the 128-sample input the model
   reads 35.25 dB, a gap of +1.99 dB, so the few codes that decide a
   128-sample record did not follow the better crossings.

What is left
   The gap is at the limit of the specification's 2 dB and above the
   project's 0.5 dB, and it is listed in signoff/pending. The model's
   crossings are early by 20 ps on average and spread by 0.32 LSB rms near
   mid-scale, and the comparators' own dynamics (kickback into the fine
   lines, clock skew between comparators, the coarse-to-fine skew) are
   not in the model. They were not examined.

Slow and fast corners
   ``make model-sines`` runs the nominal model on the sine bench's input at
   ss_cold and ff_hot (commit d0bc1fe): 34.34 and 35.24 dB, against 31.26
   and 33.96 dB from the transistor sines recorded at the same conditions
   (``make sndr-table`` on commit 211084b). The gaps of +3.08 and +1.28 dB
   miss the 1 dB aimed at. At ss_cold the model leaves out most of the
   converter's cold loss, which doc/failures/dynamic_accuracy.rst traces
   to the preamplifiers' overdrive-dependent crossing delay. The model's
   single preamplifier pole ahead of a memoryless tanh delays every
   crossing alike and cannot follow it.
