* feldspar_fold fine comparator offset bench

* ---------------------------------------------------------------------------
* offset.sp                raw offset and residual after the trim search
* ---------------------------------------------------------------------------
* One fine comparator with its trim DAC, the bias, the clock buffer and
* fold_logic, co-simulated through d_cosim in a harness built with Verilator.
* In one transient the harness finds the trip point by successive
* approximation of the input at the reset trim code (16), lets fold_logic
* run its search, and finds the trip point again.

.param ends=0
.include benches/comparator_bench.spice

.save v(vdiff) v(valid) v(cal_done) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
tran 0.1n 900n 0 0.5n
linearize v(vdiff) v(valid) v(cal_done) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(vdiff) v(valid) v(cal_done) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc

.end
