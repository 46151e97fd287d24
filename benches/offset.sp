* feldspar_fold fine comparator offset and trim bench

* ---------------------------------------------------------------------------
* offset.sp                raw offset, trim step and residual after search
* ---------------------------------------------------------------------------
* One fine comparator with its trim DAC, the bias, the clock buffer and
* fold_logic, co-simulated through d_cosim. The logic is built with Verilator
* for this bench: an Icarus instance runs once per deck, and the bisections
* restart the transient. First, with rst_n held low, bisections of a DC input
* find the trip point at the reset trim code (16), and at codes 0 and 31
* forced by the bench harness. Then one transient releases rst_n, runs the
* trim search, and climbs a fine staircase for the residual offset.

.param vin=0 fold_cm=1.17 release=0 force=0 fb4=0 fb3=0 fb2=0 fb1=0 fb0=0

* supplies and clock
vsup  vdd_s 0 {vdd}
rsup  vdd_s vdd 1
vgnd  vss   0 0
vclk_src clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk  clk_s clk 50

* comparator 0 with its bias and clock buffer
xbias  nbias vdd vss bias
xclock clk ck vdd vss clock_buffer
xcmp   inp inn vcm ck cal t4 t3 t2 t1 t0 q nbias vdd vss comparator

* input through the interpolation network's impedance, and the fold common
* mode through the resistance of its divider
vinp_src inp_dc 0 {fold_cm + vin/2}
vinn_src inn_dc 0 {fold_cm - vin/2}
rinp     inp_s  inp 5k
rinn     inn_s  inn 5k
cinp     inp    vss 10f
cinn     inn    vss 10f
vcm_src  vcm_s  0 {fold_cm}
rvcm     vcm_s  vcm 20k

* after the search the input rises from -25 mV to +25 mV over 100 cycles,
* 0.5 mV a sample
vstair_p inp_s  inp_dc pwl(0 0 600n 0 600.1n -12.5m 1600n 12.5m)
vstair_n inn_dc inn_s  pwl(0 0 600n 0 600.1n -12.5m 1600n 12.5m)

* Forced trim code, a level 0 or vdd each. The levels step up at 1 ns
* because d_cosim resends an output only when it changes, and reset returns
* the bridge outputs to 0.
vforce force 0 pwl(0 0 1n 0 1.05n {force*vdd})
vfb4   fb4   0 pwl(0 0 1n 0 1.05n {fb4*vdd})
vfb3   fb3   0 pwl(0 0 1n 0 1.05n {fb3*vdd})
vfb2   fb2   0 pwl(0 0 1n 0 1.05n {fb2*vdd})
vfb1   fb1   0 pwl(0 0 1n 0 1.05n {fb1*vdd})
vfb0   fb0   0 pwl(0 0 1n 0 1.05n {fb0*vdd})

* reset: held low through the bisections, released at 20 ns for the search
vrst   rst_n 0 pwl(0 0 20n 0 20.1n {release*vdd})

* logic, co-simulated: fold_logic with comparator 0's decision
alogic_in [rst_n ck force fb4 fb3 fb2 fb1 fb0 q]
+ [d_rst_n d_ck d_force d_fb4 d_fb3 d_fb2 d_fb1 d_fb0 d_q] logic_in
alogic [d_rst_n d_ck d_force d_fb4 d_fb3 d_fb2 d_fb1 d_fb0 d_q]
+ [d_cal_done d_cal d_t4 d_t3 d_t2 d_t1 d_t0] harness
alogic_out [d_cal_done d_cal d_t4 d_t3 d_t2 d_t1 d_t0]
+ [cal_done cal t4 t3 t2 t1 t0] logic_out

.model logic_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model harness d_cosim simulation="$ROOT/build/logic/offset_harness.so"

.save v(q) v(inp) v(inn) v(cal_done) v(clk)

.control
set wr_singlescale
set wr_vecnames

* trip points at the reset code 16, and at codes 0 and 31, each by 13
* bisections of the DC input over +-80 mV, q read before the falling edges of
* cycles 2 to 4
set point = 0
while $point < 3
  if $point = 1
    alterparam force = 1
  end
  if $point = 2
    alterparam fb4 = 1
    alterparam fb3 = 1
    alterparam fb2 = 1
    alterparam fb1 = 1
    alterparam fb0 = 1
  end
  set low = -0.08
  set high = 0.08
  set step = 0
  while $step < 13
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vin = $middle
    reset
    tran 0.1n 50n 0 0.2n
    meas tran q1 find v(q) at=29.8n
    meas tran q2 find v(q) at=39.8n
    meas tran q3 find v(q) at=49.8n
    let votes = (q1 gt 0.9) + (q2 gt 0.9) + (q3 gt 0.9)
    if votes ge 2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let trip = ($low + $high) / 2
  echo "trip_$point = $&trip"
  let next = $point + 1
  set point = "$&next"
end

* residual: reset released, the search, then the staircase
alterparam force = 0
alterparam fb4 = 0
alterparam fb3 = 0
alterparam fb2 = 0
alterparam fb1 = 0
alterparam fb0 = 0
alterparam vin = 0
alterparam release = 1
reset
tran 0.1n 1620n 0 0.2n
linearize v(q) v(inp) v(inn) v(cal_done) v(clk)
wrdata offset_stair.dat v(q) v(inp) v(inn) v(cal_done) v(clk)
.endc

.end
