.. ---------------------------------------------------------------------------
.. folder_bandwidth.rst     folder pole against the fold rate
.. ---------------------------------------------------------------------------

Folder bandwidth against the fold rate
======================================

Symptom
   The folder is the front end's slowest stage. The model bench fits a
   folder pole of 505 ps at tt with the comparators attached, against a
   fold rate of 272 MHz at the 47.66 MHz sine's steepest point (the
   architecture, section 10). The architecture's target for the same fit is
   280 ps or less.

Cause
   Each folder output carries its 2 kOhm load, the drains of four signal
   pairs and two end pairs, about 26 fF of wiring and, through the
   interpolation segments, the comparator inputs. Every preamplifier output
   in turn carries the gates of its folder's signal pairs.

Attempt
   The folder load was halved and the pair currents raised, so the folder
   gain and the output common mode stay near their old values. The change
   was drawn and extracted on commit fa55a45 and was not kept, because the
   converter lost SNDR with it (see Converter result below). The table
   below gives the sizes and the reason for each, as written beside the
   devices in the schematics.

   ==========================  ====================  ====================  ===============================================
   Device                      Before                Now                   Reason
   ==========================  ====================  ====================  ===============================================
   Folder load RLjP/N          2.0 kOhm (L 7.48)     1.14 kOhm (L 3.74)    Half the folder output's RC
   Signal pair XMjkA/B         W 12, 2 fingers       W 24, 2 fingers       Same overdrive at about twice the current
   Pair tail XMjkT             10 x 2 um, 100 uA     10 x 3.6 um, 194 uA   Twice the current within the power limit
   End pair XMjEiH/L (lvt)     W 40, 4 fingers       W 24, 2 fingers       Fully steered by tap15 - tap0, see below
   End pair tail XMjEiT        5 x 2 um, 50 uA       5 x 3.6 um, 97 uA     Exactly half a pair
   Preamplifier load R5/R6     7.0 kOhm (L 29.19)    5.32 kOhm (L 21.89)   Output pole against the wider folder gates
   Preamplifier tail M3        12 x 2 um, 120 uA     16 x 2 um, 160 uA     Output common mode kept
   Delay resistors (xdelay)    2.0 kOhm              2.0 kOhm              1.75 segments at any folder load
   ==========================  ====================  ====================  ===============================================

   Resistances are the kit's values at tt from an operating point of each
   resistor alone, and currents are from benches/folder_op.sp at tt. The
   schematics label the design values (1k, 2k, 4.5k).

   Twice the old tail drawn as 10 fingers of 4 um draws 220 uA, because a
   4 um finger carries 2.2 times the 2 um unit of the bias mirror. That puts
   the macro over its 15 mW (see the power below). Fingers of 3.6 um give
   194 uA, a 0.55 V drop on the kit's 1.14 kOhm load and a macro within
   the limit. Fingers of 3.2 um (168 uA) keep the old 0.48 V drop but read
   an end fold slope ratio of 0.986 at tt. Eight fingers of 4 um (176 uA)
   simulate on the schematic, but the fold bench on their extracted core
   stops at the triangle's first corner at every corner ("timestep too
   small" in the ladder at 2.0 ns, also with Gear integration), so that
   drawing was not kept.

   The end pairs' gates sit on tap15 and tap0, about 0.47 V apart, so each
   end pair steers its whole tail into one output whatever its width. Their
   width therefore sets only the capacitance on the folder outputs and the
   tail's headroom. At W = 24 um the end-pair tail sits at 0.54 V or more
   at tt, and the fitted folder pole falls by about 40 ps against
   W = 80 um.

   The folder-direct delay resistors were derived again from the network.
   With segments of resistance R and comparator inputs of capacitance C,
   the taps next to a folder see 1.5 RC and the midpoint taps 2 RC beyond
   the folder outputs, and a folder-direct comparator sees Rd C. The folder
   load adds the same delay to all of them, so Rd = 1.75 R holds at any
   load. With R = 1.14 kOhm that is the existing 2.0 kOhm resistor.

   The wider pairs add about 36 fF to each preamplifier output. Two
   preamplifier changes were tried on the drawn core (designs 3 and 4
   below). Pairs of W = 32 um with a 5.32 kOhm load and 160 uA keep the
   gain, but the larger gates slow the input network as much as the output
   speeds up. The 5.32 kOhm load at 160 uA with the pair as it was lowers
   the preamplifier gain from 3.0 to 2.8 and was kept.

Runs
   The table below gives the model bench's fits (``signoff sim
   signoff/feldspar_fold.toml model --corner tt --at temp=27 -j 1``) and
   the fold bench on the extracted core (``signoff sim
   signoff/fold_core.toml fold --corner tt``). Spread and rms error are
   taken from the fold bench's fold_crossings.txt over the transitions
   within +-28 LSB, the spread as the largest less the smallest mean delay
   of a fine signal, the error as each delay less the mean of all, at the
   triangle's 9.05 LSB/ns. Designs 1 to 7 are working states of this
   change, 8 is the design as committed.

   ===  ==========================================  ===========  ===========  =======  =========  ========  =========
   No.  Design                                      Folder pole  Preamp pole  Spread   rms error  Worst     End ratio
   ===  ==========================================  ===========  ===========  =======  =========  ========  =========
   0    Before (0ab9631)                            505 ps       about 660    71.9 ps  0.262 LSB  2.85 LSB  0.994
   1    1 kOhm, 10 x 4 um tails, end pairs W 80     448-478 ps   870 ps       73.1 ps  0.309 LSB  3.51 LSB  0.994
   2    1 with end pairs W 24                       405-433 ps   870 ps       73.8 ps  0.343 LSB  3.46 LSB  0.994
   3    2 with preamp W 32, 5.32 kOhm, 160 uA       390-415 ps   886 ps       77.0 ps  0.379 LSB  3.55 LSB  0.994
   4    2 with preamp 5.32 kOhm, 160 uA (3aab1a2)   382-409 ps   769 ps       69.1 ps  0.291 LSB  2.79 LSB  0.993
   5    4 with 2.0 kOhm delay resistors (5cb0b63)   382-410 ps   769 ps       69.1 ps  0.287 LSB  2.81 LSB  0.993
   6    5 with 8 x 4 um tails                       366-392 ps   765 ps       no run   no run     no run    no run
   7    5 with 10 x 3.2 um tails (b054b65)          not run      not run      71.4 ps  0.289 LSB  2.55 LSB  0.986
   8    5 with 10 x 3.6 um tails (fa55a45)          368-400 ps   770 ps       70.3 ps  0.288 LSB  2.68 LSB  0.993
   ===  ==========================================  ===========  ===========  =======  =========  ========  =========

   Row 0's poles are the architecture's figures and its fold figures a
   rerun of the sign-off deck on 0ab9631. The worst error is the bench's
   transitions_error_lsb, which the first transitions out of saturation
   set in every design, and the end ratio its end_slope_ratio. The model's
   SNDR (32.64 dB for design 8, 33.01 dB for design 1) is not compared,
   because it carries one mismatch draw that moved with every layout
   change. Its fine crossings read 0.31 LSB rms for design 1 and 0.45 LSB
   for design 2, whose only change was the fully steered end pairs.

   The spread and the error within +-28 LSB are the lines below, with F
   the bench's fold_crossings.txt::

      awk 'NR>2 && $2*$2<=784 {s[$3]+=$5; n[$3]++} END {lo=1e9; hi=-1e9;
           for (k in s) {m=s[k]/n[k]; if (m<lo) lo=m; if (m>hi) hi=m};
           print hi-lo}' F
      awk 'NR>2 && $2*$2<=784 {d[++n]=$5; s+=$5} END {m=s/n;
           for (i=1;i<=n;i++) q+=(d[i]-m)^2; print 0.00905*sqrt(q/n)}' F

Static figures
   The front-end DC bench (``signoff sim signoff/feldspar_fold.toml
   frontend --corner X -j 1``, fold_core extracted from fa55a45) gives the
   figures below. It was not rerun on 0ab9631.

   =============================================  ======  =======  ======
   Figure                                         tt      ss_cold  ff_hot
   =============================================  ======  =======  ======
   Fine slope at -31 and +31 LSB, mV/LSB          32.6    34.3     31.1
   Position of the -31 and +31 crossings, +- LSB  31.36   31.03    31.75
   All 63 fine crossings, rms error, LSB          0.15    0.14     0.23
   =============================================  ======  =======  ======

   The end crossings move outward as the preamplifier gain falls from 3.0
   to 2.8, most at ff_hot, where they sit 0.75 LSB out.

Where the time goes
   Halving the load moves the fitted folder pole by about a fifth. A
   first-moment estimate of the folder output on the same network gives
   291 ps before and 193 ps after (benches/fold_network.py with the kit's
   resistances, 42 fF at each comparator input with its line, and 90 and
   100 fF on each folder output). The fit takes the preamplifier as one
   pole ahead of the folding, so whatever the preamplifier's output pole
   does after its own limiting is read as folder pole. The preamplifier
   pole grew from about 660 to 870 ps with the wider folder pairs, and the
   two fits move together through designs 1 to 4. The triangle's error
   within +-28 LSB follows the preamplifier rather than the folder. Design
   2 has the fastest folder pole of the first three and the largest error,
   and design 4 the fastest preamplifier and the smallest.

   The largest errors sit on the first transitions of each leg (x = +-26
   and +-28), which the input reaches out of saturation at the triangle's
   turn. They come 0.5 to 1.1 LSB early in every design, and the sine,
   which stays inside full scale, does not meet them.

Comparator source impedance
   The offset and trim benches drive each comparator through the fold
   network's impedance, per side. The table below gives it from
   ``python3 benches/fold_network.py --load 1139 --segment 1139 --delay
   2001`` (kit values at tt, vdd and vss as AC ground, vcm floating behind
   the 43.7 kOhm common-mode taps), per side as half the differential
   value, with the same network before the change for comparison.

   =====================================  ===================  ===================
   Position                               Now, diff / side     Before, diff / side
   =====================================  ===================  ===================
   Folder-direct (f0, f4, f8, f12)        5.58 / 2.79 kOhm     6.32 / 3.16 kOhm
   Next to a folder (odd fine signals)    2.79 / 1.40 kOhm     3.36 / 1.68 kOhm
   Midpoint (f2, f6, f10, f14)            3.20 / 1.60 kOhm     3.70 / 1.85 kOhm
   =====================================  ===================  ===================

   With the design values (1 kOhm segments and loads, 2 kOhm delay
   resistors) the same script gives 2.69, 1.23 and 1.40 kOhm per side. The
   benches' rsrc of 3.1k and 1.6k therefore move to about 2.8k and 1.4k,
   with the midpoints still at 1.6k.

Operating point and power
   benches/folder_op.sp sweeps the front end (schematic cells, fold_core
   and the preamplifiers on their own supply sources) slowly over the full
   scale and 10 LSB beyond. The table below gives its figures for fa55a45
   and, at tt, for 0ab9631 (runs with the .spiceinit of a sign-off run, as
   the deck's comment says).

   =======================================  ==========  ========  ========  ========
   Figure                                   tt, before  tt        ss_cold   ff_hot
   =======================================  ==========  ========  ========  ========
   Folder output common mode                1.300 V     1.247 V   1.164 V   1.335 V
   Lowest folder output                     1.211 V     1.140 V   1.075 V   1.212 V
   Lowest signal-pair tail node (tail Vds)  0.572 V     0.573 V   0.455 V   0.683 V
   Lowest pair drain to tail                0.366 V     0.292 V   0.394 V   0.212 V
   fold_core supply current                 2.000 mA    3.885 mA  2.905 mA  5.107 mA
   Sixteen preamplifiers' supply current    1.796 mA    2.382 mA  1.767 mA  3.144 mA
   =======================================  ==========  ========  ========  ========

   The common mode falls from vdd - 0.50 V to vdd - 0.55 V at tt, because
   the tails draw 194 uA into the kit's 1.14 kOhm. At ss_cold the tails
   keep 0.45 V and the pairs 0.39 V. At ff_hot, where the tail nodes ride
   highest, the pairs keep 0.21 V.

   The sine bench of the converter gave 9.90 mW at tt (the datasheet,
   section 7). The macro's power at tt is estimated as that figure plus
   1.8 V times the rise in the two supply currents above, 14.35 mW against
   the specification's 15 mW. With the 10 x 4 um tails of design 5 the same estimate gives
   15.29 mW. fold_core alone takes 6.99 mW at tt. The sine bench itself
   was not run.

Converter result
   The front-end sine bench and the converter's sine bench were run on
   fa55a45 with the measurement code of this stage (``signoff sim
   signoff/feldspar_fold.toml frontend_sine --corner tt,ss_cold,ff_hot``
   and ``sine --corner tt``, nominal, fold_core extracted). The figures of
   the sign-off design come from the same benches on commit 876ff18, whose
   circuits are those of 0ab9631.

   ==========================================  ===========  ===========
   Figure                                      0ab9631      fa55a45
   ==========================================  ===========  ===========
   Front-end mean SINAD, tt                    33.85 dB     34.04 dB
   Front-end mean SINAD, ss_cold               33.41 dB     33.74 dB
   Front-end mean SINAD, ff_hot                34.09 dB     33.94 dB
   Folder-output crossing error, tt            0.207 LSB    0.207 LSB
   Preamplifier crossing error, tt             0.083 LSB    0.099 LSB
   Converter sine, tt                          33.43 dB     32.42 dB
   Power, tt                                   9.90 mW      14.30 mW
   Model against transistors, tt               +1.82 dB     +2.69 dB
   ==========================================  ===========  ===========

   The converter figures of 0ab9631 are those of the sign-off run of
   d0bc1fe, whose circuits are the same. The converter's sine falls below
   the specification's 33 dB at tt, and the model's gap exceeds its 2 dB,
   so the change cannot be kept. The folder-output crossing error after a
   fitted gain and delay does not move with the pole, so the folder's error
   on the sine is not the first-order lag that halving the load removes.

Status
   Not kept. fold_core, the preamplifier and the layout stay as signed off
   on 0ab9631. The figures below describe fa55a45.

   Met on fa55a45: the end fold slope ratio of 0.99 or more at tt, ss_cold
   and ff_hot (0.993, 0.992, 0.994), the fine slope at +-31 LSB of
   26 mV/LSB or more, the tail headroom at ss_cold and an estimated
   14.35 mW at tt. The output common mode sits 50 mV below its old value.

   Not met: the folder pole reads 368 to 400 ps against 280 ps at tt. The
   folder's own share, by the first-moment estimate above, is below the
   target, and the rest follows the preamplifier's output pole. The next
   step is to take the folder gates off the preamplifier's output pole,
   either with an output stage that the remaining 0.65 mW pays for or with
   narrower folder pairs that give up some gain, judged on the front-end
   sine bench. The fine-delay spread within +-28 LSB is 70 ps against
   40 ps, set by f14 (see Delay balance below).

   Not run on fa55a45: the ramp and ripple benches, and the offset and
   trim benches at the new source impedances. Why the fold bench stops
   with 8 x 4 um tails is not understood.

Delay balance
-------------

Symptom
   On the fold bench (extracted layout of f3a2a0b), the spread of the
   sixteen mean fine delays within +-28 LSB read 71.6, 80.9 and 60.6 ps at
   tt, ss_cold and ff_hot against the specification's 40 ps. f14 lay 53 ps
   above the mean of all sixteen at tt, and the midpoints f2, f6 and f10
   12 to 18 ps above it.

Cause
   With the four folders in one row, the ring of segments runs from folder
   3 back to folder 0 twice, and both returns crossed the core on f14p and
   f14n. Each carried 22.5 fF of wiring against 2.2 fF on the other
   interpolated nodes. Magic's extraction for the kit gives 37 to 41 aF/um
   of fringe to the substrate for each edge of every metal, so a narrower
   or higher return keeps most of that capacitance and only a shorter one
   removes it.

   The midpoints lag without any wiring of their own. Their comparator
   input and line charge through two segments, where a tap next to a
   folder charges through one. ``python3 benches/fold_network.py --load
   2001 --segment 1139 --delay 2001`` (kit values at tt, 42 fF for a
   comparator input with its line) puts the lag at 24 ps over the
   neighbouring taps. The layout adds 2.2 fF to each midpoint, so cutting
   all of it would remove about 1.3 ps. Capacitance added on the
   neighbouring taps delays the midpoints behind them as well, so it closes
   little of the lag (design 4 below).

   The per-signal means also carry the level dependence of the triangle.
   Each fine signal crosses at four levels a leg, and the first crossings
   out of saturation come up to 48 ps early, so f2, f3, f9 and f10, which
   cross at +-27 and +-28 LSB, read lower than their network delay and f14,
   which crosses only at 0 and +-16 LSB, reads higher.

Fix
   The folders were placed two by two around four interpolation rows, so
   the ring closes on itself and turns at the row ends on f6 and f14 only
   (the fold_core layout document, section 3). The table below gives the
   attempts on the fold bench, each as the spread in ps.

   ===  ==========================================================  ======  =======  ========
   No.  Layout                                                      tt      ss_cold  ff_hot
   ===  ==========================================================  ======  =======  ========
   0    Folders in one row, f14 returns across the core (f3a2a0b)   71.6    80.9     60.6
   1    Folders two by two, turns drawn over the end heads          45.4    not run  not run
   2    1 with the turns outside the end heads                      44.3    51.9     stopped
   3    2 with the metal 4 lines moved by 0.1 um (4b35dfd, kept)    44.4    52.0     35.7
   4    3 with every other interpolated node a 5.3 fF plate         42.7    50.8     stopped
   ===  ==========================================================  ======  =======  ========

   Designs 1 and 2 are working states of this change and were not
   committed, design 4 is commit 20df77e. In design 1 each turn passed over
   the end heads of the other side of its own signal and coupled f14p to
   f14n, and f6p to f6n, by 1.2 fF. Design 4 gives every interpolated node
   the wiring of a turn, so that no tap differs from another in the layout.

   The next table gives the mean delay of each fine signal at tt less the
   mean of all sixteen, in ps. Design 2 reads within 0.1 ps of design 3.

   ======  ======  ======  ======  ======
   Signal  0       1       3       4
   ======  ======  ======  ======  ======
   f0      -1.9    -3.1    -2.9    -6.4
   f1      -7.5    -7.9    -7.6    -6.0
   f2      +11.7   +13.7   +14.0   +17.7
   f3      -18.9   -15.0   -14.7   -12.9
   f4      -11.9   -7.1    -6.8    -10.1
   f5      -15.7   -9.1    -9.1    -9.0
   f6      +17.5   +26.4   +26.0   +26.3
   f7      -15.8   -8.9    -9.0    -8.8
   f8      -11.9   -6.8    -6.6    -10.0
   f9      -18.6   -14.1   -14.0   -12.4
   f10     +12.4   +15.2   +15.4   +18.8
   f11     -5.6    -5.1    -5.0    -3.6
   f12     +0.7    +0.1    +0.2    -3.4
   f13     +6.9    -3.6    -3.9    -4.0
   f14     +52.8   +30.5   +29.7   +29.7
   f15     +5.7    -5.5    -5.8    -5.9
   ======  ======  ======  ======  ======

   Over the transitions within +-20 LSB of design 3 at tt, the taps next
   to a folder cross at 1446.6 ps on average, the folder outputs at
   1450.8 ps, f2 and f10 at 1476.1 and 1477.9 ps, f14 at 1479.6 ps and
   f6 at 1486.2 ps. f14 now lags f2 and f10 by 3 ps, against 28 ps on
   f3a2a0b.
   f6 lags them by 9 ps, because its two turns each pass a row and lie
   0.45 fF from each other. At ss_cold the same midpoints lag the
   neighbouring taps by 37 ps.

   Design 4 moves the spread by 1.7 ps at tt and 1.1 ps at ss_cold. It
   delays every fine signal by 8.8 ps at tt (common delay 1449.5 against
   1440.7 ps), raises the fine-line crossing error on the front-end sine
   from 0.154 to 0.162 LSB and lowers its mean SINAD from 35.37 to
   35.23 dB at tt, so it was not kept.

   Designs 2 and 4 stop at ff_hot within the first picosecond with
   "Timestep too small" at xfront.tap15, and so does a 1 ns copy of the
   ff_hot deck on a drawing of design 3 with nbias beside vdd rather than
   endn on metal 4. The 1 ns copy completes on design 2 with ngspice's
   Sparse solver in place of KLU, and on the third drawing with all of its
   wiring capacitance scaled by 0.99 or by 1.01, so the stop is numerical
   and not in the circuit. Design 3 runs at every corner.

Runs
   Spreads and common delays are from ``signoff sim signoff/fold_core.toml
   fold --corner X`` and the SINAD from ``signoff sim
   signoff/feldspar_fold.toml frontend_sine --corner X``, extracted
   fold_core in both. The per-signal delays and the level means are the
   lines below, with F the fold bench's fold_crossings.txt::

      awk 'NR>2 && $2*$2<=784 {s[$3]+=$5; n[$3]++} END {for (k in s)
           {m[k]=s[k]/n[k]; t+=m[k]}; for (k=0; k<16; k++)
           printf "f%d %+.1f\n", k, m[k]-t/16}' F
      awk 'NR>2 && $2*$2<=400 {c=($3%4==0)?"folder":(($3%2)?"next":"f" $3);
           s[c]+=$5; n[c]++} END {for (k in s) print k, s[k]/n[k]}' F

   The front-end sine bench gives the mean SINAD below for f3a2a0b and
   design 3.

   ================  ========  ========  ========
   Layout            tt        ss_cold   ff_hot
   ================  ========  ========  ========
   f3a2a0b           35.25 dB  33.86 dB  36.05 dB
   Design 3          35.37 dB  33.96 dB  36.16 dB
   ================  ========  ========  ========

Status
   Open. fold_delay_spread is met at ff_hot (35.7 ps) and missed at tt
   (44.4 ps) and ss_cold (52.0 ps) by the layout of 4b35dfd. What remains
   is the midpoints' lag behind the taps next to a folder, about 30 ps at
   tt and 37 ps at ss_cold at equal levels, which the layout cannot cut.
   It follows the comparator input and its line on each midpoint against
   the 1 kOhm segments, so it moves only with a smaller comparator input,
   a shorter fine line to the midpoint comparators, or a different
   interpolation network.
