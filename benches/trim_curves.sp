* feldspar_fold fine comparator trip point against trim code

* ---------------------------------------------------------------------------
* trim_curves.sp           trip point over the 32 trim codes, both paths
* ---------------------------------------------------------------------------
* Diagnostic run, outside sign-off. For every trim code the comparator's
* trip point through the conversion path is found by bisection of the DC
* input, and its decision with the inputs shorted by the cal switches is
* read. The trim code and cal come from bench sources, not from fold_logic.
* For one mismatch sample, ngspice runs it with the model, seed and cell
* lines of that sample's offset run placed above it.

.param rsrc=3.1k vin=0 calon=0 b4=1 b3=0 b2=0 b1=0 b0=0

.include benches/comparator_load.spice
vin_src vdiff 0 {vin}

* trim code and cal, bench levels with real edges
vcal cal 0 pwl(0 0 1n 0 1.05n {calon*vdd})
vt4  t4  0 pwl(0 0 1n 0 1.05n {b4*vdd})
vt3  t3  0 pwl(0 0 1n 0 1.05n {b3*vdd})
vt2  t2  0 pwl(0 0 1n 0 1.05n {b2*vdd})
vt1  t1  0 pwl(0 0 1n 0 1.05n {b1*vdd})
vt0  t0  0 pwl(0 0 1n 0 1.05n {b0*vdd})

.save v(q)

.control
set code = 0
while $code < 32
  let c = $code
  let bit4 = floor(c / 16)
  let bit3 = floor(c / 8) - 2 * floor(c / 16)
  let bit2 = floor(c / 4) - 2 * floor(c / 8)
  let bit1 = floor(c / 2) - 2 * floor(c / 4)
  let bit0 = c - 2 * floor(c / 2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * cal path: inputs shorted, three decisions
  alterparam calon = 1
  alterparam vin = 0
  reset
  tran 0.1n 50n 0 0.5n
  meas tran q1 find v(q) at=29.8n
  meas tran q2 find v(q) at=39.8n
  meas tran q3 find v(q) at=49.8n
  let votes = (q1 gt 0.9) + (q2 gt 0.9) + (q3 gt 0.9)
  echo "cal_$code = $&votes"
  destroy all

  * conversion path: 10 bisections over +-80 mV
  alterparam calon = 0
  set low = -0.08
  set high = 0.08
  set step = 0
  while $step < 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vin = $middle
    reset
    tran 0.1n 50n 0 0.5n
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
  let trip = 1e3 * ($low + $high) / 2
  echo "trip_$code = $&trip"
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
