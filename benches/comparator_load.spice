* ---------------------------------------------------------------------------
* comparator_load.spice    one fine comparator and its converter surroundings
* ---------------------------------------------------------------------------
* The differential input comes from node vdiff, and cal and the trim code
* from the including deck.

* supplies and clock
vsup  vdd_s 0 {vdd}
rsup  vdd_s vdd 1
vgnd  vss   0 0
vclk_src clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk  clk_s clk 50

* comparator 0 with its bias and clock buffer, which also drives the
* clock inputs of the other 18 comparators and the spine
xbias  nbias vdd vss bias
xclock clk ck vdd vss clock_buffer
cck    ck vss 400f
xcmp   inp inn vcm ck cal t4 t3 t2 t1 t0 q nbias vdd vss comparator

* ---------------------------------------------------------------------------
* Fold network seen by the comparator
* ---------------------------------------------------------------------------
* A folder's load with its share of the tail current (four 100 uA pairs and
* two 50 uA end pairs into two loads) sets the fold common mode at each
* corner. The inputs see the fold network's impedance: 3.1k at the four
* folder-direct positions with their delay resistors, 1.5k to 1.7k at the
* interpolated ones. vcm sees this comparator's share of the common-mode
* network, eight 40k taps and sixteen comparators' decoupling.
xload  cm vdd vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xtail  cm nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25
+ ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

binp inp_s 0 v = v(cm) + v(vdiff) / 2
binn inn_s 0 v = v(cm) - v(vdiff) / 2
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}
cinp inp   vss 20f
cinn inn   vss 20f
bvcm vcm_s 0 v = v(cm)
rvcm vcm_s vcm 80k

* At the default reltol a decision within about 2 mV of the trip point
* depends on the time step, so the benches tighten it.
.option reltol=1e-4
