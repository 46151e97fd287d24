* feldspar_fold coarse comparator bench

* ---------------------------------------------------------------------------
* coarse.sp                trip point and clock-to-q of a coarse comparator
* ---------------------------------------------------------------------------

* supplies and clock
vsup     vdd_s 0 {vdd}
rsup     vdd_s vdd 1
vgnd     vss   0 0
vclk_src clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk     clk_s clk 50

* coarse comparator 0 with the clock buffer, which also drives the other 18
* comparators and the spine as in the offset bench
xclock clk ck vdd vss clock_buffer
cck    ck vss 400f
xcmp   inp inn ck q vdd vss coarse_comparator

* one sky130_fd_sc_hd flip-flop D pin (about 2 fF) and 20 um of wire
cq     q vss 6f

* ---------------------------------------------------------------------------
* Preamplifier output seen by the comparator
* ---------------------------------------------------------------------------
* Half a preamplifier (one 6k load and six 10 uA bias units) sets the output
* common mode at each corner. The inputs see that 6k load, with the folder
* gates (about 40 fF), the 30 fF wire estimate and the drain junction.
xbias  nbias vdd vss bias
xload  cm vdd vss sky130_fd_pr__res_high_po W=1.41 L=29.19 mult=1 m=1
xtail  cm nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=6
+ ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1

binp inp_s 0 v = v(cm) + v(vdiff) / 2
binn inn_s 0 v = v(cm) - v(vdiff) / 2
rinp inp_s inp 6k
rinn inn_s inn 6k
cinp inp   vss 80f
cinn inn   vss 80f

* ---------------------------------------------------------------------------
* Differential input
* ---------------------------------------------------------------------------
* In each search run the first edge (5 ns) sets the latch state with vprev
* and the second (15 ns) decides on vtest, read at the end of the run. The
* delay run then steps 10 mV past each trip point and then by 250 mV, one
* step a cycle, landing 1 ns after a falling clock edge.
.param vprev=-250m vtest=0 vup=10m vdown=-10m

vsearch vdiff step pwl(0 {vprev} 11n {vprev} 11.1n {vtest} 40n {vtest} 40.1n 0)
vstep   step  0    pwl(0 0 41n 0
+ 41.1n {vup}  51n {vup}  51.1n {vdown} 61n {vdown} 61.1n {vup}  71n {vup}
+ 71.1n {vdown} 81n {vdown} 81.1n {vup} 91n {vup} 91.1n {vdown} 101n {vdown}
+ 101.1n 250m 111n 250m 111.1n -250m 121n -250m 121.1n 250m 131n 250m 131.1n -250m)

* At the default reltol a decision within about 2 mV of the trip point
* depends on the time step.
.option reltol=1e-4

.save v(vdiff) v(ck) v(q) v(cm)

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Trip point from each latch state, by bisection
* ---------------------------------------------------------------------------
* The StrongARM's decision depends on the state held in the output latch, so
* the trip point is found once after a 0 and once after a 1.
let trips = vector(2)
let state = 0
while state < 2
  let previous = 0.25 * (2 * state - 1)
  alterparam vprev = $&previous
  let low  = -0.2
  let high =  0.2
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    alterparam vtest = $&middle
    reset
    tran 10p 24n 0 50p
    let above = v(q)[length(time) - 1] gt vecmax(v(ck)) / 2
    set above = $&above

    * Vectors made with let land in the current plot, so the search state is
    * kept in the const plot and each run's plot is dropped.
    setplot const
    destroy all
    if $above
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[state] = (low + high) / 2

  * A search that never flips ends on a bound and is refused here.
  if abs(trips[state]) gt 0.199
    echo "coarse: no trip point within +-200 mV after a $&state"
    quit 1
  end
  let state = state + 1
end

let trip_mv       = 500 * (trips[0] + trips[1])
let hysteresis_mv = 1000 * (trips[0] - trips[1])
echo "trip_mv = $&trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* ---------------------------------------------------------------------------
* Clock-to-q, 10 mV past each trip point and at 250 mV
* ---------------------------------------------------------------------------
let up   = trips[0] + 0.01
let down = trips[1] - 0.01
alterparam vprev = -0.25
alterparam vtest = -0.25
alterparam vup   = $&up
alterparam vdown = $&down
reset
tran 10p 140n 0 20p
set wr_singlescale
set wr_vecnames
wrdata coarse.dat v(vdiff) v(ck) v(q) v(cm)
.endc

.end
