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
sixteen fine signals. Each folder sums its four signal pairs and two
half-size end pairs held switched by the ladder's end taps, so folder j is the
mirror of folder 3 - j and the first and last folds have equal slopes.

Sixteen StrongARM comparators, each with a 5-bit trim current DAC, give a
circular thermometer code over two folds, and three coarse comparators give
the fold index. fold_logic (SystemVerilog) trims the fine comparators at
power-up with their inputs shorted to the fold common mode, then encodes the
output code by bit synchronisation with a two-cycle latency. There is no
track-and-hold.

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

Every converter figure below comes from the schematic netlists of the cells
in ngspice 45 with the kit's models, fold_logic
co-simulated. The converter and start-up rows are from the sign-off run of
2026-12-20 (`signoff run signoff/feldspar_fold.toml`) on the design committed
with this table. The residual offset sigmas are from the `.ci/run` of the
same day on a clean clone, after the offset bench's staircase was widened to
+-25 mV. The worst corner is given.

| Row | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Missing codes, 288-cycle ramp | 0 | 0 | all | schematic, ramp | met |
| Largest code error on the ramp | 1 LSB | 1 LSB | all | schematic, ramp | met |
| Calibration after reset release | 128 cycles | 54 cycles | all | schematic, ramp | met |
| Code error, 50 mVpp ripple on vdd, 1.62 V | 1 LSB | 0 LSB | all | schematic, ripple | met |
| Code error, 50 mVpp ripple on vss, 1.62 V | 1 LSB | 0 LSB | all | schematic, ripple | met |
| SNDR, 47.66 MHz, 128 samples | 33 dB | 34.0 dB | tt only | schematic, sine | met |
| Power at 100 MS/s, logic included | 15 mW | 11.1 mW | tt only | schematic, sine (8.80 mW analog, 2.29 mW logic from OpenSTA) | met |
| Bias settled after the supply ramp | 1000 ns | 0 ns | all | schematic, startup | met |
| Residual offset sigma after trim | 4 mV | 8.80 mV | ff_hot | schematic, offset (tt 2.31, ss_cold 3.39) | pending |
| Raw offset sigma | none | 7.44 mV | ff_hot | schematic, offset | reported |
| Trim step (project row) | 2.5 to 3.0 mV | 2.74 to 2.78 mV | all | schematic, offset | met |
| Trim range (project row) | 40 mV | 42.5 mV | ff_hot | schematic, offset | met |
| Bias current (project rows) | 10 to 60 uA | 16.1 to 26.3 uA | ss_cold, ff_hot | schematic, converter benches | met |
| Model SNDR, DNL and agreement | 33 dB, 0.5 LSB, 2 dB | not built | | model | pending |
| Logic bench, reset test, slack, routing | | not built | | logic, flow | pending |
| fold_core DRC (KLayout and Magic) and LVS | 0 markers, matched | 0, matched | | layout, fold_core | met |
| End fold slope ratio, drawn fold_core | 0.9 | not run | | extracted layout, fold | pending |

fold_core is the only cell drawn so far (doc/fold_core_layout.rst). Its
layout covers 22,347 um2 and carries 920 fF of extracted wiring
capacitance, from `signoff run signoff/fold_core.toml` on the layout of
the same commit.

The offset bench drives the comparator through 5 kOhm per side, more than
the 1.3 to 3 kOhm that the fold network presents since its interpolation
segments were cut to 1 kOhm. With 2 kOhm the step reads 2.08 mV and the range
32 mV at ff_hot (8 samples), so the trim rows above are optimistic there.
This is listed in signoff/pending and doc/failures.

Power counts the supply and both reference sources over the sine record,
plus the logic's power from OpenSTA on the Yosys netlist in sky130_fd_sc_hd
at 100 MHz. Its activities are 0.5 on the comparator inputs and their
capture registers and 0.1 on every other register. The code widths of the
ramp's end codes 1 and 62 lie between 0.91 and 1.36 LSB.

![Spectrum of the sine bench](doc/img/sine_spectrum.png)

![Ramp codes and errors](doc/img/ramp_transfer.png)

The plots are written by doc/plots.py from the typical-corner runs of the
sign-off run.

### Power-up

`make powerup` runs benches/powerup.sp at the three locked corners from
corners/powerup.toml. The supply ramps from 0 to vdd in 1 us through the
bench's 1 Ohm, rst_n is released 1 us after vdd reaches 1.62 V, and
fold_logic runs its trim search. Sixteen conversions at the centre of code
20 follow, 70 cycles after release, and sixteen at the centre of code 44.
The figures come from the schematic netlists with fold_logic co-simulated.

| Corner | Calibration after release | Bias current | Worst code error | Codes read | CPU minutes |
|---|---|---|---|---|---|
| tt | 54 cycles | 20.8 uA | 0 LSB | 20, 44 | 34.6 |
| ss_cold | 54 cycles | 16.1 uA | 0 LSB | 20, 44 | 31.9 |
| ff_hot | 54 cycles | 26.2 uA | 0 LSB | 20, 44 | 32.8 |

The tt row is from `signoff sim corners/powerup.toml powerup --corner tt`,
the other two from the script behind `make powerup`, one corner a run. All
three ran on the design of commit 1e6c62f, before the bias reference of
eight unit diodes, the comparator tail of 10.4 um, the encoder changes in
fold_logic and the restored trtol were merged, and have not been run again
since. The bias column is the reference's whole supply current, as the post
script read it then.

### Crossed corners

`make crossed` runs each block's shortest bench once at corners outside the
locked three, from corners/crossed.toml. ss_cold_low_rc is ss at -40 C and
1.62 V with resistors and capacitors low, ff_hot_low_vdd is ff at 85 C and
1.62 V with them high, and sf and fs are at 27 C and 1.80 V with the kit's
nominal resistors and capacitors. The figures come from the schematic
netlists without mismatch, from one run of `make crossed` on the design
committed with this table (22 runs, none failed, 15.7 CPU minutes). Figures
outside a project row's bounds are marked with an asterisk.

| Figure | ss_cold_low_rc | ff_hot_low_vdd | sf | fs |
|---|---|---|---|---|
| Fine comparator raw offset (mV) | 0.06 | -0.01 | -0.04 | 0.04 |
| Residual after the trim search, +-1.5 mV (mV) | 3.69* (code 17) | 0.01 | -0.04 | 0.04 |
| Trim step, 2.5 to 3.0 mV (mV) | 4.25* | 2.63 | 3.57* | 2.62 |
| Trim range, 40 mV (mV) | 65.8 | 40.8 | 55.4 | 40.6 |
| Coarse trip point (mV) | 0.17 | 0.15 | 0.59 | 0.22 |
| Coarse hysteresis (mV) | 36.3 | 48.7 | 83.6 | 53.0 |
| Coarse clock-to-q, 10 mV past the trip (ps) | 527 | 300 | 338 | 286 |
| Coarse clock-to-q, 250 mV (ps) | 301 | 213 | 203 | 213 |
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
(doc/failures/trim_crossed_corners.rst), and the hysteresis comes from the
output latch's load on the StrongARM (doc/failures/coarse_hysteresis.rst).
The front-end and fold benches run with the schematic of fold_core. For
comparison, the same benches at tt give 68 mV of coarse hysteresis and
301 ps, a largest front-end transition error of 0.32 LSB, and on the fold
bench's fast triangle a largest transition error of 2.68 LSB with an end
fold slope ratio of 0.998, so the fold bench's transition errors above
bracket the typical one.

## 3. Building and testing

`make` and `make test` do all the set-up and work on a fresh machine with
the tools listed below. The other two targets are not part of CI.

| Command | What it does |
|---|---|
| `make` | checks the tools, installs the Python packages, netlists every cell, draws fold_core, builds the co-simulated logic and its power figure, and runs the converter's sine bench at the typical corner, printing SNDR and power |
| `make test` | builds everything from source, runs the pytest measurement tests, then `signoff run` on each configuration in signoff/ |
| `make powerup` | runs the power-up bench at the three locked corners from corners/powerup.toml, two at a time, outside CI |
| `make crossed` | runs the block benches at the crossed corners of corners/crossed.toml, two at a time, outside CI |

Both run targets start every run even after a failure, print what each run
printed with its CPU minutes (kept in build/powerup/summary.md and
build/crossed/summary.md), and fail at the end if any run failed.

`.ci/run` calls `make test` with a scratch HOME when HOME is empty or unset.

Required tools: xschem, ngspice 45 with XSPICE and its vlnggen script,
Verilator, Icarus Verilog, Yosys with read_slang, OpenSTA (sta), Magic,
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
of its name.

The converter's verdict today is SIGNOFF OPEN. The pending rows are the
residual offset at ff_hot, the model, the logic bench and flow, the logic
fault and the model-moving circuit fault. The planted circuit fault
(tests/faults/trim_steering_swapped.patch, the trim DAC steering swapped) is
caught by the trim_range row.

fold_core's verdict is SIGNOFF OPEN as well. DRC, LVS and extraction pass,
and the planted layout fault (tests/faults/input_drains_crossed.patch, the
input units' drains wired A B A B) is caught by lvs. The end_fold_slope row
is pending until the fold bench is in the configuration.

## 5. Simulation time

Each converter bench runs the whole macro, about 1,060 MOS, with tmax at
0.2 ns and KLU. The table gives the run times of the sign-off run of
2026-12-20, eight runs at once on eight cores. Each converter bench's minutes
are set to twice its ss_cold time (the sine runs at tt only, so twice its tt
time).

| Bench | Cycles | Slowest corner | Seconds a cycle | Core-minutes a run | minutes |
|---|---|---|---|---|---|
| ramp | 372 | tt | 5.1 | 31.4 | 60 |
| ripple | 339 | tt | 4.7 | 26.7 | 52 |
| sine | 211 | tt | 5.7 | 20.1 | 40 |
| offset | 39 bisection runs of 5 cycles, then 162 cycles | ss_cold | | about 1 | 10 |
| startup | 8 us transient | all | | under 0.1 | 5 |

The whole sign-off run took 35 minutes of wall time and 271 core-minutes,
with the staircase of the offset bench at +-10 mV. `.ci/run` on a clean clone
with an empty HOME, the +-25 mV staircase included, took 40.7 minutes of wall
time and 298 core-minutes.

## 6. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | review findings of the plan, with their fixes and covering runs |
| doc/fold_core_layout.rst | floorplan and results of the drawn fold_core |
| doc/failures/ | one note for each design failure met, with its cause and fix |
