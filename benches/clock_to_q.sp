* feldspar_fold comparator clock-to-q bench

* ---------------------------------------------------------------------------
* clock_to_q.sp            comparator decision delays for the logic's SDC
* ---------------------------------------------------------------------------

* fine comparator 0 at trim code 16 with its bias, clock buffer and the
* folder-direct source impedance
.param rsrc=3.1k
.include benches/comparator_load.spice

vcal cal 0 0
vt4  t4  0 {vdd}
vt3  t3  0 0
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0

* coarse comparator 0 on the same clock buffer, behind the preamplifier
* output as in the coarse bench
xloadc cmc vdd vss sky130_fd_pr__res_high_po W=1.41 L=29.19 mult=1 m=1
xtailc cmc nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6
+ ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
binpc inpc_s 0 v = v(cmc) + v(vdiffc) / 2
binnc innc_s 0 v = v(cmc) - v(vdiffc) / 2
rinpc inpc_s inpc 6k
rinnc innc_s innc 6k
cinpc inpc   vss 80f
cinnc innc   vss 80f
xcoarse inpc innc ck qc vdd vss coarse_comparator

* one fold_logic input pin and about 50 um of wire on each output
cq  q  vss 10f
cqc qc vss 10f

* ---------------------------------------------------------------------------
* Differential inputs
* ---------------------------------------------------------------------------
* Rising clock edges fall at 5 ns and every 10 ns after. In each search run
* the first edge sets the output latch with vprev and the second decides on
* the trial level, read at 24 ns. The delay run then steps each input by
* the small overdrive past the trip point from each latch state, twice, and
* then by 250 mV each way, twice, one step a cycle, landing 4 ns before the
* edges at 35 to 105 ns.
.param vprev=-250m vtestf=0 vtestc=0
.param upf=1m downf=-1m upc=1m downc=-1m

vsearchf vdiff  stepf pwl(0 {vprev} 11n {vprev} 11.1n {vtestf} 30n {vtestf} 30.1n 0)
vsearchc vdiffc stepc pwl(0 {vprev} 11n {vprev} 11.1n {vtestc} 30n {vtestc} 30.1n 0)
vstepf stepf 0 pwl(0 0 31n 0
+ 31.1n {upf} 41n {upf} 41.1n {downf} 51n {downf} 51.1n {upf} 61n {upf} 61.1n {downf} 71n {downf}
+ 71.1n 250m 81n 250m 81.1n -250m 91n -250m 91.1n 250m 101n 250m 101.1n -250m)
vstepc stepc 0 pwl(0 0 31n 0
+ 31.1n {upc} 41n {upc} 41.1n {downc} 51n {downc} 51.1n {upc} 61n {upc} 61.1n {downc} 71n {downc}
+ 71.1n 250m 81n 250m 81.1n -250m 91n -250m 91.1n 250m 101n 250m 101.1n -250m)

.csparam half = {vdd / 2}

.save v(clk) v(ck) v(q) v(qc)

.control
set num_threads=1

* overdrive of a slow decision, 1/35 LSB at the fine comparator's input
let overdrive = 1m

* ---------------------------------------------------------------------------
* Output levels for a positive input
* ---------------------------------------------------------------------------
alterparam vprev  = 0.25
alterparam vtestf = 0.25
alterparam vtestc = 0.25
reset
tran 10p 24n 0 50p
let last = length(time) - 1
let level = v(q)[last] gt half
set level_f = $&level
let level = v(qc)[last] gt half
set level_c = $&level
setplot const
destroy all
let positive_f = $level_f
let positive_c = $level_c

* ---------------------------------------------------------------------------
* Trip points from each latch state, by bisection
* ---------------------------------------------------------------------------
let trips_f = vector(2)
let trips_c = vector(2)
let state = 0
while state < 2
  let previous = 0.25 * (2 * state - 1)
  alterparam vprev = $&previous
  let low_f  = -0.2
  let high_f = 0.2
  let low_c  = -0.2
  let high_c = 0.2
  let step = 0
  while step < 13
    let middle_f = (low_f + high_f) / 2
    let middle_c = (low_c + high_c) / 2
    alterparam vtestf = $&middle_f
    alterparam vtestc = $&middle_c
    reset
    tran 10p 24n 0 50p
    let last = length(time) - 1
    let above_f = (v(q)[last] gt half) eq positive_f
    let above_c = (v(qc)[last] gt half) eq positive_c
    set above_f = $&above_f
    set above_c = $&above_c

    * Vectors made with let land in the current plot, so the search state is
    * kept in the const plot and each run's plot is dropped.
    setplot const
    destroy all
    if $above_f
      let high_f = middle_f
    else
      let low_f = middle_f
    end
    if $above_c
      let high_c = middle_c
    else
      let low_c = middle_c
    end
    let step = step + 1
  end
  let trips_f[state] = (low_f + high_f) / 2
  let trips_c[state] = (low_c + high_c) / 2

  * A search that never flips ends on a bound and is refused here.
  if abs(trips_f[state]) gt 0.199
    echo "clock_to_q: fine comparator has no trip point within +-200 mV"
    quit 1
  end
  if abs(trips_c[state]) gt 0.199
    echo "clock_to_q: coarse comparator has no trip point within +-200 mV"
    quit 1
  end
  let state = state + 1
end

* ---------------------------------------------------------------------------
* Delay run
* ---------------------------------------------------------------------------
let up_f   = trips_f[0] + overdrive
let down_f = trips_f[1] - overdrive
let up_c   = trips_c[0] + overdrive
let down_c = trips_c[1] - overdrive
alterparam vprev  = -0.25
alterparam vtestf = -0.25
alterparam vtestc = -0.25
alterparam upf    = $&up_f
alterparam downf  = $&down_f
alterparam upc    = $&up_c
alterparam downc  = $&down_c
reset
tran 10p 112n 0 20p

* Each output must toggle within 5 ns of each edge. A measure that finds no
* crossing keeps the old value, so each starts from -1.
let pin_f    = vector(8)
let pin_c    = vector(8)
let buffer   = vector(8)
let index = 0
while index < 8
  let edge  = 35e-9 + 10e-9 * index
  let start = edge - 1e-9
  let delay_f = -1
  let delay_c = -1
  let delay_b = -1
  meas tran delay_f trig v(clk) val=$&half td=$&start rise=1 targ v(q)  val=$&half td=$&start cross=1
  meas tran delay_c trig v(clk) val=$&half td=$&start rise=1 targ v(qc) val=$&half td=$&start cross=1
  meas tran delay_b trig v(clk) val=$&half td=$&start rise=1 targ v(ck) val=$&half td=$&start rise=1
  if (delay_f le 0) or (delay_f ge 5e-9) or (delay_c le 0) or (delay_c ge 5e-9) or (delay_b le 0)
    echo "clock_to_q: no decision within 5 ns of the edge at $&edge s"
    quit 1
  end
  let pin_f[index]  = delay_f
  let pin_c[index]  = delay_c
  let buffer[index] = delay_b
  let index = index + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Delays count from the macro's clk pin. The buffer delay is the clock
* buffer's, from clk to ck, where fold_logic takes its clock.
let fine_max_ps   = 1e12 * vecmax(pin_f[0,3])
let fine_min_ps   = 1e12 * vecmin(pin_f[4,7])
let coarse_max_ps = 1e12 * vecmax(pin_c[0,3])
let coarse_min_ps = 1e12 * vecmin(pin_c[4,7])
let buffer_min_ps = 1e12 * vecmin(buffer)
let buffer_max_ps = 1e12 * vecmax(buffer)
let fine_trip_mv    = 500 * (trips_f[0] + trips_f[1])
let coarse_trip_mv  = 500 * (trips_c[0] + trips_c[1])
echo "fine_max_ps = $&fine_max_ps"
echo "fine_min_ps = $&fine_min_ps"
echo "coarse_max_ps = $&coarse_max_ps"
echo "coarse_min_ps = $&coarse_min_ps"
echo "buffer_min_ps = $&buffer_min_ps"
echo "buffer_max_ps = $&buffer_max_ps"
echo "fine_trip_mv = $&fine_trip_mv"
echo "coarse_trip_mv = $&coarse_trip_mv"
.endc

.end
