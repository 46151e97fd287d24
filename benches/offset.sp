* feldspar_fold fine comparator offset and trim bench

* ---------------------------------------------------------------------------
* offset.sp                raw offset, trim step and residual after search
* ---------------------------------------------------------------------------

.param vin=0 fold_cm=1.35 force=0 fb4=0 fb3=0 fb2=0 fb1=0 fb0=0

* supplies and clock
vsup  vdd_s 0 {vdd}
rsup  vdd_s vdd 1
vgnd  vss   0 0
vclk_src clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk  clk_s clk 50
vrst  rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vhold rst_hold 0 0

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

* after the search the input rises from -10 mV to +10 mV over 80 cycles, a
* staircase of 0.25 mV a sample
vstair_p inp_s  inp_dc pwl(0 0 600n 0 600.1n -5m 1400n 5m)
vstair_n inn_dc inn_s  pwl(0 0 600n 0 600.1n -5m 1400n 5m)

* logic, co-simulated; the reset line is switched per phase by the .control
set wr_singlescale
set wr_vecnames

* trip point at the reset trim, at code 0 and at code 31, each by bisection
* of the DC input with q read before the falling edges of cycles 2 to 4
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
    meas tran q1 find v(q) at=29n
    meas tran q2 find v(q) at=39n
    meas tran q3 find v(q) at=49n
    let votes = (q1 > 0.9) + (q2 > 0.9) + (q3 > 0.9)
    if votes >= 2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let trip = ($low + $high) / 2
  echo "trip_$point = $&trip" >> offset_trips.txt
  let next = $point + 1
  set point = "$&next"
end

* residual: the search, then the staircase
alterparam force = 0
alterparam fb4 = 0
alterparam fb3 = 0
alterparam fb2 = 0
alterparam fb1 = 0
alterparam fb0 = 0
alterparam vin = 0
alterparam release = 1
reset
tran 0.1n 1420n 0 0.2n
linearize v(q) v(inp) v(inn) v(cal_done) v(clk)
wrdata offset_stair.dat v(q) v(inp) v(inn) v(cal_done) v(clk)
.endc

.end
