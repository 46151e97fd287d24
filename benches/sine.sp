* feldspar_fold sine bench

* ---------------------------------------------------------------------------
* sine.sp                  SNDR and power at 61/128 of the clock
* ---------------------------------------------------------------------------

.param rst_release = 200n
.include benches/converter.spice

* -0.5 dBFS at 47.65625 MHz, started before the record so it is settled
vsup     vdd_s  0 {vdd}
vgnd     vss_s  0 0
vinp_src vinp_s 0 sin(1.0  0.23600 47.65625meg 700n)
vinn_src vinn_s 0 sin(1.0 -0.23600 47.65625meg 700n)

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter) v(vdd_s) v(vrefp_s) v(vrefn_s) i(vsup) i(vrefp_src) i(vrefn_src)

.control
* ngspice cuts trtol to 1 for the whole circuit when it holds an XSPICE
* device; the usual 7 halves the time points.
set xtrtol=7
tran 0.25n 2110n 0 0.2n
linearize v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter) v(vdd_s) v(vrefp_s) v(vrefn_s) i(vsup) i(vrefp_src) i(vrefn_src)
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter) v(vdd_s) v(vrefp_s) v(vrefn_s) i(vsup) i(vrefp_src) i(vrefn_src)
.endc

.end
