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

RESULTS

## 3. Building and testing

Two commands do all the set-up and work on a fresh machine with the tools
listed below:

| Command | What it does |
|---|---|
| `make` | checks the tools, installs the Python packages, netlists every cell, builds the co-simulated logic and its power figure, and runs the converter's sine bench at the typical corner, printing SNDR and power |
| `make test` | builds everything from source, runs the pytest measurement tests, then `signoff run` on each configuration in signoff/ |

`.ci/run` calls `make test` with a scratch HOME when HOME is empty or unset.

Required tools: xschem, ngspice 45 with XSPICE and vlnggen, Verilator, Icarus
Verilog, Yosys with read_slang, OpenSTA (sta), Python 3 with numpy and
pytest, and `signoff`.

## 4. Sign-off

`signoff` is the project's sign-off tool and is required. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason. The
configuration is signoff/feldspar_fold.toml, which includes the locked limits
in signoff/feldspar_fold.limits.toml.

SIGNOFF

## 5. Simulation time

RUNTIME

## 6. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | review findings of the plan, with their fixes and covering runs |
| doc/failures/ | one note for each design failure met, with its cause and fix |
