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

vsup  vdd_s 0 {vdd}
rsup  vdd_s vdd 1
vgnd  vss   0 0
vclk_src clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk  clk_s clk 50

xbias  nbias vdd vss bias
xclock clk ck vdd vss clock_buffer
cck    ck vss 400f
xcmp   inp inn vcm ck cal t4 t3 t2 t1 t0 q nbias vdd vss comparator

* fold network as in comparator_bench.spice
xload  cm vdd vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xtail  cm nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25
+ ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
binp inp_s 0 v = v(cm) + {vin} / 2
binn inn_s 0 v = v(cm) - {vin} / 2
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}
cinp inp   vss 20f
cinn inn   vss 20f
bvcm vcm_s 0 v = v(cm)
rvcm vcm_s vcm 80k

* trim code and cal, bench levels with real edges
vcal cal 0 pwl(0 0 1n 0 1.05n {calon*vdd})
vt4  t4  0 pwl(0 0 1n 0 1.05n {b4*vdd})
vt3  t3  0 pwl(0 0 1n 0 1.05n {b3*vdd})
vt2  t2  0 pwl(0 0 1n 0 1.05n {b2*vdd})
vt1  t1  0 pwl(0 0 1n 0 1.05n {b1*vdd})
vt0  t0  0 pwl(0 0 1n 0 1.05n {b0*vdd})

.option reltol=1e-4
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
