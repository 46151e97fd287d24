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
   outputs' wiring is not the cause either.

   Further copies of the same tt sine deck (commit 0490a39, extracted core,
   one change each, ngspice run on the run's own netlist) give:

   ===================================================================  ========
   Change to the extracted fold_core                                    SNDR, dB
   ===================================================================  ========
   none (rerun of the sign-off deck)                                    32.95
   every extracted capacitor removed                                    34.51
   capacitors between signal nets removed, those to vdd and vss kept    32.92
   drain and source areas and perimeters of every device halved         32.69
   ===================================================================  ========

   A 128-sample record moves by up to 0.3 dB for any small change near a
   decision (see the solver settings in converter_cpu.rst), so only the
   first two rows differ clearly. A steadier figure comes from the front
   end alone. The front-end transient (comparators held in reset as the
   load) is sampled every 0.137 ns, each sample is decoded from the signs
   of the fine signals through the ideal fold map, and the SINAD of the
   result against a fitted sine is taken. With the transitions of the
   front-end DC bench (tt, extracted, 0.13 LSB rms) the same ideal decoding
   of a static sine gives 35.8 dB, and an ideal quantiser gives 37.0 dB.

   ===============================================  ========  =========
   Front end, 47.66 MHz, ideal sampling             tt, dB    ss_cold, dB
   ===============================================  ========  =========
   fold_core extracted                              33.54     33.06
   fold_core schematic                              34.34     33.55
   extracted, every capacitor removed               34.25     33.62
   extracted, folder-output capacitors removed      33.77
   extracted, f14 capacitors removed                33.72
   extracted, interpolated-line capacitors removed  33.62
   extracted, tail and end-pair sources removed     33.55
   extracted, tap, vcm and nbias removed            33.58
   ===============================================  ========  =========

   The drawn core's loss is the wiring capacitance of the fine lines, most
   of it on the four folder outputs and on the wrap-around pair f14. Both
   views still lose 2 to 3 dB against the static figure, with a third
   harmonic near -38 dBc at tt.

   The layout was redrawn for it (commit 211084b, doc/fold_core_layout.rst).
   The folder outputs fell from 41.5 to 25.6 fF and f14 from 25.5 to
   22.5 fF of extracted capacitance, and the same figure at tt rose from
   33.54 to 33.78 dB. What remains is spread over the interpolated lines,
   the input lines and f14, about 0.1 dB each.

Attempts at the preamplifier, drawn core
   The preamplifier's two poles were tried again on the front end with the
   extracted core of the earlier layout (commit 0490a39), by the
   ideal-sampling figure. A capacitor across each
   input resistor (vin to gate) compensates the input divider, so the gate
   follows the input without the 5 kOhm pole while the input resistance and
   gain stay as they are.

   ===  ========================================================  ========  =========
   No.  Change                                                    tt, dB    ss_cold, dB
   ===  ========================================================  ========  =========
   4    compensating capacitor 120 fF (ideal)                     33.95
   5    compensating capacitor 130 fF (ideal)                     33.85     32.77
   6    130 fF, load 4.5k, tail 160 uA                            33.90     32.82
   7    130 fF, load 3k, tail 240 uA                              33.87     33.41
   8    160 fF, load 4k, tail 180 uA, pair W = 36                 33.61     32.51
   ===  ========================================================  ========  =========

   The compensation removes the peak compression, so the fitted amplitude
   rises from 28.1 to 29.0 LSB and the input-referred delay falls from
   1.53 to 0.89 ns, but the SINAD gains at most 0.4 dB: the remaining error is
   level and direction dependent with a period of two folds, which points
   at the folders and the fine lines, not at the preamplifier. The whole
   converter on that layout with attempts 4 and 5 gave 32.80 and 33.08 dB
   at tt, against 32.95 dB without. None was
   kept, because none moves the error that limits the SNDR.

   The decoding script and the diagnostic decks of this section are not
   kept in the project.

Status
   With the redrawn core the tt sine gives 33.27 dB (make sndr-table on the
   design of commit 211084b, extracted), so the specification's 33 dB is
   met at tt. The 35 and 34 dB aimed at in this stage are not. The
   compensated input and the faster preamplifier output were tried on the
   drawn core and moved nothing, so the next step is a faster folder (a
   lower load resistance at a higher tail current, with the end folds kept
   symmetric) rather than the preamplifier. This is listed in
   signoff/pending with the recorded table in README.

   The faster folder was tried next and not kept (folder_bandwidth.rst).
   The front-end sine bench now gives the front end's own figure beside
   each converter cell (README, SNDR over process and temperature).

ff at 27 C after the cal-only unit change
   Symptom: ``make sndr-table`` on commit cf803ad reads 30.09 dB at ff,
   1.98 V and 27 C, where the earlier comparators read 34.05 dB on the
   design of commit 211084b. The front end alone reads 34.15 dB there, and
   the converter reads 33.93 and 33.68 dB at -40 and 85 C.

   Trace: the codes of that run were fitted to the pin input with one
   common delay by benches/sine_code_errors.py, run in each sine run's
   folder of ``build/sndr_table`` (0.85 ns at both 27 and 85 C, codes taken
   two cycles after each sampling edge). At 27 C 17 of the 128 codes lie 2 LSB off the
   ideal codes of the delayed input, against 6 at 85 C, most of them within
   5 LSB of either end of the range, where the codes read low in magnitude.
   No comparator is stuck, and calibration ends 54 cycles after reset
   release as elsewhere.

   Cause: not found. Between 211084b and cf803ad the coarse comparators
   changed to the NOR latch and the fine comparators' cal-only unit was
   lengthened, and neither was run alone at this condition.

   Status: open, listed under sndr_conditions in signoff/pending.
