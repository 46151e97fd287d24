* feldspar_fold bias start-up after the supply ramp
* ---------------------------------------------------------------------------
* startup.sp     bias start-up and settling after the supply ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and ground
* ---------------------------------------------------------------------------
.param ramp_time = 5u
.param vdd_min   = 1.62

* The run ends 3 us after the ramp and takes its final value over the last
* 0.5 us, whatever the ramp.
.csparam stop_time  = {ramp_time + 3u}
.csparam final_from = {ramp_time + 2.5u}

vramp   supply 0    pwl(0 0 {ramp_time} {vdd})
rramp   supply vdd  1
vground vss    0    0

* The ramp time at which vdd_min is reached is carried as a DC level for the
* control block. A crossing measure would miss it at ss_cold, where the ramp
* ends exactly on 1.62 V.
vmark   mark   0    {ramp_time * vdd_min / vdd}

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
xbias nbias vdd vss bias

* ---------------------------------------------------------------------------
* Converter mirrors
* ---------------------------------------------------------------------------
* Four groups of 125 units (W=2 L=0.5) stand for the 500 units of the macro.
.param units = 125

xmirror1 drain1 nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m={units}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmirror2 drain2 nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m={units}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmirror3 drain3 nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m={units}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmirror4 drain4 nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m={units}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* loads, about 0.4 V drop each
xload1 vdd sense1 vss sky130_fd_pr__res_high_po W=4 L=2 mult=1 m=1
xload2 vdd drain2 vss sky130_fd_pr__res_high_po W=4 L=2 mult=1 m=1
xload3 vdd drain3 vss sky130_fd_pr__res_high_po W=4 L=2 mult=1 m=1
xload4 vdd drain4 vss sky130_fd_pr__res_high_po W=4 L=2 mult=1 m=1
vsense sense1 drain1 0

* ---------------------------------------------------------------------------
* Settling
* ---------------------------------------------------------------------------
.control
save i(vsense) v(mark)
tran 0.5n $&stop_time 0 0.5n

* final value
meas tran current_final avg i(vsense) from=$&final_from to=$&stop_time
let time_min     = v(mark)[0]
let current_unit = current_final / 125

* A dead reference leaves only leakage in the mirrors. It is refused here
* rather than reported as an early settling time.
if current_unit < 2.5e-6
  echo "startup: reference did not start, unit current $&current_unit A"
  quit 1
end

* last sample outside the 2% band
let error        = abs(i(vsense) / current_final - 1)
let outside      = (error gt 0.02) * (time ge time_min)
let last_outside = vecmax(outside * time)

if last_outside gt final_from
  echo "startup: mirror current still outside 2% at the end of the run"
  quit 1
end

if last_outside lt time_min
  let settle_ns = 0
else
  let settle_ns = (last_outside - time_min) * 1e9
end

echo "settle_ns = $&settle_ns"
.endc

.end
