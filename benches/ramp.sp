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
+ v(xdut.f0p) v(xdut.f0n) v(xdut.f1p) v(xdut.f1n) v(xdut.f2p) v(xdut.f2n) v(xdut.f3p) v(xdut.f3n) v(xdut.f4p) v(xdut.f4n) v(xdut.f5p) v(xdut.f5n) v(xdut.f6p) v(xdut.f6n) v(xdut.f7p) v(xdut.f7n)
+ v(xdut.f8p) v(xdut.f8n) v(xdut.f9p) v(xdut.f9n) v(xdut.f10p) v(xdut.f10n) v(xdut.f11p) v(xdut.f11n) v(xdut.f12p) v(xdut.f12n) v(xdut.f13p) v(xdut.f13n) v(xdut.f14p) v(xdut.f14n) v(xdut.f15p) v(xdut.f15n)

.control
* ngspice cuts trtol to 1 for the whole circuit when it holds an XSPICE
* device; the usual 7 halves the time points.
set xtrtol=7
tran 0.25n 3720n 0 0.2n
linearize v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)
+ v(xdut.f0p) v(xdut.f0n) v(xdut.f1p) v(xdut.f1n) v(xdut.f2p) v(xdut.f2n) v(xdut.f3p) v(xdut.f3n) v(xdut.f4p) v(xdut.f4n) v(xdut.f5p) v(xdut.f5n) v(xdut.f6p) v(xdut.f6n) v(xdut.f7p) v(xdut.f7n)
+ v(xdut.f8p) v(xdut.f8n) v(xdut.f9p) v(xdut.f9n) v(xdut.f10p) v(xdut.f10n) v(xdut.f11p) v(xdut.f11n) v(xdut.f12p) v(xdut.f12n) v(xdut.f13p) v(xdut.f13n) v(xdut.f14p) v(xdut.f14n) v(xdut.f15p) v(xdut.f15n)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vinp) v(vinn) v(vrefp) v(vrefn) v(clk) v(rst_n) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xdut.vbias_meter)
+ v(xdut.f0p) v(xdut.f0n) v(xdut.f1p) v(xdut.f1n) v(xdut.f2p) v(xdut.f2n) v(xdut.f3p) v(xdut.f3n) v(xdut.f4p) v(xdut.f4n) v(xdut.f5p) v(xdut.f5n) v(xdut.f6p) v(xdut.f6n) v(xdut.f7p) v(xdut.f7n)
+ v(xdut.f8p) v(xdut.f8n) v(xdut.f9p) v(xdut.f9n) v(xdut.f10p) v(xdut.f10n) v(xdut.f11p) v(xdut.f11n) v(xdut.f12p) v(xdut.f12n) v(xdut.f13p) v(xdut.f13n) v(xdut.f14p) v(xdut.f14n) v(xdut.f15p) v(xdut.f15n)
.endc

.end
