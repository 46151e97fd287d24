* feldspar_fold fine comparator trip point at every trim code

* ---------------------------------------------------------------------------
* trim_sweep.sp            trip point against trim code, one transient
* ---------------------------------------------------------------------------
* Diagnostic run, outside sign-off. The comparator of the offset bench, with
* a harness that finds the trip point by successive approximation at each
* trim code from 0 to 31 in turn. The post-processor prints the steps.

.param rsrc=3.1k
.include benches/comparator_load.spice

vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vcal cal   0 0

* input DAC of the harness, 13 bits over +-96 mV differential
bdac vdiff 0 v = 0.192 * ((v(d12)*4096 + v(d11)*2048 + v(d10)*1024 + v(d9)*512
+ + v(d8)*256 + v(d7)*128 + v(d6)*64 + v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4
+ + v(d1)*2 + v(d0)) / ({vdd} * 8192) - 0.5)

* ---------------------------------------------------------------------------
* Harness, co-simulated
* ---------------------------------------------------------------------------
asweep_in [rst_n ck q] [d_rst_n d_ck d_q] sweep_in
asweep [d_rst_n d_ck d_q]
+ [d_valid d_t4 d_t3 d_t2 d_t1 d_t0
+ d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] harness
asweep_out [d_valid d_t4 d_t3 d_t2 d_t1 d_t0
+ d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [valid t4 t3 t2 t1 t0
+ d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] sweep_out

.model sweep_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model sweep_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model harness d_cosim simulation="$ROOT/build/logic/trim_sweep_harness.so"

.save v(vdiff) v(valid) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
tran 0.1n 4960n 0 0.5n
linearize v(vdiff) v(valid) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(vdiff) v(valid) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc

.end
