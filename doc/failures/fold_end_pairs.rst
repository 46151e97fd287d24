.. ---------------------------------------------------------------------------
.. fold_end_pairs.rst       fold-signed offset from the folders' end pairs
.. ---------------------------------------------------------------------------

Fold-signed offset from the folders' end pairs
==============================================

Symptom
   The ramp bench read a common offset of +2.62, +1.29 and +4.67 mV at tt,
   ss_cold and ff_hot (.ci/run of 805a1e4, fold_core extracted, nominal),
   against the project's +-1.5 mV, while the offset bench and the
   converter's own trim search ended every comparator without mismatch on
   code 16 (conversion_offset.rst). On the front-end sine bench the
   folder outputs' crossing error was 0.21 LSB rms at tt after a fitted
   gain and delay, against 0.08 at the preamplifier outputs, and a folder
   at half the load did not reduce it (folder_bandwidth.rst).

Trace
   benches/fold_offset.py splits the ramp's common offset between the fine
   lines and the comparators. Each fine line's zero crossing is fitted over
   +-1.5 LSB of its transition on the ramp bench's saved lines, and the
   same fold-signed mean is taken as for the decisions (mV at the
   comparator input, .ci/run of 805a1e4).

   ============ ============== ============== ==================
   Corner       Decisions      Fine lines     Comparators alone
   ============ ============== ============== ==================
   tt           +2.62          +2.96          -0.34
   ss_cold      +1.29          +1.29          +0.00
   ff_hot       +4.67          +4.72          -0.04
   ============ ============== ============== ==================

   The offset is in the front end. The front-end DC bench, with the
   comparators idle, gives the same on its quasi-static sweep: +3.03,
   +1.33 and +4.79 mV on the extracted core of dd62998, and +2.99, +1.82
   and +4.21 mV with the schematic core. At tt folder 0's plateaus read
   +163.3 and -156.7 mV, so every folder output carries about +3.3 mV.

   On the front-end sine the folder crossings' residual splits into a part
   that is the same in both directions of the input (a level error) and a
   part that changes sign with the direction (a delay). The level part was
   0.184 LSB rms at tt, 0.151 at ss_cold and 0.214 at ff_hot, against
   0.035 at the preamplifier outputs, and its sign followed the slope of
   each fold, so it acted on the sine as a fold-signed offset of roughly
   7 mV.

Cause
   Each folder sums four signal pairs of alternating sign and two fixed
   half pairs that supply the -1/2 of the fold. The half pairs were
   low-threshold devices of W = 40 um with their gates on the ladder ends,
   about 0.47 V apart, so they steered their whole tail. A saturated signal
   pair is driven only by its preamplifier's swing, and a little of its
   tail still flows in the off side, more at ff_hot than at ss_cold. The
   fixed half therefore outweighed the saturated pairs it was meant to
   balance, by about 2% of the fold swing. On the sine the saturated pairs
   have had less time to switch fully, and the offset grew.

Fix
   The half pairs are drawn as signal units (W = 6 um, one finger, regular
   threshold, on a 50 uA half tail) and their gates are driven by an end
   preamplifier, a copy of the signal preamplifiers with the ladder's two
   ends on both of its inputs, which holds it saturated. The fixed half
   then steers exactly as a saturated signal pair does at every corner. The
   end preamplifier adds one preamplifier's current to the macro, and the
   end devices' drain width on each folder output falls from 40 to 12 um.

   On the schematic the change was first tried as one signal pair on a full
   tail per folder. The drawn version (two half pairs per folder, one at
   each end of the array) is commit f3a2a0b, with DRC clean, LVS matched
   and the layout area down from 21,714 to 20,746 um2.

Result
   Fold-signed offset of the fine lines on the front-end DC bench (mV) and
   the front-end sine's mean SINAD (dB), fold_core extracted, nominal.

   ============ ========= ========= ============ ============ ==============
   Corner       Before    After     SINAD before SINAD after  Level part
   ============ ========= ========= ============ ============ ==============
   tt           +3.03     -0.55     33.85        35.25        0.184 to 0.049
   ss_cold      +1.33     -0.40     33.41        33.86        0.151 to 0.070
   ff_hot       +4.79     -0.81     34.09        36.05        0.214 to 0.029
   ============ ========= ========= ============ ============ ==============

   The SINAD before is from the .ci/run of 805a1e4, the rest from single
   runs of the front-end benches on f3a2a0b. The level part is the folder
   outputs' in LSB rms. With the schematic core at tt the front-end sine
   rose from 34.39 to 35.80 dB.

Status
   The front end's fold-signed offset is within 1 mV at every corner. The
   ramp's common offset and the converter's sine on this core are in the
   sign-off run's tables. The fine lines' delay part (0.158 LSB rms at tt,
   0.205 at ss_cold) is the larger error now, and most of it is the
   interpolation midpoints' and f14's lag.
