* feldspar_fold trim codes after the search in the converter

* ---------------------------------------------------------------------------
* converter_trims.sp       trim codes the converter's own search ends on
* ---------------------------------------------------------------------------
* Diagnostic run, outside sign-off. The macro with its input at mid-scale
* runs the power-up search, and each fine comparator's five trim bits are
* read once cal_done has risen.

.param rst_release = 200n
.include benches/converter.spice

vsup     vdd_s  0 {vdd}
vgnd     vss_s  0 0
vinp_src vinp_s 0 1.0
vinn_src vinn_s 0 1.0

.save v(cal_done) v(clk)
+ v(xdut.t0_0) v(xdut.t0_1) v(xdut.t0_2) v(xdut.t0_3) v(xdut.t0_4)
+ v(xdut.t1_0) v(xdut.t1_1) v(xdut.t1_2) v(xdut.t1_3) v(xdut.t1_4)
+ v(xdut.t2_0) v(xdut.t2_1) v(xdut.t2_2) v(xdut.t2_3) v(xdut.t2_4)
+ v(xdut.t3_0) v(xdut.t3_1) v(xdut.t3_2) v(xdut.t3_3) v(xdut.t3_4)
+ v(xdut.t4_0) v(xdut.t4_1) v(xdut.t4_2) v(xdut.t4_3) v(xdut.t4_4)
+ v(xdut.t5_0) v(xdut.t5_1) v(xdut.t5_2) v(xdut.t5_3) v(xdut.t5_4)
+ v(xdut.t6_0) v(xdut.t6_1) v(xdut.t6_2) v(xdut.t6_3) v(xdut.t6_4)
+ v(xdut.t7_0) v(xdut.t7_1) v(xdut.t7_2) v(xdut.t7_3) v(xdut.t7_4)
+ v(xdut.t8_0) v(xdut.t8_1) v(xdut.t8_2) v(xdut.t8_3) v(xdut.t8_4)
+ v(xdut.t9_0) v(xdut.t9_1) v(xdut.t9_2) v(xdut.t9_3) v(xdut.t9_4)
+ v(xdut.t10_0) v(xdut.t10_1) v(xdut.t10_2) v(xdut.t10_3) v(xdut.t10_4)
+ v(xdut.t11_0) v(xdut.t11_1) v(xdut.t11_2) v(xdut.t11_3) v(xdut.t11_4)
+ v(xdut.t12_0) v(xdut.t12_1) v(xdut.t12_2) v(xdut.t12_3) v(xdut.t12_4)
+ v(xdut.t13_0) v(xdut.t13_1) v(xdut.t13_2) v(xdut.t13_3) v(xdut.t13_4)
+ v(xdut.t14_0) v(xdut.t14_1) v(xdut.t14_2) v(xdut.t14_3) v(xdut.t14_4)
+ v(xdut.t15_0) v(xdut.t15_1) v(xdut.t15_2) v(xdut.t15_3) v(xdut.t15_4)

.control
set xtrtol=7
tran 0.25n 760n 0 0.2n
meas tran cal_done_s when v(cal_done)=0.8 rise=1
meas tran t0_0 find v(xdut.t0_0) at=755n
meas tran t0_1 find v(xdut.t0_1) at=755n
meas tran t0_2 find v(xdut.t0_2) at=755n
meas tran t0_3 find v(xdut.t0_3) at=755n
meas tran t0_4 find v(xdut.t0_4) at=755n
meas tran t1_0 find v(xdut.t1_0) at=755n
meas tran t1_1 find v(xdut.t1_1) at=755n
meas tran t1_2 find v(xdut.t1_2) at=755n
meas tran t1_3 find v(xdut.t1_3) at=755n
meas tran t1_4 find v(xdut.t1_4) at=755n
meas tran t2_0 find v(xdut.t2_0) at=755n
meas tran t2_1 find v(xdut.t2_1) at=755n
meas tran t2_2 find v(xdut.t2_2) at=755n
meas tran t2_3 find v(xdut.t2_3) at=755n
meas tran t2_4 find v(xdut.t2_4) at=755n
meas tran t3_0 find v(xdut.t3_0) at=755n
meas tran t3_1 find v(xdut.t3_1) at=755n
meas tran t3_2 find v(xdut.t3_2) at=755n
meas tran t3_3 find v(xdut.t3_3) at=755n
meas tran t3_4 find v(xdut.t3_4) at=755n
meas tran t4_0 find v(xdut.t4_0) at=755n
meas tran t4_1 find v(xdut.t4_1) at=755n
meas tran t4_2 find v(xdut.t4_2) at=755n
meas tran t4_3 find v(xdut.t4_3) at=755n
meas tran t4_4 find v(xdut.t4_4) at=755n
meas tran t5_0 find v(xdut.t5_0) at=755n
meas tran t5_1 find v(xdut.t5_1) at=755n
meas tran t5_2 find v(xdut.t5_2) at=755n
meas tran t5_3 find v(xdut.t5_3) at=755n
meas tran t5_4 find v(xdut.t5_4) at=755n
meas tran t6_0 find v(xdut.t6_0) at=755n
meas tran t6_1 find v(xdut.t6_1) at=755n
meas tran t6_2 find v(xdut.t6_2) at=755n
meas tran t6_3 find v(xdut.t6_3) at=755n
meas tran t6_4 find v(xdut.t6_4) at=755n
meas tran t7_0 find v(xdut.t7_0) at=755n
meas tran t7_1 find v(xdut.t7_1) at=755n
meas tran t7_2 find v(xdut.t7_2) at=755n
meas tran t7_3 find v(xdut.t7_3) at=755n
meas tran t7_4 find v(xdut.t7_4) at=755n
meas tran t8_0 find v(xdut.t8_0) at=755n
meas tran t8_1 find v(xdut.t8_1) at=755n
meas tran t8_2 find v(xdut.t8_2) at=755n
meas tran t8_3 find v(xdut.t8_3) at=755n
meas tran t8_4 find v(xdut.t8_4) at=755n
meas tran t9_0 find v(xdut.t9_0) at=755n
meas tran t9_1 find v(xdut.t9_1) at=755n
meas tran t9_2 find v(xdut.t9_2) at=755n
meas tran t9_3 find v(xdut.t9_3) at=755n
meas tran t9_4 find v(xdut.t9_4) at=755n
meas tran t10_0 find v(xdut.t10_0) at=755n
meas tran t10_1 find v(xdut.t10_1) at=755n
meas tran t10_2 find v(xdut.t10_2) at=755n
meas tran t10_3 find v(xdut.t10_3) at=755n
meas tran t10_4 find v(xdut.t10_4) at=755n
meas tran t11_0 find v(xdut.t11_0) at=755n
meas tran t11_1 find v(xdut.t11_1) at=755n
meas tran t11_2 find v(xdut.t11_2) at=755n
meas tran t11_3 find v(xdut.t11_3) at=755n
meas tran t11_4 find v(xdut.t11_4) at=755n
meas tran t12_0 find v(xdut.t12_0) at=755n
meas tran t12_1 find v(xdut.t12_1) at=755n
meas tran t12_2 find v(xdut.t12_2) at=755n
meas tran t12_3 find v(xdut.t12_3) at=755n
meas tran t12_4 find v(xdut.t12_4) at=755n
meas tran t13_0 find v(xdut.t13_0) at=755n
meas tran t13_1 find v(xdut.t13_1) at=755n
meas tran t13_2 find v(xdut.t13_2) at=755n
meas tran t13_3 find v(xdut.t13_3) at=755n
meas tran t13_4 find v(xdut.t13_4) at=755n
meas tran t14_0 find v(xdut.t14_0) at=755n
meas tran t14_1 find v(xdut.t14_1) at=755n
meas tran t14_2 find v(xdut.t14_2) at=755n
meas tran t14_3 find v(xdut.t14_3) at=755n
meas tran t14_4 find v(xdut.t14_4) at=755n
meas tran t15_0 find v(xdut.t15_0) at=755n
meas tran t15_1 find v(xdut.t15_1) at=755n
meas tran t15_2 find v(xdut.t15_2) at=755n
meas tran t15_3 find v(xdut.t15_3) at=755n
meas tran t15_4 find v(xdut.t15_4) at=755n
.endc

.end
