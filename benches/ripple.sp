* feldspar_fold supply and ground ripple bench

* ---------------------------------------------------------------------------
* ripple.sp                mid-scale code under supply and ground ripple
* ---------------------------------------------------------------------------

.param rst_release = 200n
.include benches/converter.spice

* 50 mVpp square ripple with 1 ns edges, on vdd from 800 ns and on vss from
* 2080 ns, 128 cycles each. Its period is 80.625 ns rather than 80 ns, so the
* edges slip 0.625 ns every eight clock cycles and visit the whole clock
* period, the comparator decision included, within each record.
vripple  ripple 0 pulse(-0.025 0.025 800n 1n 1n 39.3125n 80.625n)
bsup     vdd_s  0 v = {vdd} + ((time >= 800n && time < 2080n) ? v(ripple) : 0)
bgnd     vss_s  0 v = (time >= 2080n && time < 3360n) ? v(ripple) : 0

* input at the centre of code 32 (x = +0.5 LSB)
vinp_src vinp_s 0 1.00390625
vinn_src vinn_s 0 0.99609375

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)

.control
* ngspice cuts trtol to 1 for the whole circuit when it holds an XSPICE
* device; the usual 7 halves the time points.
set xtrtol=7
tran 0.25n 3390n 0 0.2n
linearize v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)
.endc

.end
