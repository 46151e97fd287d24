* ---------------------------------------------------------------------------
* feldspar_fold.spice      6-bit folding and interpolating ADC macro
* ---------------------------------------------------------------------------

.subckt feldspar_fold vinp vinn vrefp vrefn clk rst_n code5 code4 code3 code2 code1 code0
+ cal_done vdd vss

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------

xfront vinp vinn vrefp vrefn
+ f0p f0n f1p f1n f2p f2n f3p f3n f4p f4n f5p f5n f6p f6n f7p f7n
+ f8p f8n f9p f9n f10p f10n f11p f11n f12p f12n f13p f13n f14p f14n f15p f15n
+ vcm c0p c0n c1p c1n c2p c2n nbias vdd vss fold_frontend

* bias reference, metered
* vbias_meter is a 0 V ammeter so every converter bench can print the bias
* current and fail a bias that never started.
vbias_meter vdd bias_vdd dc 0
xbias nbias bias_vdd vss bias

* clock tree
xclock clk ck vdd vss clock_buffer

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------

xfine0  f0p f0n vcm ck cal t0_4 t0_3 t0_2 t0_1 t0_0 q0 nbias vdd vss comparator
xfine1  f1p f1n vcm ck cal t1_4 t1_3 t1_2 t1_1 t1_0 q1 nbias vdd vss comparator
xfine2  f2p f2n vcm ck cal t2_4 t2_3 t2_2 t2_1 t2_0 q2 nbias vdd vss comparator
xfine3  f3p f3n vcm ck cal t3_4 t3_3 t3_2 t3_1 t3_0 q3 nbias vdd vss comparator
xfine4  f4p f4n vcm ck cal t4_4 t4_3 t4_2 t4_1 t4_0 q4 nbias vdd vss comparator
xfine5  f5p f5n vcm ck cal t5_4 t5_3 t5_2 t5_1 t5_0 q5 nbias vdd vss comparator
xfine6  f6p f6n vcm ck cal t6_4 t6_3 t6_2 t6_1 t6_0 q6 nbias vdd vss comparator
xfine7  f7p f7n vcm ck cal t7_4 t7_3 t7_2 t7_1 t7_0 q7 nbias vdd vss comparator
xfine8  f8p f8n vcm ck cal t8_4 t8_3 t8_2 t8_1 t8_0 q8 nbias vdd vss comparator
xfine9  f9p f9n vcm ck cal t9_4 t9_3 t9_2 t9_1 t9_0 q9 nbias vdd vss comparator
xfine10 f10p f10n vcm ck cal t10_4 t10_3 t10_2 t10_1 t10_0 q10 nbias vdd vss comparator
xfine11 f11p f11n vcm ck cal t11_4 t11_3 t11_2 t11_1 t11_0 q11 nbias vdd vss comparator
xfine12 f12p f12n vcm ck cal t12_4 t12_3 t12_2 t12_1 t12_0 q12 nbias vdd vss comparator
xfine13 f13p f13n vcm ck cal t13_4 t13_3 t13_2 t13_1 t13_0 q13 nbias vdd vss comparator
xfine14 f14p f14n vcm ck cal t14_4 t14_3 t14_2 t14_1 t14_0 q14 nbias vdd vss comparator
xfine15 f15p f15n vcm ck cal t15_4 t15_3 t15_2 t15_1 t15_0 q15 nbias vdd vss comparator

xcoarse0 c0p c0n ck qc0 vdd vss coarse_comparator
xcoarse1 c1p c1n ck qc1 vdd vss coarse_comparator
xcoarse2 c2p c2n ck qc2 vdd vss coarse_comparator

* ---------------------------------------------------------------------------
* Logic, co-simulated
* ---------------------------------------------------------------------------

* fold_logic runs in a Verilator build loaded by d_cosim. The bridges stand
* for the standard-cell pins: inputs switch at half of 1.8 V and outputs
* swing between 0 and vdd with 50 ps edges, so the 1 ns XSPICE defaults
* never set the timing.
alogic_in [rst_n ck qc2 qc1 qc0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_rst_n d_ck d_qc2 d_qc1 d_qc0
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
alogic [d_rst_n d_ck d_qc2 d_qc1 d_qc0
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done d_cal
+ d_t15_4 d_t15_3 d_t15_2 d_t15_1 d_t15_0 d_t14_4 d_t14_3 d_t14_2 d_t14_1 d_t14_0
+ d_t13_4 d_t13_3 d_t13_2 d_t13_1 d_t13_0 d_t12_4 d_t12_3 d_t12_2 d_t12_1 d_t12_0
+ d_t11_4 d_t11_3 d_t11_2 d_t11_1 d_t11_0 d_t10_4 d_t10_3 d_t10_2 d_t10_1 d_t10_0
+ d_t9_4 d_t9_3 d_t9_2 d_t9_1 d_t9_0 d_t8_4 d_t8_3 d_t8_2 d_t8_1 d_t8_0
+ d_t7_4 d_t7_3 d_t7_2 d_t7_1 d_t7_0 d_t6_4 d_t6_3 d_t6_2 d_t6_1 d_t6_0
+ d_t5_4 d_t5_3 d_t5_2 d_t5_1 d_t5_0 d_t4_4 d_t4_3 d_t4_2 d_t4_1 d_t4_0
+ d_t3_4 d_t3_3 d_t3_2 d_t3_1 d_t3_0 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0
+ ] fold_logic
alogic_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done d_cal
+ d_t15_4 d_t15_3 d_t15_2 d_t15_1 d_t15_0 d_t14_4 d_t14_3 d_t14_2 d_t14_1 d_t14_0
+ d_t13_4 d_t13_3 d_t13_2 d_t13_1 d_t13_0 d_t12_4 d_t12_3 d_t12_2 d_t12_1 d_t12_0
+ d_t11_4 d_t11_3 d_t11_2 d_t11_1 d_t11_0 d_t10_4 d_t10_3 d_t10_2 d_t10_1 d_t10_0
+ d_t9_4 d_t9_3 d_t9_2 d_t9_1 d_t9_0 d_t8_4 d_t8_3 d_t8_2 d_t8_1 d_t8_0
+ d_t7_4 d_t7_3 d_t7_2 d_t7_1 d_t7_0 d_t6_4 d_t6_3 d_t6_2 d_t6_1 d_t6_0
+ d_t5_4 d_t5_3 d_t5_2 d_t5_1 d_t5_0 d_t4_4 d_t4_3 d_t4_2 d_t4_1 d_t4_0
+ d_t3_4 d_t3_3 d_t3_2 d_t3_1 d_t3_0 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0
+ ] [code5 code4 code3 code2 code1 code0 cal_done cal
+ t15_4 t15_3 t15_2 t15_1 t15_0 t14_4 t14_3 t14_2 t14_1 t14_0
+ t13_4 t13_3 t13_2 t13_1 t13_0 t12_4 t12_3 t12_2 t12_1 t12_0
+ t11_4 t11_3 t11_2 t11_1 t11_0 t10_4 t10_3 t10_2 t10_1 t10_0
+ t9_4 t9_3 t9_2 t9_1 t9_0 t8_4 t8_3 t8_2 t8_1 t8_0
+ t7_4 t7_3 t7_2 t7_1 t7_0 t6_4 t6_3 t6_2 t6_1 t6_0
+ t5_4 t5_3 t5_2 t5_1 t5_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ t3_4 t3_3 t3_2 t3_1 t3_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ t1_4 t1_3 t1_2 t1_1 t1_0 t0_4 t0_3 t0_2 t0_1 t0_0
+ ] logic_out

.model logic_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model fold_logic d_cosim simulation="$ROOT/build/logic/fold_logic_cosim.so"

* ---------------------------------------------------------------------------
* Supply decoupling
* ---------------------------------------------------------------------------

* 8 x 30 x 30 um of MIM, about 15 pF, spread along the comparator row
xdecap0 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* wire-load estimates, clock spine to 19 comparators (about 600 um)
cwire_ck ck vss 120f

.ends feldspar_fold
