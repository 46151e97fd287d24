* feldspar_fold power-up bench

* ---------------------------------------------------------------------------
* powerup.sp               supply ramp, reset, trim search and conversions
* ---------------------------------------------------------------------------

* The supply ramps in 1 us, which keeps the run near 300 cycles. Reset
* release follows the ramp by rule (1 us after vdd reaches 1.62 V), so a
* slower ramp moves the whole sequence later without changing it as long as
* the ramp has ended by release. At 1.98 V a ramp longer than 5.5 us is still
* rising during the trim search, which this bench does not cover.
.param ramp_time   = 1u
.param vdd_min     = 1.62
.param rst_release = {ramp_time * vdd_min / vdd + 1u}
.include benches/converter.spice

* ---------------------------------------------------------------------------
* Supply and input
* ---------------------------------------------------------------------------
* The input sits at the centre of code 20 (-11.5 LSB) through the trim
* search and the first 16 conversions, then at the centre of code 44
* (+12.5 LSB). The post script reads both sets of conversions relative to
* reset release.
.param input_step = {rst_release + 862n}

vsup     vdd_s  0 pwl(0 0 {ramp_time} {vdd})
vgnd     vss_s  0 0
vinp_src vinp_s 0 pwl(0 0.91015625 {input_step} 0.91015625 {input_step + 1n} 1.09765625)
vinn_src vinn_s 0 pwl(0 1.08984375 {input_step} 1.08984375 {input_step + 1n} 0.90234375)

.csparam stop_time = {rst_release + 1080n}

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter) v(vdd)

.control
* ngspice cuts trtol to 1 for the whole circuit when it holds an XSPICE
* device; the usual 7 halves the time points.
set xtrtol=7
tran 0.25n $&stop_time 0 0.2n
linearize v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter) v(vdd)
.endc

.end
