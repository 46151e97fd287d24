.. ---------------------------------------------------------------------------
.. dynamic_accuracy.rst     SNDR lost near Nyquist, most of it when cold
.. ---------------------------------------------------------------------------

Dynamic accuracy near Nyquist
=============================

Symptom
   The nominal sine bench of 5fef096 gave 33.99 dB at tt and 27 C but
   31.80 dB at ss, 1.62 V and -40 C, with a third harmonic at -34.9 dBc
   (schematic). Cold was the worst condition at every process.

Split of the error
   The same converter at ss_cold was run on a 2.34 MHz sine of the same
   amplitude and on the 47.66 MHz one, with the 16 fine signals saved
   (schematic, diagnostic copies of the sine deck). A sine fitted to each
   record gives:

   ========================  ==========  ==========
   ss_cold                   2.34 MHz    47.66 MHz
   ========================  ==========  ==========
   SNDR                      35.05 dB    31.80 dB
   Third harmonic            -48.6 dBc   -34.9 dBc
   Code amplitude / input    0.997       0.958
   Error, LSB rms            0.366       0.509
   ========================  ==========  ==========

   The static crossing error (ladder, preamplifier and fold crossings, end
   folds) is the 0.366 LSB of the slow sine, close to quantisation alone.
   The 0.354 LSB rms added at 47.66 MHz is almost all third harmonic, and
   it sits where the code runs 8 to 16 LSB from mid-scale, with the same
   sign on the rising and the falling half of the sine. It is not a delay
   common to all transitions, which the fit removes, and not coarse-to-fine
   skew, which the bit synchronisation absorbs up to 7 LSB.

Cause
   A transient of the front end alone on the same sine (ladder,
   preamplifiers and fold_core, comparators held in reset as the load)
   timed every zero crossing against the moment the input passed the ideal
   transition. Through the middle of the range every fine signal lags by
   1.50 to 1.53 ns. Near the peaks the lag depends on the direction: at
   x = +27 it is 1.96 ns on the way up and 1.21 ns on the way down, and the
   mirror image at -27. The preamplifier outputs alone show the same
   pattern (1.48 and 0.88 ns at x = +26). A preamplifier that has been
   deep in saturation since the last peak crosses late, one that has just
   left the peak crosses early. Its input network (5 kOhm Thevenin into
   about 80 fF of gate capacitance that changes with the pair's state) and
   its output pole (6 kOhm into the folder gates, drains and wire, about
   110 fF) sit on either side of the tanh, so the crossing delay follows
   the overdrive. Cold makes it worse because res_high_po is at its highest
   there, at the high res corner and -40 C, and every pole is slower.

Attempts
   The figure below is the rms of each crossing's delay deviation times the
   local input slope, from the front-end transient at ss_cold (schematic),
   a proxy of the dynamic error, 0.615 LSB for the design as it was.

   ===  ================================================  ======  ========
   No.  Change                                            Error   Power
   ===  ================================================  ======  ========
   1    preamplifier load 3k, tail 240 uA                 0.514   +3.5 mW
   2    input network 5k, load 4k, tail 180 uA            0.274   +1.7 mW
   3    input network 5k alone, ladder regraded           0.351   none
   --   2 with the pair widened to W = 36 (gain back)     0.348   +1.7 mW
   ===  ================================================  ======  ========

   None was kept. Attempt 2 lowers the preamplifier gain from 3 to about
   2.5, which widens the end folds, and the fine signal 13 no longer crosses
   zero at +31 (the front-end DC bench stops at +5.7 mV at tt). Attempt 3
   keeps the gain, but halving R_in halves the macro's input resistance to
   625 Ohm a side, so the bench's 50 Ohm source leaves the pins at
   +-31.1 LSB on the 1.05 x full-scale sweep and the +31 transition is not
   reached at ff_hot. Attempt 1 helps least for the most power.

The drawn core
   With the comparator and bias changes of this stage and fold_core's
   schematic, the tt sine gives 35.38 dB (third harmonic -40.3 dBc). With
   fold_core extracted it gives 32.95 dB (third harmonic -36.7 dBc, second
   -55.7 dBc), both from commit 386eefb. The extraction adds 41 fF to each
   folder output and 25.5 fF to f14p and f14n, which carry the wrap-around
   return across the core's width, against 3.3 fF on the other taps. On the
   fold bench's triangle f14 lags the mean crossing by 54 ps and the middle
   taps f2, f6 and f10 by about 20 ps (tt, extracted). Scaling the
   extracted capacitance on f14p and f14n down to that of the other taps
   raised the sine only to 33.10 dB (the run's own netlist edited, ngspice
   run directly), so the wrap-around route costs 0.15 dB. Scaling the 41 fF
   on each folder output down to a tenth gave 32.65 dB, so the folder
   outputs' wiring is not the cause either. The loss is elsewhere in the
   extracted core (its devices or its other nets), and is not found yet.

Status
   The design keeps the first stage's front end. Reaching 35 dB at tt needs
   the drawn core's loss found first, then a faster preamplifier without
   giving up gain or input resistance, for example a cascoded load or a
   separate input buffer. Both are listed in signoff/pending with the
   recorded table in README.
