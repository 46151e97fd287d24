* feldspar_fold fine comparators' trip points in conversion

* ---------------------------------------------------------------------------
* conversion_offset.sp     four comparators on one interpolation stretch
* ---------------------------------------------------------------------------
* Folder outputs F0 and F1 drive one stretch of the interpolation network
* (four 1k segments per line), with fine line 0 taken from F0 through the
* 2k delay resistor and lines 1 to 3 from the taps, each with its own
* comparator at a fixed trim code. The outer strings reach the neighbouring
* folders. A passive copy of the network, with a gate-sized capacitor for
* each comparator, gives the ideally sampled fine signals.
*
* The input x (in LSB) steps through a window around each comparator's
* crossing in turn, one step per clock cycle. With slew = 0 it is held
* between falling clock edges. Otherwise it ramps at slew (LSB/ns), and the
* folder sources pass each cycle's value lead ahead of aperture after the
* rising edge, so that the fine lines pass it near the aperture.

.param code=16 slew=0 aperture=0.6n lead=0
.param amp=0.2 width=3
.param warmup=10 window=37 xlow=-0.3 xstep=0.0125

* supplies, clock and bias
vsup  vdd_s 0 {vdd}
rsup  vdd_s vdd 1
vgnd  vss   0 0
vclk_src clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk  clk_s clk 50
xbias  nbias vdd vss bias
xclock clk ck vdd vss clock_buffer
cck    ck vss 300f

* trim code and cal, bench levels
vcal cal 0 0
vt4  t4  0 pwl(0 0 1n 0 1.05n {vdd * floor(code / 16)})
vt3  t3  0 pwl(0 0 1n 0 1.05n {vdd * (floor(code / 8) - 2 * floor(code / 16))})
vt2  t2  0 pwl(0 0 1n 0 1.05n {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vt1  t1  0 pwl(0 0 1n 0 1.05n {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vt0  t0  0 pwl(0 0 1n 0 1.05n {vdd * (code - 2 * floor(code / 2))})

* ---------------------------------------------------------------------------
* Input schedule
* ---------------------------------------------------------------------------
* cycle counts rising edges at 5.05n + 10n * cycle and changes at the
* falling edge before each one.
bcycle cycle 0 v = floor((time - 0.05e-9) / 10e-9)
bstep  step  0 v = max(v(cycle) - {warmup}, 0)
bline  line  0 v = floor(v(step) / {window})
blive  live  0 v = v(cycle) >= {warmup} ? 1 : 0
vap    ap    0 {aperture}
* ngspice expands each brace on its own, so the difference of two
* parameters inside a B-source needs its own parentheses.
bx     x     0 v = v(line) + {xlow} + (v(step) - {window} * v(line)) * {xstep}
+ + {slew} * 1e9 * (time - 5.05e-9 - 10e-9 * v(cycle) - ({aperture} - {lead}))

* folder common mode: a folder load with its share of the tail current
xload  cm vdd vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xtail  cm nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25
+ ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

* Thevenin folders: load resistance behind an open-circuit swing of
* +-amp differential, crossings 4 LSB apart
bsm1p sm1p 0 v = v(cm) + {amp / 2} * tanh((v(x) + 4) / {width})
bsm1n sm1n 0 v = v(cm) - {amp / 2} * tanh((v(x) + 4) / {width})
bs0p  s0p  0 v = v(cm) + {amp / 2} * tanh(v(x) / {width})
bs0n  s0n  0 v = v(cm) - {amp / 2} * tanh(v(x) / {width})
bs1p  s1p  0 v = v(cm) + {amp / 2} * tanh((v(x) - 4) / {width})
bs1n  s1n  0 v = v(cm) - {amp / 2} * tanh((v(x) - 4) / {width})
bs2p  s2p  0 v = v(cm) + {amp / 2} * tanh((v(x) - 8) / {width})
bs2n  s2n  0 v = v(cm) - {amp / 2} * tanh((v(x) - 8) / {width})

* ---------------------------------------------------------------------------
* Network with comparators, and its passive copy
* ---------------------------------------------------------------------------
.subckt stretch sm1 s0 s1 s2 f0 f1 f2 f3 vcm vss
xl0  s0  n0  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xl1  s1  n1  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
rthm1 sm1 nm1 2k
rthp2 s2  n2  2k
cn0  n0  vss 150f
cn1  n1  vss 150f
cnm1 nm1 vss 150f
cn2  n2  vss 150f
* outer strings, taps unloaded
rout0 nm1 n0 4k
rout1 n1  n2 4k
* the stretch
rseg0 n0 f1 1k
rseg1 f1 f2 1k
rseg2 f2 f3 1k
rseg3 f3 n1 1k
ca1  f1 vss 40f
ca2  f2 vss 40f
ca3  f3 vss 40f
rdel n0 f0 2k
cf0  f0 vss 20f
cf1  f1 vss 20f
cf2  f2 vss 20f
cf3  f3 vss 20f
* this stretch's share of the common-mode network
rcm0 n0 vcm 80k
rcm1 n1 vcm 80k
.ends

xnetp sm1p s0p s1p s2p f0p f1p f2p f3p vcm vss stretch
xnetn sm1n s0n s1n s2n f0n f1n f2n f3n vcm vss stretch

xcmp0 f0p f0n vcm ck cal t4 t3 t2 t1 t0 q0 nbias vdd vss comparator
xcmp1 f1p f1n vcm ck cal t4 t3 t2 t1 t0 q1 nbias vdd vss comparator
xcmp2 f2p f2n vcm ck cal t4 t3 t2 t1 t0 q2 nbias vdd vss comparator
xcmp3 f3p f3n vcm ck cal t4 t3 t2 t1 t0 q3 nbias vdd vss comparator

* passive copy, 40 fF for each comparator's input
xrefp sm1p s0p s1p s2p r0p r1p r2p r3p rcm vss stretch
xrefn sm1n s0n s1n s2n r0n r1n r2n r3n rcm vss stretch
crcm  rcm vss 7.2p
cr0p r0p vss 40f
cr0n r0n vss 40f
cr1p r1p vss 40f
cr1n r1n vss 40f
cr2p r2p vss 40f
cr2n r2n vss 40f
cr3p r3p vss 40f
cr3n r3n vss 40f
bref0 ref0 0 v = v(r0p) - v(r0n)
bref1 ref1 0 v = v(r1p) - v(r1n)
bref2 ref2 0 v = v(r2p) - v(r2n)
bref3 ref3 0 v = v(r3p) - v(r3n)
bgate0 gate0 0 v = v(f0p) - v(f0n)
bgate1 gate1 0 v = v(f1p) - v(f1n)
bgate2 gate2 0 v = v(f2p) - v(f2n)
bgate3 gate3 0 v = v(f3p) - v(f3n)

* At the default reltol a decision within about 2 mV of the trip point
* depends on the time step, so the benches tighten it.
.option reltol=1e-4

.save v(ck) v(live) v(line) v(ap) v(q0) v(q1) v(q2) v(q3) v(ref0) v(ref1) v(ref2) v(ref3)
+ v(gate0) v(gate1) v(gate2) v(gate3)

.csparam stop_time = {10e-9 * (warmup + 4 * window) + 5e-9}

.control
tran 10p $&stop_time 0 0.1n
linearize v(ck) v(live) v(line) v(ap) v(q0) v(q1) v(q2) v(q3) v(ref0) v(ref1) v(ref2) v(ref3) v(gate0) v(gate1) v(gate2) v(gate3)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(ck) v(live) v(line) v(ap) v(q0) v(q1) v(q2) v(q3) v(ref0) v(ref1) v(ref2) v(ref3) v(gate0) v(gate1) v(gate2) v(gate3)
.endc

.end
