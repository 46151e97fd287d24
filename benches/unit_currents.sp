* feldspar_fold trim unit current against finger count

* ---------------------------------------------------------------------------
* unit_currents.sp         drain current of 16 trim fingers drawn five ways
* ---------------------------------------------------------------------------
* Diagnostic run, outside sign-off. Sixteen 0.42 um fingers at the trim
* unit's length, as one device of 1, 2, 4, 8 or 16 fingers repeated, each at
* the same bias. Equal currents mean the kit treats every cell alike.

.param lunit=0.5
vd d 0 0.9
vg g 0 1.1
vs s 0 0

xf1  d g s1  s sky130_fd_pr__nfet_01v8 L={lunit} W=0.42 nf=1  mult=16 m=16
xf2  d g s2  s sky130_fd_pr__nfet_01v8 L={lunit} W=0.84 nf=2  mult=8  m=8
xf4  d g s4  s sky130_fd_pr__nfet_01v8 L={lunit} W=1.68 nf=4  mult=4  m=4
xf8  d g s8  s sky130_fd_pr__nfet_01v8 L={lunit} W=3.36 nf=8  mult=2  m=2
xf16 d g s16 s sky130_fd_pr__nfet_01v8 L={lunit} W=6.72 nf=16 mult=1  m=1

* zero-volt sources read each group's current
v1  s1  s 0
v2  s2  s 0
v4  s4  s 0
v8  s8  s 0
v16 s16 s 0

.control
op
let f1  = 1e6 * i(v1)
let f2  = 1e6 * i(v2)
let f4  = 1e6 * i(v4)
let f8  = 1e6 * i(v8)
let f16 = 1e6 * i(v16)
echo "fingers1_ua = $&f1"
echo "fingers2_ua = $&f2"
echo "fingers4_ua = $&f4"
echo "fingers8_ua = $&f8"
echo "fingers16_ua = $&f16"
.endc

.end
