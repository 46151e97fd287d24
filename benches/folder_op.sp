* fold_core headroom and supply current on a slow sweep

* ---------------------------------------------------------------------------
* folder_op.sp             folder common mode, tail headroom, supply current
* ---------------------------------------------------------------------------
* Diagnostic deck outside the sign-off configuration, on the schematic cells.
* It carries no models: prepend the corner header of a signoff run (the lines
* of its run.sp before ".include cells.spice"), append that run's closing
* .param lines, and run ngspice from the project root with SPICE_USERINIT_DIR
* at a copy of the run's .spiceinit. Without its ngbehavior=hsa and
* ng_nomodcheck the kit's model check stops the run at ss and -40 C.
* A transient ramp stands in for .dc, which fails Newton with fold_core.

.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/bias.spice
.include build/netlist/fold_core.spice

* ---------------------------------------------------------------------------
* Front end as in fold_frontend, fold_core on its own supply
* ---------------------------------------------------------------------------
* The comparators draw no DC current at their inputs and are left out.

xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 vss ladder

xpre0  vinp vinn tap15 tap0  a0p  a0n  nbias vdd_pre vss preamp
xpre1  vinp vinn tap14 tap1  a1p  a1n  nbias vdd_pre vss preamp
xpre2  vinp vinn tap13 tap2  a2p  a2n  nbias vdd_pre vss preamp
xpre3  vinp vinn tap12 tap3  a3p  a3n  nbias vdd_pre vss preamp
xpre4  vinp vinn tap11 tap4  c0p  c0n  nbias vdd_pre vss preamp
xpre5  vinp vinn tap10 tap5  a5p  a5n  nbias vdd_pre vss preamp
xpre6  vinp vinn tap9  tap6  a6p  a6n  nbias vdd_pre vss preamp
xpre7  vinp vinn tap8  tap7  a7p  a7n  nbias vdd_pre vss preamp
xpre8  vinp vinn tap7  tap8  c1p  c1n  nbias vdd_pre vss preamp
xpre9  vinp vinn tap6  tap9  a9p  a9n  nbias vdd_pre vss preamp
xpre10 vinp vinn tap5  tap10 a10p a10n nbias vdd_pre vss preamp
xpre11 vinp vinn tap4  tap11 a11p a11n nbias vdd_pre vss preamp
xpre12 vinp vinn tap3  tap12 c2p  c2n  nbias vdd_pre vss preamp
xpre13 vinp vinn tap2  tap13 a13p a13n nbias vdd_pre vss preamp
xpre14 vinp vinn tap1  tap14 a14p a14n nbias vdd_pre vss preamp
xpre15 vinp vinn tap0  tap15 a15p a15n nbias vdd_pre vss preamp
xpreend tap15 tap0 tap15 tap0 endp endn nbias vdd_pre vss preamp

xcore a0p a0n a1p a1n a2p a2n a3p a3n c0p c0n a5p a5n a6p a6n a7p a7n c1p c1n a9p a9n a10p a10n a11p
+ a11n c2p c2n a13p a13n a14p a14n a15p a15n endn endp fold0p fold0n f1p f1n f2p f2n f3p f3n
+ fold4p fold4n f5p f5n f6p f6n f7p f7n fold8p fold8n f9p f9n f10p f10n f11p f11n fold12p fold12n
+ f13p f13n f14p f14n f15p f15n vcm nbias vdd_core vss fold_core

xbias nbias vdd vss bias

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

vsup  vdd      0 {vdd}
vcore vdd_core 0 {vdd}
vpre  vdd_pre  0 {vdd}
vgnd  vss      0 0
vrefp_src vrefp 0 1.25
vrefn_src vrefn 0 0.75

* one ramp over the full scale and 10 LSB beyond, slow against every pole
vdiff diff 0 pwl(0 -0.65625 20n -0.65625 220n 0.65625)
vcm_src cm 0 1.0
einp vinp cm diff 0  0.5
einn vinn cm diff 0 -0.5

.option klu

.control
set num_threads=1
tran 1n 220n 0 2n

echo "--- folder outputs (V), tails and pair drains over the sweep"
foreach j 0 4 8 12
  let fp = v(fold{$j}p)
  let fn = v(fold{$j}n)
  echo "folder $j"
  let cm = (fp + fn) / 2
  print mean(cm) vecmin(cm) vecmax(cm) vecmin(fp) vecmin(fn)
end
print vecmin(v(xcore.t0s0)) vecmin(v(xcore.t0s1)) vecmin(v(xcore.t0s2)) vecmin(v(xcore.t0s3))
print vecmin(v(xcore.t0e0)) vecmin(v(xcore.t0e1))
print vecmin(v(xcore.t3s0)) vecmin(v(xcore.t3e0))
print vecmin(v(fold0p) - v(xcore.t0s0)) vecmin(v(fold0n) - v(xcore.t0s0))
print vecmin(v(fold0p) - v(xcore.t0e0)) vecmin(v(fold0n) - v(xcore.t0e0))
print mean(v(nbias))
echo "--- supply current (A): fold_core, preamplifiers, bias"
print mean(-i(vcore)) mean(-i(vpre)) mean(-i(vsup))
print vecmin(-i(vcore)) vecmax(-i(vcore))
.endc

.end
