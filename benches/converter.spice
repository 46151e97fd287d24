* ---------------------------------------------------------------------------
* converter.spice          macro, pins and sources of converter benches
* ---------------------------------------------------------------------------

.include spice/fold_frontend.spice
.include spice/feldspar_fold.spice

xdut vinp vinn vrefp vrefn clk rst_n code5 code4 code3 code2 code1 code0
+ cal_done vdd vss feldspar_fold

* references, clock and reset, released at rst_release from each deck
vrefp_src vrefp_s 0 1.25
vrefn_src vrefn_s 0 0.75
rrefp     vrefp_s vrefp 1
rrefn     vrefn_s vrefn 1
vclk_src  clk_s   0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk      clk_s   clk 50
vrst      rst_n   0 pwl(0 0 {rst_release} 0 {rst_release + 0.1n} {vdd})

* input and supply impedances, sources in each deck
rinp vinp_s vinp 50
rinn vinn_s vinn 50
rsup vdd_s  vdd  1
rgnd vss_s  vss  1

.option klu
