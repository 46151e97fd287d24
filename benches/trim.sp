* feldspar_fold fine comparator trim DAC bench

* ---------------------------------------------------------------------------
* trim.sp                  trim step and range of one fine comparator
* ---------------------------------------------------------------------------
* The comparator of the offset bench, with the harness finding its trip point
* at the reset trim code (16) and at codes 0 and 31 forced.

.param ends=1
.include benches/comparator_bench.spice

.save v(vdiff) v(valid) v(clk)

.control
tran 0.1n 460n 0 0.5n
linearize v(vdiff) v(valid) v(clk)
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(vdiff) v(valid) v(clk)
.endc

.end
