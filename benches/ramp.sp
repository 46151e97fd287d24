* feldspar_fold ramp bench

* ---------------------------------------------------------------------------
* ramp.sp                  missing codes and transfer error on a slow ramp
* ---------------------------------------------------------------------------

.param rst_release = 200n
.include benches/converter.spice

* supply, and the input held at -1.05 FS through the trim search
vsup     vdd_s  0 {vdd}
vgnd     vss_s  0 0
vinp_src vinp_s 0 pwl(0 0.7375 800n 0.7375 3680n 1.2625)
vinn_src vinn_s 0 pwl(0 1.2625 800n 1.2625 3680n 0.7375)

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)

.control
* ngspice cuts trtol to 1 for the whole circuit when it holds an XSPICE
* device; the usual 7 halves the time points.
set xtrtol=7
tran 0.25n 3720n 0 0.2n
linearize v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)
.endc

.end
