* ---------------------------------------------------------------------------
* comparator_bench.spice   one fine comparator in its converter surroundings
* ---------------------------------------------------------------------------

.param rsrc=3.1k

* supplies and clock
vsup  vdd_s 0 {vdd}
rsup  vdd_s vdd 1
vgnd  vss   0 0
vclk_src clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk  clk_s clk 50
vrst  rst_n 0 pwl(0 0 20n 0 20.1n {vdd})

* d_cosim misses an input that is high from time zero
vends ends  0 pwl(0 0 1n 0 1.05n {ends*vdd})

* comparator 0 with its bias and clock buffer, which also drives the
* clock inputs of the other 18 comparators and the spine
xbias  nbias vdd vss bias
xclock clk ck vdd vss clock_buffer
cck    ck vss 400f
xcmp   inp inn vcm ck cal t4 t3 t2 t1 t0 q nbias vdd vss comparator

* ---------------------------------------------------------------------------
* Fold network seen by the comparator
* ---------------------------------------------------------------------------
* A folder's load with its share of the tail current (four 100 uA pairs and
* two 50 uA end pairs into two loads) sets the fold common mode at each
* corner. The inputs see the fold network's impedance: 3.1k at the four
* folder-direct positions with their delay resistors, 1.5k to 1.7k at the
* interpolated ones. vcm sees this comparator's share of the common-mode
* network, eight 40k taps and sixteen comparators' decoupling.
xload  cm vdd vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xtail  cm nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25
+ ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

binp inp_s 0 v = v(cm) + v(vdiff) / 2
binn inn_s 0 v = v(cm) - v(vdiff) / 2
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}
cinp inp   vss 20f
cinn inn   vss 20f
bvcm vcm_s 0 v = v(cm)
rvcm vcm_s vcm 80k

* input DAC of the harness, 13 bits over +-96 mV differential
bdac vdiff 0 v = 0.192 * ((v(d12)*4096 + v(d11)*2048 + v(d10)*1024 + v(d9)*512
+ + v(d8)*256 + v(d7)*128 + v(d6)*64 + v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4
+ + v(d1)*2 + v(d0)) / ({vdd} * 8192) - 0.5)

* ---------------------------------------------------------------------------
* Logic, co-simulated
* ---------------------------------------------------------------------------
alogic_in [ends rst_n ck q] [d_ends d_rst_n d_ck d_q] logic_in
alogic [d_ends d_rst_n d_ck d_q]
+ [d_valid d_cal_done d_cal d_t4 d_t3 d_t2 d_t1 d_t0
+ d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] harness
alogic_out [d_valid d_cal_done d_cal d_t4 d_t3 d_t2 d_t1 d_t0
+ d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [valid cal_done cal t4 t3 t2 t1 t0
+ d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_out

.model logic_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model harness d_cosim simulation="$ROOT/build/logic/offset_harness.so"

* At the default reltol a decision within about 2 mV of the trip point
* depends on the time step, so the benches tighten it.
.option reltol=1e-4
