.. ---------------------------------------------------------------------------
.. design_review.rst        review findings of the converter plan
.. ---------------------------------------------------------------------------

=============================
feldspar_fold design review
=============================

1. Findings
===========

The plan was read and its budgets recomputed before design work, by hand
calculation and not by simulation. Each finding below is a failing case
worked through the plan, with its fix and the test or run that covers it.
Severity is *serious* where a binding row could pass while the converter
fails, and *minor* otherwise.

The first review of the plan gave the findings in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The preamplifier input networks draw a static common-mode current
       from each tap and bow an even ladder by 0.21 LSB, four times the
       allowance, at the ladder resistance that R_in and the input pole
       allow.
     - serious
     - Ladder of about 250 Ohm and 1.0 mW, units graded for the input
       networks' current, R_in about 10 kOhm.
     - ramp bench ``worst_error_lsb`` at every corner
   * - 2
     - Reference and input source resistance shrink the full scale, so an
       input near +28.8 LSB reads two codes high against nominal
       thresholds.
     - serious
     - Every code error is taken against the ideal quantiser of the pin
       voltages. References are driven through 1 Ohm.
     - ramp bench, and the known-gain-error measurement test
   * - 3
     - Fold parity from comparator 15 alone lets a single bubble move the
       code by 2 or 3 LSB.
     - serious
     - Three-input circular majority before the ones count, parity from
       the corrected comparator 15.
     - ripple bench; logic bench (every single bubble at every code)
   * - 4
     - A converter cycle costs 6 to 7 s, so the ramp runs into the default
       30-minute bench limit.
     - serious
     - Decks set tmax to 0.2 ns and save only measured nodes. Each
       converter bench sets its minutes from its ss_cold run time.
     - CI run time, recorded in the README
   * - 5
     - Offset runs with slow input ramps and faults on converter rows push
       CI past its limit.
     - serious
     - Raw offset by bisection with alterparam, residual by a staircase
       after the search. The planted fault aims at the offset bench.
     - CI run time
   * - 6
     - A trim search started before the bias settles leaves a residual of
       several mV.
     - serious
     - rst_n must stay low until 1 us after vdd reaches 1.62 V. The bias
       settles within 500 ns, and the logic waits 16 cycles. Converter
       benches print the bias current against a range.
     - startup bench, ``bias_*`` rows
   * - 7
     - A trim step taken from the constant-gm bias does not track the
       StrongARM's gm, giving 1.3 mV at ss_cold and 4.3 mV at ff_hot.
     - serious
     - Trim DAC biased from a replica of the input pair and clocked tail.
     - ``trim_step`` and ``trim_range`` rows at every corner
   * - 8
     - The outermost transitions come from the saturated end folds, so a
       wide fold makes codes 1 and 62 up to 1.7 LSB wide.
     - minor
     - Folder sized for a tanh width near 3 LSB, signed clamp.
     - ramp bench code widths
   * - 9
     - The bit-sync margin is +7 to -9 LSB, not +-8 LSB.
     - minor
     - Coarse-to-fine skew budgeted against 7 LSB (0.73 ns).
     - logic bench (common coarse error from -9 to +7 LSB)
   * - 10
     - The SNDR budget left out pair offsets and took 0 dBFS.
     - minor
     - Budget restated at -0.5 dBFS, nominal and with mismatch.
     - model bench (sndr_model at every corner and temperature)
   * - 11
     - An NMOS-only calibration switch cannot pass the 1.3 V fold common
       mode at 1.62 V.
     - minor
     - Transmission-gate switches.
     - offset bench at ss_cold
   * - 12
     - The CI budget exceeded its aim.
     - minor
     - CI aims at 30 minutes with a ceiling of 90.
     - CI run time

A second reading of the plan gave the findings in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Logic capturing the comparators on the next rising edge races the
       latches, which start to change about 0.2 ns after that edge. A
       routed clock tree 0.3 to 0.5 ns late then mixes two samples.
     - serious
     - fold_logic registers the fine and coarse decisions on the falling
       edge, while every latch holds. A fine comparator resolves +-1 mV in
       3.3 ns at ss_cold (schematic, short deck of one comparator), ahead
       of that edge. The flow must constrain these
       inputs with the comparator's simulated minimum and maximum delays.
     - flow bench, logic_setup and logic_hold
   * - 14
     - Ripple at exactly 12.5 MHz puts every edge at one point of the clock
       period, which may miss the comparator decision.
     - serious
     - The ripple period is 80.625 ns, so its edges slip 0.625 ns every
       eight cycles and cover the whole period in each 128-cycle record.
     - ripple bench
   * - 15
     - The co-simulated logic draws no supply current, so the power row
       leaves out the 1.0 mW budgeted for it.
     - serious
     - The sine bench adds the logic's power from OpenSTA on the
       synthesised netlist at 100 MHz and fails without that report.
       Power of the routed logic follows with the flow.
     - sine bench ``power_mw``
   * - 16
     - The model's SNDR and DNL rows leave out comparator and pair
       offsets, so the model can pass where the converter misses 33 dB.
     - serious
     - The model must take fixed-seed raw comparator offsets and pair
       offsets from the mismatch runs at its corner, and trim the
       comparators through fold_logic before its record.
     - model bench; its comparator terms are listed in signoff/pending

The plan for the second and third stages was reviewed in the same way, and
the second stage's own runs added cases of their own. The next table holds
both, numbered on from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - CI cannot finish on a 2-core machine. The first stage's run took
       about 330 core-minutes, before the drawn core, the model, the flow
       and two more faults.
     - serious
     - Offset and trim found by successive approximation in one transient
       each, converter decks at ngspice's usual trtol, CI planned from
       measured core-minutes per bench.
     - core-minutes of each bench and of the whole .ci/run in README
   * - 18
     - The encoder has half a clock period, -5.9 ns of setup slack at the
       slow library.
     - serious
     - The falling-edge capture is copied into a rising-edge register and
       the encoder has the full period. Latency stays two cycles.
     - slack reported beside the logic's power; logic_setup with the flow
   * - 19
     - end_slope_ratio on a one-way ramp reads the ramp, not the core.
     - serious
     - A triangle at the sine's peak slope that turns 10 LSB beyond full
       scale, -31 read rising and +31 falling.
     - fold bench, end_fold_slope on the drawn core
   * - 20
     - A residual offset common to the comparators is invisible to a sigma
       row, and the cal path differs from the conversion path.
     - serious
     - The offset bench drives the comparator through the converter's own
       impedances. The residual's mean is held to +-1.5 mV, nominal at
       both source positions and over the mismatch samples at every corner.
     - residual_mean and residual_mean_mismatch
   * - 21
     - The SNDR budget has no margin, and 2 dB agreement is wider than it.
     - serious
     - The unaccounted error was first traced to overdrive-dependent
       preamplifier delay. The faster front ends tried lost the end
       transitions and were not kept. The drawn core's loss was the wiring
       capacitance of the folder outputs and of f14, and the layout was
       redrawn for it. Trial copies with the preamplifier's input pole
       compensated showed that the remaining error sits in the folders and
       fine lines, so the targets
       of 34 and 35 dB stay pending. The model agreement row comes with the
       model.
     - sndr_typical, the recorded sine table, model_agreement on the sine bench
   * - 22
     - With the inputs tied to vcm through small mismatched switches, the
       clock kick became a differential error of up to 22 mV that the trim
       search cancelled, so the trim was wrong in conversion.
     - serious
     - gp and gn are shorted by a transmission gate during cal.
     - residual_offset at every corner
   * - 23
     - The NAND SR latch gave the comparator a decision-dependent offset of
       +-1.6 mV at ff_hot.
     - minor
     - Inverters drive a NOR SR latch, so both outputs see the same load.
     - offset bench
   * - 24
     - Bias mismatch moves every tail, and at ss_cold a 4-sigma sample put
       the fold common mode at 0.93 V, where the comparator's series PMOS
       barely conducts.
     - serious
     - Reference of eight unit diodes, sigma of the fold common mode from
       67 to 20 mV.
     - residual_offset at ss_cold over 30 samples
   * - 25
     - The trim step depends on the comparator's source impedance, 12 to 15%
       between the interpolated and folder-direct positions.
     - minor
     - Tail current raised so the range covers 40 mV at every corner and
       position. The step's 3.0 mV ceiling is missed at ff_hot and 3.1 kOhm.
     - trim_step and trim_range at both positions; listed in signoff/pending
   * - 26
     - The coarse comparator's NAND SR latch loaded its StrongARM by state,
       36 to 84 mV of hysteresis at the crossed corners, about +-1 LSB at
       the converter input around each fold boundary.
     - minor
     - The fine comparator's inverters and NOR SR latch, 0.05 mV of
       hysteresis at every crossed corner.
     - coarse bench at the crossed corners (make crossed)
   * - 27
     - The whole .ci/run seemed to take about 262 core-minutes on eight
       cores, against 200. Those figures were summed from /proc samples
       and overstate the run (finding 32).
     - serious
     - trtol restored to 7 on the converter decks. No further cut keeps every
       ramp code. Measured by rusage the run fits the budget (finding 32).
     - CI figures in README, section 5

The plan for near-Nyquist accuracy was reviewed in the same way, against
the converter as built after the third stage. The next table holds its
findings, numbered on from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A 40 ps delay-spread row over every crossing of the fold bench's
       triangle reads saturation recovery. The first three crossings out
       of saturation on each leg come up to 315 ps early and move six
       signals' means by about 39 ps, while the sine never saturates.
     - serious
     - The spread is taken over the transitions within +-28 LSB.
     - fold_delay_spread on the drawn core at every corner, with a
       measurement test of a planted delay on one fine signal
   * - 29
     - A 35 dB front-end row cannot pass at ss_cold. Quantisation, static
       crossings, the preamplifier and the unassigned error already take
       0.123 of the 0.125 LSB² that 35 dB allows there.
     - serious
     - 35 dB at tt, 34.5 dB at ss_cold and ff_hot. The preamplifier's load
       is revisited with the wider folder pairs.
     - frontend_sinad rows at every corner
   * - 30
     - The model's SNDR row could pass while the converter fails at
       ss_cold. The conversion offset was held only on the ramp, 390 times
       slower than the sine, and the front-end bench holds the comparators'
       clock low, so a slew-dependent offset of 0.11 LSB² escapes both.
     - serious
     - The sine bench runs at ss_cold as well as tt, and a project row
       holds the nominal model within 1 dB of the transistor sine there.
     - model_agreement_ss_cold
   * - 31
     - A folder pole of 700 MHz is out of reach. The model bench fits
       505 ps with the comparators attached at tt, and halving the load
       with the wider pairs' gate load gives about 276 ps.
     - serious
     - The target is the fitted folder pole at 280 ps or less at tt, with
       capacitance cut in the layout.
     - the model bench's fitted folder pole, and the frontend_sinad rows
   * - 32
     - The CI figures disagreed. Per-bench records summed from /proc
       samples counted each parent's children again and gave 322
       core-minutes for a run whose rusage was 187, so no cut could be
       planned on them.
     - serious
     - Each bench is timed alone by its rusage, and the whole .ci/run by
       its rusage and by a run pinned to two cores. Every cut is judged by
       the figures it moves. On cf803ad the whole run took 146.9
       core-minutes on six cores, and 73.8 minutes with 134.8 core-minutes
       pinned to two.
     - CI figures in README, section 5
   * - 33
     - With the folder load halved, the comparators' source impedances
       change, and the trim step at the position next to a folder falls to
       about 2.5 mV with a range of 38 to 39 mV.
     - minor
     - The offset and trim benches move to the new impedances, and the
       trim DAC is re-centred.
     - trim_step and trim_range at both positions
   * - 34
     - The common-offset figure had no sign, and the +-31 LSB transitions,
       which mirror each other, bias a fold-signed mean by about -0.3 mV.
     - minor
     - Positive when a one is decided below the true crossing, taken over
       the transitions within +-28 LSB.
     - common_offset on the ramp bench, with measurement tests of a known
       offset in both signs
   * - 35
     - The cal-only centring unit moved the trim search's balance point by
       nearly a whole trim step. Every comparator without mismatch sat on
       the boundary of codes 16 and 17, and at ss_cold all sixteen took 17,
       a common offset of +2.2 to +2.4 mV in conversion (offset bench and
       converter trim run on 0ab9631, schematic comparator).
     - serious
     - The unit is lengthened from 0.8 to 1.05 um, and the search lands
       half a step above the balance point at every corner.
     - residual_mean at every corner and both source positions,
       common_offset on the ramp
   * - 36
     - At ss_cold the trim DAC's step from code 16 down to 15 is 6 mV
       without mismatch and up to 11 mV in mismatch samples, against
       2.2 mV from 16 to 17 (offset bench with a planted offset, schematic), so a comparator whose search ends below 16
       keeps a residual of several mV.
     - minor
     - None yet. The kit's model scales each device's corner threshold
       shift with its total width, so cells of 1 to 16 fingers shift
       differently. Four DAC designs were measured and not kept
       (trim_dac_carry.rst).
     - residual_offset at ss_cold; trim_dac_carry in signoff/pending
   * - 37
     - A folder at half the load and twice the current fits a faster pole
       (368 to 400 ps against 505 ps at tt) but the converter's sine falls
       to 32.42 dB at tt and the power rises to 14.30 mW (sine bench on
       fa55a45, fold_core extracted), while the folder
       outputs' crossing error after a fitted gain and delay stays at
       0.21 LSB rms.
     - serious
     - Not kept. The folder's error on the sine is not the first-order lag
       that a lower load removes.
     - front-end sine bench and sine bench; folder_pole in signoff/pending
   * - 38
     - The ramp reads a common offset of +2.6 mV at tt and +4.7 mV at
       ff_hot (.ci/run of cf803ad, fold_core extracted), where the converter's own search ends every comparator on
       code 16, the offset bench reads a residual of 0.01 mV there, and the
       four-comparator block deck finds no common offset at DC.
     - serious
     - Found in the front end: the fine lines carry the same fold-signed
       offset (+2.96, +1.29, +4.72 mV) and the comparators add 0.34 mV at
       most. The folders' fixed half pairs, on the ladder ends, steered
       harder than a saturated signal pair. They are now signal units driven
       by a saturated end preamplifier (fold_end_pairs.rst).
     - common_offset on the ramp, front-end DC bench
   * - 39
     - The folder outputs' crossing error on the sine is mostly a level
       error whose sign follows each fold's slope (0.184 LSB rms of 0.21
       at tt), a dynamic form of the end pairs' offset.
     - serious
     - The same fix lifts the front-end sine to 35.25, 33.86 and 36.05 dB
       at tt, ss_cold and ff_hot (from 33.85, 33.41, 34.09).
     - frontend_sinad and frontend_sinad_extremes on the front-end sine
       bench
   * - 40
     - With the fold-signed offset removed, the model's DNL at ff_hot reads
       0.52 LSB on code 1 (stretch limit 0.5). The -31 and +31
       transitions lie a third of a fold width beyond -30 and +30, and the
       fold width grows with the bias current at ff_hot.
     - minor
     - Not fixed. Preamplifier loads that narrow the end folds cost
       model_agreement's margin or 0.7 dB of the sine at tt
       (end_code_width.rst).
     - dnl_model (stretch); dnl_model_ff_hot in signoff/pending
