.. ---------------------------------------------------------------------------
.. datasheet.rst            feldspar_fold converter macro datasheet
.. ---------------------------------------------------------------------------

===========================================================
feldspar_fold: 6-bit 100 MS/s folding and interpolating ADC
===========================================================

1. Description
==============

feldspar_fold is a 6-bit, 100 MS/s folding and interpolating analog-to-digital
converter for SKY130, built as a hard macro beside a microcontroller. It
converts a 1 Vpp differential input (1 LSB = 15.625 mV) on every rising clock
edge and delivers an offset-binary code two cycles later. It has no
track-and-hold: the comparators sample the continuous fine signals.

Four symmetric folding amplifiers take their end pairs from both ends of the
input range, so the first and last folds have the same slope. Each folder's
fixed half pairs are drawn as signal units and held switched by an end
preamplifier saturated across the ladder, so they steer exactly as a
saturated signal pair does. Sixteen fine
comparators carry 5-bit trim DACs, which fold_logic sets at power-up with the
comparator inputs shorted to the fold common mode.

Every figure in this datasheet names the run that made it and whether it
comes from the real-number model, from the cells' schematics, or from the
extracted layout of fold_core (the drawn core). Converter figures are
ngspice 45 simulations with the kit's models and fold_logic co-simulated.

2. Block diagram
================

::

    vinp,vinn -+-> 16 preamps -> fold_core: 4 symmetric folders -> 16 fine -> 16 comparators -+ fine[15:0]
    vrefp -> ladder --+    |       + interpolation x4                        + trim DAC       |
    vrefn -+               +-- preamps 4, 8, 12 -> 3 coarse comparators -------------------------+ coarse[2:0]
    clk -> clock_buffer -> 19 comparators, fold_logic                                          v
    rst_n -----------------------------------------------> fold_logic: trim search, encoder, bit sync
                                                             -> code[5:0], cal_done; trim[79:0], cal
    bias: constant-gm reference with start-up -> preamp, folder and comparator tails

The blocks are listed in the next table.

=================  ===========================  ===============================================
Block              View                         Function
=================  ===========================  ===============================================
ladder             xschem                       16 kit poly resistor units, graded taps
preamp             xschem                       resistive input, NMOS pair, poly loads
fold_core          xschem, drawn in Magic       4 symmetric folders, interpolation by 4
comparator         xschem                       StrongARM, buffered NOR latch, 5-bit trim DAC
coarse_comparator  xschem                       StrongARM, buffered NOR latch
bias               xschem                       constant-gm reference with start-up
clock_buffer       xschem                       inverter tree to 19 comparators and the logic
fold_logic         SystemVerilog                trim search, encoder, bit synchronisation
=================  ===========================  ===============================================

3. Pins
=======

The macro's pins are listed in the next table.

=============  =========  ==========================================================
Pin            Direction  Description
=============  =========  ==========================================================
vinp, vinn     analog in  1 Vpp differential, common mode 1.00 V
vrefp, vrefn   analog in  1.25 V and 0.75 V, about 2 mA through the ladder
clk            in         100 MHz, conversion on the rising edge
rst_n          in         active low, held low until 1 us after vdd reaches 1.62 V
code[5:0]      out        offset binary, valid two cycles after the sampling edge
cal_done       out        high once the trims are set
vdd, vss       supply     1.62 to 1.98 V, -40 to 85 C
=============  =========  ==========================================================

Code n is given for an input x (in LSB, differential) with n - 32 <= x < n - 31,
clamped to 0 and 63. Inputs up to twice full scale clamp without fold-over
(logic bench).

4. Electrical characteristics
=============================

The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors
low). The next table gives the static figures at each corner, from the
converter's sign-off run (section 10).

==============================================  =============  ========  ========  ========  ==================
Figure                                          Limit          tt        ss_cold   ff_hot    View
==============================================  =============  ========  ========  ========  ==================
Missing codes, 288-cycle ramp over 1.05 FS      0              0         0         0         extracted core
Largest code error on the ramp                  1 LSB          1         1         1         extracted core
Code error, 50 mVpp ripple on vdd at 1.62 V     1 LSB          0         0         0         extracted core
Code error, 50 mVpp ripple on vss at 1.62 V     1 LSB          0         0         0         extracted core
Residual offset sigma after trim, 30 samples    4 mV           1.49      3.54      1.87      schematic
Residual offset mean, 30 samples                +-1.5 mV       0.41      -0.04     -0.03     schematic
Raw offset sigma, 30 samples                    reported       7.42      7.45      7.92      schematic
Bias current per unit diode                     10 to 60 uA    20.3      15.3      26.6      extracted core
Bias settled after the supply ramp              1000 ns        0         0         178       schematic
==============================================  =============  ========  ========  ========  ==================

.. figure:: img/ramp_transfer.png

   Codes and code error of the 288-cycle ramp at tt (ramp bench of the
   sign-off run, fold_core extracted).

.. figure:: img/ripple_record.png

   Code error of a mid-scale input under 50 mVpp ripple on vdd, then on
   vss, at 1.62 V and tt (ripple bench of the sign-off run, fold_core
   extracted).

5. Dynamic performance
======================

The converter has no track-and-hold, so its accuracy near Nyquist is set
by the front end's delays and poles ahead of the comparators. The next
table gives the transistor SNDR of the 128-sample sine at 47.66 MHz
(61/128 of the clock, -0.5 dBFS at the source) over process, supply and
temperature, and in parentheses the front end's mean SINAD over every
sampling phase on the same sine, from one ``make sndr-table`` on commit
6479a53 (no mismatch, fold_core extracted). The specification's typical
row is 33 dB.

=============================  ===============  ===============  ===============
Process, supply                -40 C            27 C             85 C
=============================  ===============  ===============  ===============
tt, 1.80 V                     33.36 (35.31)    34.70 (35.37)    33.89 (35.19)
ss, 1.62 V, res and cap high   33.27 (33.96)    33.45 (34.30)    34.16 (34.50)
ff, 1.98 V, res and cap low    33.12 (36.06)    31.85 (36.19)    34.24 (36.16)
=============================  ===============  ===============  ===============

The front end alone reaches 35 dB at tt and ff at every temperature and
stays under 34.5 dB at ss, where the interpolation midpoints lag most. The
converter reaches 33 dB at every condition but ff at 27 C, where it loses
4.3 dB against its front end, a fault not yet traced
(doc/failures/dynamic_accuracy.rst). The sine's source amplitude of
-0.5 dBFS reaches the pins at about -0.78 dBFS, because the 50 Ohm sources
and the preamplifiers' input network lose 4% at 47.66 MHz.

The real-number model (section 9) carries the pair and comparator offsets
of fixed-seed block runs and reads, on 4096 samples at 1951/4096 of the
clock (47.63 MHz), the SNDR of the next table in dB (model bench of the
``.ci/run`` of commit 6479a53). The specification's
model row is 33 dB at every corner and temperature.

=============================  ========  ========  ========
Corner                         -40 C     27 C      85 C
=============================  ========  ========  ========
tt                             33.54     33.67     33.74
ss_cold                        32.44     33.29     33.31
ff_hot                         33.76     34.08     33.93
=============================  ========  ========  ========

The model misses 33 dB at ss and -40 C. On the sine bench's own 128 samples
the nominal model reads 35.82 dB against 34.70 dB from the transistors at
tt, within the specification's 2 dB of agreement, and 35.62 dB against
33.27 dB at ss_cold. The largest DNL of the model after trim is 0.52 LSB
(ff_hot, code 1), against the stretch target of 0.5 LSB
(doc/failures/end_code_width.rst).

.. figure:: img/model_linearity.png

   DNL and INL of the model's code-density ramp after trim at tt, with its
   mismatch draws (model bench of the sign-off run).

.. figure:: img/model_spectra.png

   128-point spectra of the transistor converter (extracted core) and of the
   model on the same input at tt, from the sine bench of the sign-off run.

.. figure:: img/sndr_conditions.png

   Transistor SNDR (128 samples, ``make sndr-table``) and model SNDR
   (4096 samples, model bench of the sign-off run) at each process, supply
   and temperature.

6. Calibration
==============

On the release of rst_n, fold_logic holds cal high, sets every trim to mid
code 16, waits 16 cycles for the shorted inputs to settle, and searches the
sixteen trims in parallel, MSB first. Each bit waits two cycles and takes the
majority of five decisions. cal_done rises 54 cycles after release at every
corner (ramp bench and power-up bench, extracted core), against a limit of
128. The trim DAC steps the comparator's input-referred offset by 2.5 to
3.0 mV and reaches at least 40 mV each side of mid code.

The residual offset after the search is measured on a bench of one fine
comparator with its trim DAC, the bias, the clock buffer and fold_logic,
driven through the converter's own source impedance (3.1 kOhm at the
folder-direct positions). The next table gives the trim figures.

.. figure:: img/offset_histograms.png

   Raw and residual offset over 30 mismatch samples at each corner (offset
   bench of the sign-off run, schematic).

=======================================================  =============  ========  ========  ========
Figure                                                   Limit          tt        ss_cold   ff_hot
=======================================================  =============  ========  ========  ========
Calibration cycles after reset release                   128            54        54        54
Trim step, 1.6 kOhm source (mV)                          2.5 to 3.0     2.62      2.62      2.78
Trim step, 3.1 kOhm source (mV)                          2.5 to 3.0     2.95      2.85      3.23
Trim range each side of mid code, 1.6 kOhm (mV)          40             40.7      40.6      43.2
Residual without mismatch, 3.1 kOhm (mV)                 +-1.5          0.01      0.01      -0.01
Residual offset sigma, 30 samples (mV)                   4              1.49      3.54      1.87
=======================================================  =============  ========  ========  ========

The trim step misses its 3.0 mV ceiling at ff_hot through 3.1 kOhm, and it
is listed as unmet in signoff/pending with its attempts. The trim search
lands half a step above each comparator's balance point, so a comparator
without mismatch ends on code 16 at every corner.

7. Power
========

Power at tt and 100 MS/s is 10.12 mW against the specification's 15 mW
(sine bench of the ``.ci/run`` of commit 6479a53). The supply and both
reference sources draw 9.40 mW over the sine record, and the routed
fold_logic draws 0.72 mW
from OpenROAD with the activity of the logic bench's sine after
calibration. The trim search's registers stop on a gated clock once
cal_done rises. At ff_hot (ff, 1.98 V, 85 C) the converter draws
14.44 mW, 13.71 mW of it from the supply and references (``make
sndr-table`` on commit 6479a53, with the routed logic's typical figure).

8. Layout
=========

fold_core is drawn by layout/fold_core.tcl with the kit's device generators
(doc/fold_core_layout.rst). Each folder's input pairs form a common-centroid
array with dummies at its ends. The folders stand two by two under four
interpolation rows that close the string on itself, so no fine node
crosses the core. The layout covers 21,089 um2 and carries 713 fF of
extracted wiring capacitance. DRC is clean in the KLayout deck and in Magic's full
rules, and LVS matches (``signoff run signoff/fold_core.toml``).

.. figure:: img/fold_core_layout.png

   fold_core as drawn (build/layout/fold_core.gds of ``make layout``).

The fold bench drives the extracted core from the schematic preamplifiers
and ladder and loads it with the comparators. Its triangle at the sine's
peak slope turns 10 LSB beyond full scale, and the end fold slope ratio is
read as each leg leaves saturation. The next table gives its figures from
``signoff run signoff/fold_core.toml`` (in the ``.ci/run`` of commit 6479a53, extracted layout).

=================================================  ========  ========  ========
Figure                                             tt        ss_cold   ff_hot
=================================================  ========  ========  ========
End fold slope ratio, at least 0.9                 0.997     0.997     0.998
Largest transition error on the triangle (LSB)     2.68      2.64      2.68
Spread of the 16 fine delays within +-28 LSB (ps)  44        52        36
=================================================  ========  ========  ========

9. Models and views
===================

The views of the macro are listed in the next table.

===============================  ==============================================================
View                             Use
===============================  ==============================================================
xschem/feldspar_fold.sym         places the macro in a schematic, its netlist as the model
xschem/<cell>.sym, <cell>.sch    leaf cells, netlisted by ``make netlists``
spice/feldspar_fold.spice        macro netlist, fold_logic through d_cosim (Verilator)
build/layout/fold_core.gds       drawn core, from ``make layout``
rtl/fold_logic.sv                trim search and encoder
model/                           real-number model of the converter (Icarus)
===============================  ==============================================================

The macro's symbol includes spice/feldspar_fold.spice, spice/fold_frontend.spice
and the leaf-cell netlists under build/netlist, so ``make views`` must have
run. The d_cosim model of fold_logic is named ``$ROOT/build/logic/fold_logic_cosim.so``,
which signoff fills in. A deck of one's own replaces ``$ROOT`` with the project's
path. The symbols are written by xschem/symbols.py from the subcircuits' port
lists.

The real-number model (model/fold_model.sv, with fold_logic beside it in
model/feldspar_fold_model.sv) runs in Icarus. Each preamplifier is a tanh
stage with its gain, crossing and offset, each folder an alternating sum
with its end-fold saturation and a first-order pole, each fine signal the
interpolated sum with its tap delay, and each comparator a sign with its
offset, trim DAC and Gaussian noise. fold_logic trims the model's
comparators with its own search. The model bench takes every parameter
from block simulations at its corner and temperature, with the drawn
fold_core extracted: the front end's crossings, gains, poles and delays
from a slow ramp and a fast triangle with the comparators' input network on
the fine lines, the comparators' raw offsets, trim steps and path offsets
from comparator runs through the converter's source impedances, and the
comparator noise as an estimate from .noise. The model runs about 1,600
times faster than the transistor converter per sample (README, section 2).

10. Verification
================

Every row of the specification and of the project is judged by
``signoff``, the project's sign-off tool, whose last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed is listed in signoff/pending with its reason. signoff/fold_core.toml
judges the drawn core (DRC, LVS, extraction, the fold bench) and
signoff/feldspar_fold.toml the converter, with fold_core extracted in every
converter bench. ``make test`` builds every view from source and runs both.
The figures of this datasheet come from the sign-off run inside the
``.ci/run`` of commit 6479a53 on a clean clone with an empty HOME, except
where a section names another run.

The benches are listed in the next table.

===============  ====================================================================  ===================
Bench            Circuit and stimulus                                                  Rows
===============  ====================================================================  ===================
ramp             whole converter, 288-cycle ramp over 1.05 times full scale            missing codes,
                                                                                       transfer error,
                                                                                       calibration,
                                                                                       common offset
ripple           whole converter at 1.62 V, mid-scale input, 50 mVpp square ripple     supply and ground
                 on vdd then on vss, 128 cycles each                                   ripple
sine             whole converter, 128 samples at 61/128 of the clock, then the         SNDR, power,
                 block simulations and the model on the same input                     model agreement
offset           one fine comparator, trim DAC, bias, clock buffer and fold_logic,     residual and raw
                 through the converter's source impedance, 30 mismatch samples         offset
trim             the same comparator at trim codes 16, 0 and 31                        trim step and range
startup          bias reference on a supply ramp                                       start-up
frontend_sine    ladder, preamplifiers, extracted fold_core and idle comparators on    front-end SINAD
                 the 47.66 MHz sine, fine signals decoded at 128 phases a period
model            block simulations at the corner, then the model for 4096 samples      model SNDR, DNL
fold             extracted fold_core from schematic preamplifiers, triangle            end fold slope,
                                                                                       delay spread
logic            fold_logic in Icarus around the model, and the reset test             logic bench, reset
flow             fold_logic through the stock OpenROAD flow                            setup, hold, routing
===============  ====================================================================  ===================

Four planted faults are patches that signoff applies to a copy, each a slip
that a designer could make. The next table lists them.

==========================================  ===================================  =====================
Patch (tests/faults/)                       Slip                                 Caught by
==========================================  ===================================  =====================
trim_steering_swapped.patch                 trim DAC steering swapped            trim_range
input_drains_crossed.patch                  input units' drains crossed in the   LVS of fold_core
                                            common-centroid wiring
majority_wrap_uninverted.patch              comparator 0 taken uninverted in     logic_bench
                                            the circular majority's wrap
ladder_segment_half_units.patch             one ladder segment with 6 units      sndr_model_tt, the
                                            instead of 12                        model at tt and 27 C
==========================================  ===================================  =====================

The rows not met and the parts not finished are listed in signoff/pending,
which ``make test`` prints at the end with the reason for each.
