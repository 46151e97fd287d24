<!-- ------------------------------------------------------------------------
     README.md                feldspar_fold converter macro
     ------------------------------------------------------------------------ -->

# feldspar_fold

## 1. Design

feldspar_fold is a 6-bit, 100 MS/s folding and interpolating ADC for SKY130,
delivered as a hard macro for a microcontroller. A 1 Vpp differential input
(1 LSB = 15.625 mV) drives sixteen resistive-input preamplifiers against a
kit-resistor reference ladder. Four symmetric folding amplifiers combine the
preamplifier outputs, and resistive interpolation by four turns them into
sixteen fine signals. Each folder sums its four signal pairs and two fixed
half pairs of the same units, held switched by a seventeenth preamplifier
saturated across the ladder, so folder j is the mirror of folder 3 - j and the
first and last folds have equal slopes.

Sixteen StrongARM comparators, each with a 5-bit trim current DAC, give a
circular thermometer code over two folds, and three coarse comparators give
the fold index. fold_logic (SystemVerilog) trims the fine comparators at
power-up with their inputs shorted to each other and to the fold common mode,
then encodes the output code by bit synchronisation with a two-cycle latency.
The fine comparators drive a NOR latch through an inverter on each output, so
the latch's state does not load the decision. There is no track-and-hold.
fold_core is drawn in Magic (layout/fold_core.tcl), and every converter bench
simulates its extracted netlist. The macro's datasheet is doc/datasheet.rst.

```
 vinp,vinn -+-> 16 preamps -> fold_core: 4 symmetric folders -> 16 fine -> 16 comparators -+ fine[15:0]
 vrefp -> ladder --+    |       + interpolation x4                        + trim DAC       |
 vrefn -+               +-- preamps 4, 8, 12 -> 3 coarse comparators -------------------------+ coarse[2:0]
 clk -> clock_buffer -> 19 comparators, fold_logic                                          v
 rst_n -----------------------------------------------> fold_logic: trim search, encoder, bit sync
                                                          -> code[5:0], cal_done; trim[79:0], cal
 bias: constant-gm reference with start-up -> preamp, folder and comparator tails
```

The macro's ports are listed in the next table.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 1 Vpp differential, common mode 1.00 V |
| vrefp, vrefn | analog in | 1.25 V and 0.75 V, about 2 mA through the ladder |
| clk | in | 100 MHz, conversion on the rising edge |
| rst_n | in | active low; hold low until 1 us after vdd reaches 1.62 V, release starts the trim search |
| code[5:0] | out | offset binary, valid two cycles after the sampling edge |
| cal_done | out | high once the trims are set |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## 2. Results

Every converter figure below comes from ngspice 45 with the kit's models and
fold_logic co-simulated, the cells as schematics and fold_core as its
extracted layout, 30 mismatch samples a corner for the offset rows. The
model figures come from the real-number model with its parameters from
block simulations in the same run. The tables are signoff's own spec
tables of the run named above each, written into this file by
doc/results.py, and the limits of rows not met are listed with their
reasons in signoff/pending.

<!-- results: written by doc/results.py from a sign-off run, not edited by hand -->

The next table gives the rows of signoff/feldspar_fold.toml from the `.ci/run` of commit 6479a53 on a clean clone with an empty HOME (six cores), where its verdict was SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Missing codes, 288-cycle ramp over 1.05 x full scale (transistors) | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Largest code error against the ideal quantiser on the ramp (transistors) | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Trim search finished after reset release, logic co-simulated (transistors) | at most 128 | 54 | cycles | tt | 54 | 54 | met on the schematic |
| Code error of a mid-scale DC input, 50 mVpp 12.5 MHz ripple on the supply (transistors) | at most 1 | 0 | LSB | tt vdd=1.62 | 0 | 0 | met on the schematic |
| Code error of a mid-scale DC input, 50 mVpp 12.5 MHz ripple on the ground (transistors) | at most 1 | 0 | LSB | tt vdd=1.62 | 0 | 0 | met on the schematic |
| SNDR, 128-sample sine at 47.66 MHz (transistors) | at least 33 | 34.698 | dB | tt | 34.698 | 34.698 | met on the schematic |
| Power at 100 MS/s, ladder and logic included (transistors) | at most 15 | 10.123 | mW | tt | 10.123 | 10.123 | met on the schematic |
| Bias reference settled within 2% after the supply ramp (transistors) | at most 1000 | 178.23 | ns | ff_hot | 0 | 178.23 | met on the schematic |
| Offset sigma after trim, at the comparator input (transistors, logic co-simulated) | at most 4 | 3.5391 | mV | ss_cold, sigma of 30 samples | 1.494 | 3.5391 | met on the schematic |
| Offset sigma before trim, reported beside the residual (transistors) | no limit | 7.4215 | mV | tt, sigma of 30 samples | 7.4215 | 7.9166 | measured on the schematic (stretch) |
| SNDR, 4096 samples at 1951/4096 of the clock (model from block simulations) | at least 33 | 32.436 | dB | ss_cold temp=-40 | 32.436 | 34.082 | missed on the schematic |
| Largest DNL after trim (model from block simulations) | at most 0.5 | 0.5211 | LSB | ff_hot | 0.35452 | 0.5211 | missed on the schematic (stretch) |
| SNDR of model against transistors, 128-sample sine at 61/128 of the clock | at most 2 | 1.1227 | dB | tt | 1.1227 | 1.1227 | met on the schematic |
| Self-checking bench of the logic around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 1.226 | ns | tt | 1.226 | 1.226 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.19 | ns | tt | 0.19 | 0.19 | met |
| Violations left after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Trim DAC step at the comparator input, interpolated and folder-direct source impedance (transistors) | at least 2.5, at most 3 | 3.2291 | mV | ff_hot rsrc=3.1k | 2.6182 | 3.2291 | missed on the schematic |
| Trim DAC reach each side of mid-code, half the code 0 to 31 span, both source impedances (transistors) | at least 40 | 40.582 | mV | ss_cold rsrc=1.6k | 40.582 | 50.051 | met on the schematic |
| Residual offset after trim without mismatch, interpolated and folder-direct source impedance (transistors, logic co-simulated) | at least -1.5, at most 1.5 | 0.035156 | mV | ss_cold rsrc=1.6k | -0.011719 | 0.035156 | met on the schematic |
| Mean residual offset after trim over the mismatch samples, folder-direct source impedance (transistors, logic co-simulated) | at least -1.5, at most 1.5 | 0.40859 | mV | tt, mean of 30 samples | -0.0375 | 0.40859 | met on the schematic |
| Bias reference current during the ramp bench (transistors) | at least 10, at most 60 | 15.309 | uA | ss_cold | 15.309 | 26.451 | met on the schematic |
| Bias reference current during the ripple bench (transistors) | at least 10, at most 60 | 15.305 | uA | ss_cold vdd=1.62 | 15.305 | 26.558 | met on the schematic |
| Bias reference current during the sine bench (transistors) | at least 10, at most 60 | 20.295 | uA | tt | 20.295 | 20.295 | met on the schematic |
| Fold-signed mean transition error within +-28 LSB on the ramp at the fine lines' measured slopes, positive for a one decided below the crossing (transistors, logic co-simulated) | at least -1.5, at most 1.5 | -0.96768 | mV | tt | -0.96768 | -0.54582 | met on the schematic |
| Mean SINAD over every sampling phase of the fine decisions of ladder, preamplifiers and drawn fold_core on the 47.66 MHz sine, comparators idle as load (extracted fold_core) | at least 35 | 35.369 | dB | tt | 35.369 | 35.369 | met on the schematic |
| Mean SINAD over every sampling phase of the fine decisions of the front end on the 47.66 MHz sine at the slow and fast corners (extracted fold_core) | at least 34.5 | 33.958 | dB | ss_cold | 33.958 | 36.159 | missed on the schematic |
| SNDR of the nominal model against the nominal transistor sine, same 128-sample input (model from block simulations) | at least -0.5, at most 0.5 | 1.1227 | dB | tt | 1.1227 | 1.1227 | missed on the schematic |
| SNDR of the nominal model against the nominal transistor sine at ss_cold, same 128-sample input (model from block simulations) | at least -1, at most 1 | 2.3507 | dB | ss_cold | 2.3507 | 2.3507 | missed on the schematic |
| SNDR, 4096 samples at 1951/4096 of the clock, tt and 27 C (model from block simulations) | at least 33 | 33.673 | dB | tt | 33.673 | 33.673 | met on the schematic |

The next table gives the rows of signoff/fold_core.toml from the `.ci/run` of commit 6479a53 on a clean clone with an empty HOME (six cores), where its verdict was SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smaller over larger fine-signal slope at the first and last transitions (x = -31 and +31 LSB), drawn and extracted fold_core driven by the preamplifiers, on a triangle input at the 47.66 MHz sine's peak slope that turns 10 LSB beyond full scale, -31 read on the rising leg and +31 on the falling leg | at least 0.9 | 0.99655 |  | ss_cold | 0.99655 | 0.99758 | met |
| Worst transition on the triangle against the mean crossing delay, drawn and extracted fold_core | no limit | 2.6825 | LSB | tt | 2.6397 | 2.6825 | measured (stretch) |
| Largest less smallest mean crossing delay of the 16 fine signals on the triangle, transitions within +-28 LSB, drawn and extracted fold_core | at most 40 | 51.963 | ps | ss_cold | 35.721 | 51.963 | missed |

<!-- end of results -->

The front-end sine bench (benches/frontend_sine.sp) drives the ladder, the
preamplifiers and the drawn fold_core with the 47.66 MHz sine, with the
comparators as load and their clock held low, and decodes the sixteen fine
signals through the ideal fold map at 128 sampling phases a clock period.
It prints the mean SINAD over every phase, the worst of 16 phase sets at
the clock rate, the fine delay spread and the crossing error after a fitted
gain and delay at the preamplifier outputs, folder outputs, fine lines and
comparator gates. The ramp bench prints the comparators' common offset in
conversion: the mean transition error over the transitions within
+-28 LSB, each signed by the slope of its fold and scaled by its fine
line's slope measured in the same run, positive when a one is decided
below the true crossing. The trim search now lands half a step above the
comparator's balance point without mismatch at every corner
(doc/failures/conversion_offset.rst). The offset that remained lay in the
fine lines themselves: the folders' fixed half pairs, with their gates on
the ladder ends, steered harder than a saturated signal pair. They are now
signal units driven by a saturated end preamplifier, which also removed the
largest error of the front-end sine (doc/failures/fold_end_pairs.rst).
benches/fold_offset.py splits a ramp's common offset between the fine lines
and the comparators.

The logic bench (benches/logic_bench.sv) runs fold_logic in Icarus behind
the real-number model's front end without mismatch (model/fold_model.sv with
no parameter file), with XOR masks on the fine and coarse decisions. It
checks a ramp over 1.25 times full scale, a 1024-sample sine at 509/1024 of
the clock and the clamp out to twice full scale, every code against the
ideal quantiser with the two-cycle latency. It also checks every single
bubble at every code (at most 1 LSB), a common coarse error from -9 to
+7 LSB (exact), and a trim search against 16 known targets with inverted
decisions. Calibration ends 54 cycles after reset release. The reset test
(benches/logic_reset.sv) holds the inputs unknown or random through three
resets and finds no unknown output bit. The figures come from `signoff sim
signoff/feldspar_fold.toml logic --corner tt` (11,346 bench checks and 897
reset checks, under 5 CPU seconds).

Power counts the supply and both reference sources over the sine record,
plus the routed fold_logic's power at 100 MHz from OpenROAD (`make flow`,
stock flow on sky130_fd_sc_hd, typical corner), with the activity of the
logic bench's 1024-sample sine after calibration read from a VCD: 0.72 mW.
The flow bench (flow/run_flow.sh, doc/logic_flow.rst) times the routed
design at the ss_n40C_1v60 and ff_n40C_1v95 libraries with a 5% derate.
The comparators' simulated clock-to-q delays from the clk pin are the input
delays of fine and coarse against the rising edge that launches them (fine
3.58 ns, coarse 1.42 ns at most). The encoder has the whole period from a
rising-edge copy of the falling-edge capture, so the latency stays two
cycles. The routed block has 878 cells on 21,559 um2.

fold_core is drawn by layout/fold_core.tcl (doc/fold_core_layout.rst). Its
folders stand two by two under four interpolation rows that close the
string on itself, so no fine node crosses the core. The layout covers
21,089 um2 and carries 713 fF of extracted wiring capacitance. DRC shows no marker in the KLayout deck or in Magic's full
rules, LVS matches, and the fold bench gives the end fold slope ratio
(`signoff run signoff/fold_core.toml`, extracted layout, in the tables
above). The triangle's largest transition errors are the first
three transitions out of saturation on each leg, which cross up to 300 ps
early. The sine never reaches saturation.

![Spectrum of the sine bench](doc/img/sine_spectrum.png)

![Ramp codes and errors](doc/img/ramp_transfer.png)

![Transistor and model spectra on the same input](doc/img/model_spectra.png)

The plots are written by doc/plots.py from the typical-corner sine and ramp
runs of the `.ci/run` of commit 6479a53 (fold_core extracted). doc/datasheet.rst shows
the rest: the ripple record, the offset histograms, the model's DNL and INL
and the SNDR over corner and temperature.

### SNDR over process and temperature

`make sndr-table` runs the sine bench and the front-end sine bench at each
process and supply at -40, 27 and 85 C from corners/converter.toml, at its
three corners with the temperature swept (no mismatch, fold_core
extracted). doc/sndr_table.py writes its figures into
doc/data/sndr_table.csv. The table of one run on commit 6479a53 (eighteen
runs, four at a time, 79.1 CPU minutes in all) is in the datasheet,
section 5, with the power at ff_hot. Three of the nine conditions reach
34 dB (tt at 27 C, ss and ff at 85 C), none reaches the 35 dB aimed at for
tt and 27 C, and the converter at ff and 27 C falls 4.3 dB
below its front end for a cause not yet traced
(doc/failures/dynamic_accuracy.rst, listed under sndr_conditions in
signoff/pending).

Three fixed-seed mismatch draws of the whole converter after trim
(`signoff sim corners/mismatch.toml sine --corner tt,ss_cold --samples 3`
on commit 6479a53, 51.2 CPU minutes) read 32.06, 33.83 and 32.30 dB at tt
and 30.59, 31.43 and 30.29 dB at ss_cold, against the 33 dB aimed at. The
nominal sine rose by 1.4 dB at tt and ss_cold with this stage's front end,
and the draws moved by -0.9 to +1.9 dB, so mismatch now costs 0.9 to 2.6 dB
at tt and 1.8 to 3.0 dB at ss_cold. The
model's SNDR with its own fixed-seed draws is in section 2 and the
datasheet, section 5. The draws are not of the same devices, because the
model's come from its block runs.

### Power-up

`make powerup` runs benches/powerup.sp at the three locked corners from
corners/converter.toml. The supply ramps from 0 to vdd in 1 us through the
bench's 1 Ohm, rst_n is released 1 us after vdd reaches 1.62 V, and
fold_logic runs its trim search. Sixteen conversions at the centre of code
20 follow, 70 cycles after release, and sixteen at the centre of code 44.
The figures come from the cells' schematics with fold_core extracted and
fold_logic co-simulated, from one `make powerup` on the design of commit
211084b (three runs, none failed, 58.2 CPU minutes with the three at once).
It was not run again after the comparator's cal-only unit was lengthened.

| Corner | Calibration after release | Bias current per unit diode | Worst code error | Codes read | CPU minutes |
|---|---|---|---|---|---|
| tt | 54 cycles | 20.3 uA | 0 LSB | 20, 44 | 19.5 |
| ss_cold | 54 cycles | 15.3 uA | 0 LSB | 20, 44 | 19.2 |
| ff_hot | 54 cycles | 26.4 uA | 0 LSB | 20, 44 | 19.5 |

### Crossed corners

`make crossed` runs each block's shortest bench once at corners outside the
locked three, from corners/crossed.toml. ss_cold_low_rc is ss at -40 C and
1.62 V with resistors and capacitors low, ff_hot_low_vdd is ff at 85 C and
1.62 V with them high, and sf and fs are at 27 C and 1.80 V with the kit's
nominal resistors and capacitors. The figures come from the schematic
netlists without mismatch and fold_core's schematic, from one run of
`make crossed` on the design of commit 386eefb (22 runs, none failed, 15.7 CPU minutes). Figures
outside a project row's bounds are marked with an asterisk.

| Figure | ss_cold_low_rc | ff_hot_low_vdd | sf | fs |
|---|---|---|---|---|
| Fine comparator raw offset (mV) | 0.06 | -0.01 | -0.04 | 0.04 |
| Residual after the trim search, +-1.5 mV (mV) | 3.69* (code 17) | 0.01 | -0.04 | 0.04 |
| Trim step, 2.5 to 3.0 mV (mV) | 4.25* | 2.63 | 3.57* | 2.62 |
| Trim range, 40 mV (mV) | 65.8 | 40.8 | 55.4 | 40.6 |
| Coarse trip point, NOR latch (mV) | 0.00 | 0.00 | 0.00 | 0.00 |
| Coarse hysteresis, NOR latch (mV) | 0.05 | 0.05 | 0.05 | 0.05 |
| Coarse clock-to-q, 10 mV past the trip, NOR latch (ps) | 636 | 370 | 386 | 367 |
| Coarse clock-to-q, 250 mV, NOR latch (ps) | 246 | 181 | 159 | 194 |
| Coarse hysteresis, earlier NAND latch (mV) | 36.3 | 48.7 | 83.6 | 53.0 |
| Bias settled after a 100 ns ramp, 1000 ns (ns) | 79 | 79 | | |
| Bias settled after a 5 us ramp (ns) | 0 | 0 | | |
| Bias settled after a 100 us ramp (ns) | 0 | 0 | | |
| Front end, largest transition error (LSB) | 0.21 | 0.38 | | |
| Front end, coarse transition error (LSB) | 0.008 | 0.007 | | |
| Front end, least fine slope (mV/LSB) | 25.7 | 26.5 | | |
| Fold bench, end fold slope ratio, 0.9 | 0.998 | 0.997 | | |
| Fold bench, largest transition error (LSB) | 1.72 | 3.80 | | |
| Fold bench, delay spread and common delay (ps) | 45, 1173 | 72, 1634 | | |

The offset and trim benches drive the comparator through 3.1 kOhm. The
coarse comparator bench (benches/coarse.sp) drives the cell through the
6 kOhm preamplifier load with 80 fF per side and loads it with 6 fF. It
finds the trip point by bisection once after a 0 and once after a 1 held in
its output latch, and prints their mean as the trip point and their
difference as the hysteresis. The trim step follows the constant-gm bias
current, which the crossed corners move further than the locked ones
(doc/failures/trim_crossed_corners.rst). The coarse comparator now has the
fine comparator's buffered NOR latch, and its rows come from `signoff sim
corners/crossed.toml coarse` at the four crossed corners on that design
(4 runs, under 1 CPU minute in all). The hysteresis of 0.05 mV is the
bisection's resolution. The NAND latch it replaced loaded the StrongARM by
state and gave the hysteresis of the last row
(doc/failures/coarse_hysteresis.rst).
The front-end and fold benches run with the schematic of fold_core. For
comparison, the same benches at tt gave 68 mV of coarse hysteresis and
301 ps with the NAND latch, a largest front-end transition error of 0.32 LSB, and on the fold
bench's fast triangle a largest transition error of 2.68 LSB with an end
fold slope ratio of 0.998, so the fold bench's transition errors above
bracket the typical one.

### Real-number model

The model is fold_model (model/fold_model.sv), a SystemVerilog real-number
view of the ladder, preamplifiers, folders, interpolation and comparators,
run in Icarus with fold_logic itself, so the trim search and the encoder
are the RTL's. The input passes one preamplifier pole, sixteen tanh
preamplifiers and the four folders' sums, one pole per folder and one delay
per fine signal, and each comparator adds its own offset, trim DAC and
noise. The trim search runs with the inputs shorted, and the conversion
path adds a path offset that the cal path does not see. The model bench
(`model`, model/model_bench.py) takes every parameter from block
simulations at its corner and temperature through the corner's header and
the cells of the run, then records 4096 samples at 1951/4096 of the clock
for the SNDR and a 16-samples-a-code ramp for the DNL. The mismatch draws
use fixed seeds (7 for the front end, 8 to 11 for the comparators).

The parameters come from the block runs in the next table.

| Parameters | Block run |
|---|---|
| preamplifier crossings, gains and swings, folder gains and saturation, the 63 fine and 3 coarse crossings | slow ramp of the front end, mismatch sample |
| comparator input network on the fine lines (series R and C) | AC run of one comparator, clock low |
| preamplifier pole, folder poles, fine and coarse delays | fast triangle of the front end with that network on its fine lines, mismatch sample |
| raw offset of each of the sixteen comparators | four runs of four comparators, each a mismatch sample, input searched at trim code 16 |
| trim step, the code of the search with shorted inputs and the path offset, each source position | one nominal comparator a position, searched at codes 16 and 0, then the trim search with shorted inputs |
| comparator noise | .noise of one comparator's input with its source impedance in kit poly resistors |

Noise is an estimate from .noise, because ngspice has no periodic noise
analysis. It is taken at the input pair's gates with the clock low,
integrated over the band, and it leaves out the pair's channel noise during
the decision. The kit poly resistors carry 29% (folder-direct) and 23%
(interpolated) of its power at tt.

The next table gives the model's figures at tt from the model bench's run
at tt and 27 C in the `.ci/run` of commit 6479a53 (schematic cells,
fold_core extracted), where its parameter file is printed.

| Figure | tt, 27 C |
|---|---|
| SNDR, 4096 samples (model) | 33.67 dB |
| Largest DNL (model) | 0.35 LSB |
| Raw offset sigma of the sixteen comparators | 7.41 mV |
| Trim step, folder-direct and interpolated (lower half of the DAC) | 2.90 and 2.51 mV |
| Residual of a nominal comparator after the search, both positions | -0.31 mV (code 16) |
| Path offset, folder-direct and interpolated | 1.14 and 0.94 mV |
| Comparator noise estimate, both positions | 0.65 mV rms |
| Comparator input network | 2.97 kOhm, 22.2 fF |
| Preamplifier pole, folder poles | 739 ps, 431 to 466 ps |

The model's SNDR over the corners and temperatures of the sndr_model row,
from the `.ci/run` of commit 6479a53, is tabled in the datasheet, section 5.

The model misses the 33 dB of sndr_model only at ss_cold and -40 C, and
its gap to the transistor sine misses the project's 0.5 dB at tt and 1 dB
at ss_cold (section 2, doc/failures/model_agreement.rst). The planted
circuit fault of the model (tests/faults/ladder_segment_half_units.patch,
one ladder segment drawn with 6 units instead of 12) is judged by the
project row sndr_model_tt at tt and 27 C alone, where the same run's fault
check drops the model's SNDR to 29.21 dB and catches it. Outside CI, `make
model-sines` on commit d0bc1fe gave the nominal model 35.24 dB at ff_hot
against 33.96 dB from the transistor sine recorded there, a gap of
+1.28 dB against the 1 dB aimed at.

One model run at tt and 27 C cost
80.0 CPU seconds alone on this machine, of which the block simulations
took 63.3 s (the four mismatch runs of the comparators 28.3 s, the two
nominal comparators 19.9 s, the front end 13.9 s) and the two Icarus
records 16.7 s. The 4096-sample record takes 3.1 ms of CPU a sample in
Icarus (13.0 s for 4196 cycles), against 5.0 s a cycle for the transistor
converter (1,059 user seconds for the 211 cycles of the sine bench at tt
on this machine), about 1,600 times as long. CPU time on this machine
moves by up to a factor of two with the load of other jobs. In the
`.ci/run` the model bench's twelve runs took 23.3 core-minutes.

## 3. Building and testing

`make` and `make test` do all the set-up and work on a fresh machine with
the tools listed below. The other targets are not part of CI.

| Command | What it does |
|---|---|
| `make` | checks the tools, installs the Python packages, netlists every cell, draws fold_core, builds the co-simulated logic and its power figure, and runs the converter's sine bench at the typical corner, printing SNDR, power and the model's gap with a line of progress a minute |
| `make test` | builds everything from source, runs the pytest measurement tests, then `signoff run` on each configuration in signoff/, all of them even after one fails |
| `make powerup` | runs the power-up bench at the three locked corners from corners/converter.toml, two at a time, outside CI |
| `make crossed` | runs the block benches at the crossed corners of corners/crossed.toml, two at a time, outside CI |
| `make flow` | places and routes fold_logic with the stock OpenROAD flow into build/flow, with the logic bench's activity, and prints slack, routing violations, power, die area and cell count |
| `make symbols` | writes the xschem symbols of the leaf cells and the macro from their port lists |
| `make model-sines` | runs the model on the sine bench's 128-sample input at ss_cold and ff_hot, outside CI, beside the recorded transistor sines |
| `make sndr-table` | runs the converter's sine and the front-end sine at each process and supply at -40, 27 and 85 C from corners/converter.toml, outside CI |

`make` ends with exit status 0 once the sine has run and printed its
figures. A row that misses and is listed in signoff/pending is printed with
its reason, while a crash, a missing figure or a miss that is not listed
fails. From a clean clone with an empty HOME on commit b998736, `make`
took 11.5 minutes on this machine with one other `.ci/run` beside it, 7.6 of
them for the sine and the model on its input, and exited 0 after printing
the two pending rows that the run missed. Because `--corner tt` puts
every row of the sine bench at tt, the ss_cold agreement row is among
them.

The power-up and crossed-corner targets start every run even after a failure, print what each run
printed with its CPU minutes (kept in build/powerup/summary.md and
build/crossed/summary.md), and fail at the end if any run failed.

`.ci/run` calls `make test` with a scratch HOME when HOME is empty or unset.

Required tools: xschem, ngspice 45 with XSPICE and its vlnggen script,
Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock
flow in $FLOW_HOME, Magic,
Python 3 with the klayout module, and `signoff`. `make setup` installs
numpy, pytest and matplotlib from PyPI. `make layout` draws fold_core, and
`make plots` redraws the datasheet curves in doc/img from the last sign-off
run and the layout picture from the drawn core.

fold_logic is co-simulated in every converter bench through ngspice's
d_cosim. The Icarus shim (ivlng) of ngspice 45 stalls with more than 64
output bits and cannot restart after a transient reset, so the co-simulated
views are built with Verilator through vlnggen instead (doc/failures).

## 4. Sign-off

`signoff` is the project's sign-off tool and is required. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason. The
converter's configuration is signoff/feldspar_fold.toml, and the drawn
fold_core's is signoff/fold_core.toml. Each includes the locked limits file
of its name. corners/ holds the configurations of the runs outside CI.

fold_core's configuration passes DRC, LVS, extraction and the end fold
slope at every corner, and the planted layout fault
(tests/faults/input_drains_crossed.patch, the input units' drains wired
A B A B) is caught by lvs. Its delay spread row, which gates from this
stage on, is not met, so its verdict is SIGNOFF OPEN.

The converter's verdict is SIGNOFF OPEN, with every row that misses listed
in signoff/pending with its reason. The planted circuit fault
(tests/faults/trim_steering_swapped.patch, the trim DAC steering swapped)
is caught by the trim_range row. The planted logic fault
(tests/faults/majority_wrap_uninverted.patch, comparator 0 taken
uninverted in the circular majority's wrap) is caught by logic_bench. The
planted fault aimed at the model (tests/faults/ladder_segment_half_units.patch,
one ladder segment drawn with 6 units instead of 12) is judged by the
project row sndr_model_tt, the model's SNDR at tt and 27 C, so that it costs
one model run.

## 5. Simulation time

Each converter bench runs the whole macro, about 1,220 MOS with the
extracted fold_core, at tmax 0.2 ns, KLU and ngspice's usual trtol of 7
(doc/failures/converter_cpu.rst). The offset and trim benches run one
comparator at reltol 1e-4 and trtol 1. CPU time is the rusage of the
process and all it waited for (`/usr/bin/time -v`, user plus system).

The whole `.ci/run` was measured twice on commit 6479a53, each in a clean
clone with an empty HOME and a bare environment, started together on this
eight-core machine, each under `/usr/bin/time -v`. Both exited 0 with
SIGNOFF OPEN on both configurations, every planted fault caught, and every
row with the same value in both. The next table gives both runs.

| Run | Cores | Wall time | User + system CPU | Budget |
|---|---|---|---|---|
| `taskset -c 6,7 bash .ci/run` | 2 | 87.0 minutes | 157.4 core-minutes | 120 minutes on two cores |
| `taskset -c 0-5 bash .ci/run` | 6 | 39.0 minutes | 159.4 core-minutes | 200 core-minutes |

The two-core run shared the machine with the six-core run for its first 39
minutes and then with `make sndr-table` and the mismatch draws on the
other six cores, so its wall time is that of a loaded machine. The runs of
commit cf803ad took 73.8 and 34.5 minutes and 134.8 and 146.9
core-minutes. A third run, on commit d950c04 (the same circuits and
benches, with this file's later text), unpinned on eight cores and alone on
the machine, took 32.4 minutes and 170.9 core-minutes, exited 0 with the
same verdicts and gave every row the same value. The rise against
cf803ad was not broken down by bench. Since then `make
views` also builds the trim sweep's co-simulation harness, and the model's
front-end block runs use the sparse solver.

The next table gives the CPU time of single benches, each run alone by
`/usr/bin/time -v signoff sim signoff/feldspar_fold.toml BENCH` while
other simulations shared the machine.

| Bench | Corner, runs | Design | Core-minutes |
|---|---|---|---|
| ramp | tt, 1 run of 372 cycles | 0ab9631 | 22.3 |
| ripple | ss_cold, 1 run of 339 cycles | 0ab9631 | 18.2 |
| offset | tt, 32 runs (30 samples, 2 nominal), one at a time | 0ab9631 | 11.4 |
| offset | tt, ss_cold and ff_hot, 96 runs, six at a time | cal-only unit of 1.05 um | 31.7 |
| trim | ff_hot, 2 runs | 0ab9631 | 0.6 |
| frontend_sine | one run at tt, ss_cold or ff_hot | 0ab9631 | 0.8 to 0.9 |
| fold (fold_core) | one run at tt, ss_cold or ff_hot | 0ab9631 | 1.8 to 2.3 |

The per-bench figures that this file gave before, 27.9 to 28.9
core-minutes a ramp and 0.66 an offset run, were summed from /proc samples
and counted a parent's children again. Their sum, 322 core-minutes for the
.ci/run of d0bc1fe, compares with a rusage of 187 core-minutes measured for
the whole .ci/run of 0ab9631 on a clean clone.

## 6. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | review findings of the plan, with their fixes and covering runs |
| doc/datasheet.rst | the macro's datasheet |
| doc/fold_core_layout.rst | floorplan and results of the drawn fold_core |
| doc/logic_flow.rst | constraints, comparator delays and results of the routed fold_logic |
| doc/failures/ | one note for each design failure met, with its cause and fix |
| doc/data/sndr_table.csv | the transistor SNDR table of `make sndr-table` on commit 211084b, which doc/plots.py draws beside the model |
| doc/failures/data/ | the trip-point curves behind doc/img/trim_curves.png and the trim sweeps of doc/failures/trim_dac_carry.rst, with the runs that made them |
| doc/results.py | writes the results tables of section 2 from a sign-off run's own spec tables |
| corners/conversion_offset.toml | the comparator diagnostics of doc/failures/conversion_offset.rst and trim_dac_carry.rst, outside CI |
