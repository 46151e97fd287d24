* feldspar_fold trim search landing against the conversion trip point

* ---------------------------------------------------------------------------
* cal_landing.sp           where the cal path balances, in conversion terms
* ---------------------------------------------------------------------------
* Diagnostic run, outside sign-off. At a fixed trim code, a threshold shift
* of one input device (delvto of M1) is bisected until the decision with the
* inputs shorted by the cal switches flips. With that shift left in, the
* trip point through the conversion path is bisected on the DC input. The
* search lands where the cal decision flips, so the second trip point,
* signed as a residual offset, is where conversion sees the search's
* balance point. The trip point at the next code gives the step.
* Decisions are read 60 to 80 ns after start-up. At ss_cold vcm and the
* bias have not settled by then and the bisection is not usable.

.param rsrc=3.1k vin=0 calon=1 code=16

.include benches/comparator_load.spice
vin_src vdiff 0 {vin}

vcal cal 0 pwl(0 0 1n 0 1.05n {calon * vdd})
vt4  t4  0 pwl(0 0 1n 0 1.05n {vdd * floor(code / 16)})
vt3  t3  0 pwl(0 0 1n 0 1.05n {vdd * (floor(code / 8) - 2 * floor(code / 16))})
vt2  t2  0 pwl(0 0 1n 0 1.05n {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vt1  t1  0 pwl(0 0 1n 0 1.05n {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vt0  t0  0 pwl(0 0 1n 0 1.05n {vdd * (code - 2 * floor(code / 2))})

.csparam trim_code = {code}
.save v(q)

.control
set device = @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[delvto]
let base = $device
set base = "$&base"

* cal path: bisect the threshold shift over +-30 mV
alterparam calon = 1
alterparam vin = 0
set low = -0.03
set high = 0.03
set step = 0
while $step < 11
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  reset
  alter $device = $base + $middle
  tran 0.1n 80n 0 0.5n
  meas tran q1 find v(q) at=59.8n
  meas tran q2 find v(q) at=69.8n
  meas tran q3 find v(q) at=79.8n
  let votes = (q1 gt 0.9) + (q2 gt 0.9) + (q3 gt 0.9)
  * a higher M1 threshold pulls the decision towards zero
  if votes ge 2
    set low = $middle
  else
    set high = $middle
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end
let shift = ($low + $high) / 2
set shift = "$&shift"
let shift_mv = 1e3 * $shift
echo "cal_shift_mv = $&shift_mv"

* conversion path with the shift left in, at this code and the next
alterparam calon = 0
let next_code = trim_code + 1
set codes = ( $&trim_code $&next_code )
set index = 0
foreach code $codes
  alterparam code = $code
  set low = -0.04
  set high = 0.04
  set step = 0
  while $step < 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vin = $middle
    reset
    alter $device = $base + $shift
    tran 0.1n 80n 0 0.5n
    meas tran q1 find v(q) at=59.8n
    meas tran q2 find v(q) at=69.8n
    meas tran q3 find v(q) at=79.8n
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
  let trip = -1e3 * ($low + $high) / 2
  echo "residual_code_$index = $&trip"
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
