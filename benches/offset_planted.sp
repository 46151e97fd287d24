* feldspar_fold fine comparator offset bench with a planted offset

* ---------------------------------------------------------------------------
* offset_planted.sp        offset bench with a planted input-device shift
* ---------------------------------------------------------------------------
* The offset bench with the threshold of input device M1 shifted by plant
* (volts) before the transient, so that the search must leave code 16 and
* the residual shows the trim step to the code it ends on. Run with
* --schematic, which keeps the device names.

.param ends=0 plant=0
.csparam plant = {plant}
.include benches/comparator_bench.spice

.save v(vdiff) v(valid) v(cal_done) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
let base = @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[delvto] = base + plant
tran 0.1n 900n 0 0.5n
linearize v(vdiff) v(valid) v(cal_done) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(vdiff) v(valid) v(cal_done) v(clk) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc

.end
