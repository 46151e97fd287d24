* ----------------------------------------------------------------------
* fold_frontend.spice  Ladder, preamplifiers and folding core
* ----------------------------------------------------------------------

.subckt fold_frontend vinp vinn vrefp vrefn f0p f0n f1p f1n f2p f2n f3p f3n f4p f4n f5p f5n f6p f6n
+ f7p f7n f8p f8n f9p f9n f10p f10n f11p f11n f12p f12n f13p f13n f14p f14n f15p f15n vcm c0p c0n
+ c1p c1n c2p c2n nbias vdd vss

* ----------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------
xladder vrefp vrefn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 vss ladder

* ----------------------------------------------------------------------
* Preamplifiers
* ----------------------------------------------------------------------
xpre0  vinp vinn tap15 tap0  a0p  a0n  nbias vdd vss preamp
xpre1  vinp vinn tap14 tap1  a1p  a1n  nbias vdd vss preamp
xpre2  vinp vinn tap13 tap2  a2p  a2n  nbias vdd vss preamp
xpre3  vinp vinn tap12 tap3  a3p  a3n  nbias vdd vss preamp
xpre4  vinp vinn tap11 tap4  c0p  c0n  nbias vdd vss preamp
xpre5  vinp vinn tap10 tap5  a5p  a5n  nbias vdd vss preamp
xpre6  vinp vinn tap9  tap6  a6p  a6n  nbias vdd vss preamp
xpre7  vinp vinn tap8  tap7  a7p  a7n  nbias vdd vss preamp
xpre8  vinp vinn tap7  tap8  c1p  c1n  nbias vdd vss preamp
xpre9  vinp vinn tap6  tap9  a9p  a9n  nbias vdd vss preamp
xpre10 vinp vinn tap5  tap10 a10p a10n nbias vdd vss preamp
xpre11 vinp vinn tap4  tap11 a11p a11n nbias vdd vss preamp
xpre12 vinp vinn tap3  tap12 c2p  c2n  nbias vdd vss preamp
xpre13 vinp vinn tap2  tap13 a13p a13n nbias vdd vss preamp
xpre14 vinp vinn tap1  tap14 a14p a14n nbias vdd vss preamp
xpre15 vinp vinn tap0  tap15 a15p a15n nbias vdd vss preamp

* The folders' fixed half pairs are signal units driven by a preamplifier
* held in saturation across the whole ladder, so they steer exactly as a
* saturated signal pair does at every corner. Low-threshold halves with
* their gates on the ladder ends steer harder, which puts a fold-signed
* offset of 1.3 to 4.7 mV on every fine line.
xpreend tap15 tap0 tap15 tap0 endp endn nbias vdd vss preamp

* matched stand-ins for the coarse comparator input pair
xdummy0p vss a0p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy0n vss a0n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy1p vss a1p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy1n vss a1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy2p vss a2p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy2n vss a2n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy3p vss a3p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy3n vss a3n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy5p vss a5p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy5n vss a5n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy6p vss a6p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy6n vss a6n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy7p vss a7p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy7n vss a7n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy9p vss a9p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy9n vss a9n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy10p vss a10p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy10n vss a10n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy11p vss a11p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy11n vss a11n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy13p vss a13p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy13n vss a13n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy14p vss a14p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy14n vss a14n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy15p vss a15p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdummy15n vss a15n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Folding core
* ----------------------------------------------------------------------
xcore a0p a0n a1p a1n a2p a2n a3p a3n c0p c0n a5p a5n a6p a6n a7p a7n c1p c1n a9p a9n a10p a10n a11p
+ a11n c2p c2n a13p a13n a14p a14n a15p a15n endn endp fold0p fold0n f1p f1n f2p f2n f3p f3n
+ fold4p fold4n f5p f5n f6p f6n f7p f7n fold8p fold8n f9p f9n f10p f10n f11p f11n fold12p fold12n
+ f13p f13n f14p f14n f15p f15n vcm nbias vdd vss fold_core

* delay match for the folder outputs
* Fine signals 0, 4, 8 and 12 are the folder outputs themselves and reach
* their comparators about 100 ps ahead of the interpolated ones, which costs
* 1 LSB at the Nyquist slope. A 2k series resistor gives their comparator
* inputs the same RC as an interpolation tap.
xdelay0p  fold0p  f0p  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xdelay0n  fold0n  f0n  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xdelay4p  fold4p  f4p  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xdelay4n  fold4n  f4n  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xdelay8p  fold8p  f8p  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xdelay8n  fold8n  f8n  vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xdelay12p fold12p f12p vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xdelay12n fold12n f12n vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1

* ----------------------------------------------------------------------
* Wire estimates at 0.2 fF/um
* ----------------------------------------------------------------------
* tap lines
cwire_tap0  tap0   vss  40f
cwire_tap1  tap1   vss  40f
cwire_tap2  tap2   vss  40f
cwire_tap3  tap3   vss  40f
cwire_tap4  tap4   vss  40f
cwire_tap5  tap5   vss  40f
cwire_tap6  tap6   vss  40f
cwire_tap7  tap7   vss  40f
cwire_tap8  tap8   vss  40f
cwire_tap9  tap9   vss  40f
cwire_tap10 tap10  vss  40f
cwire_tap11 tap11  vss  40f
cwire_tap12 tap12  vss  40f
cwire_tap13 tap13  vss  40f
cwire_tap14 tap14  vss  40f
cwire_tap15 tap15  vss  40f

* preamplifier outputs to the folders
cwire_a0p  a0p   vss  30f
cwire_a0n  a0n   vss  30f
cwire_a1p  a1p   vss  30f
cwire_a1n  a1n   vss  30f
cwire_a2p  a2p   vss  30f
cwire_a2n  a2n   vss  30f
cwire_a3p  a3p   vss  30f
cwire_a3n  a3n   vss  30f
cwire_c0p  c0p   vss  30f
cwire_c0n  c0n   vss  30f
cwire_a5p  a5p   vss  30f
cwire_a5n  a5n   vss  30f
cwire_a6p  a6p   vss  30f
cwire_a6n  a6n   vss  30f
cwire_a7p  a7p   vss  30f
cwire_a7n  a7n   vss  30f
cwire_c1p  c1p   vss  30f
cwire_c1n  c1n   vss  30f
cwire_a9p  a9p   vss  30f
cwire_a9n  a9n   vss  30f
cwire_a10p a10p  vss  30f
cwire_a10n a10n  vss  30f
cwire_a11p a11p  vss  30f
cwire_a11n a11n  vss  30f
cwire_c2p  c2p   vss  30f
cwire_c2n  c2n   vss  30f
cwire_a13p a13p  vss  30f
cwire_a13n a13n  vss  30f
cwire_a14p a14p  vss  30f
cwire_a14n a14n  vss  30f
cwire_a15p a15p  vss  30f
cwire_a15n a15n  vss  30f

* fine lines to the comparators
cwire_f0p  f0p   vss  20f
cwire_f0n  f0n   vss  20f
cwire_f1p  f1p   vss  20f
cwire_f1n  f1n   vss  20f
cwire_f2p  f2p   vss  20f
cwire_f2n  f2n   vss  20f
cwire_f3p  f3p   vss  20f
cwire_f3n  f3n   vss  20f
cwire_f4p  f4p   vss  20f
cwire_f4n  f4n   vss  20f
cwire_f5p  f5p   vss  20f
cwire_f5n  f5n   vss  20f
cwire_f6p  f6p   vss  20f
cwire_f6n  f6n   vss  20f
cwire_f7p  f7p   vss  20f
cwire_f7n  f7n   vss  20f
cwire_f8p  f8p   vss  20f
cwire_f8n  f8n   vss  20f
cwire_f9p  f9p   vss  20f
cwire_f9n  f9n   vss  20f
cwire_f10p f10p  vss  20f
cwire_f10n f10n  vss  20f
cwire_f11p f11p  vss  20f
cwire_f11n f11n  vss  20f
cwire_f12p f12p  vss  20f
cwire_f12n f12n  vss  20f
cwire_f13p f13p  vss  20f
cwire_f13n f13n  vss  20f
cwire_f14p f14p  vss  20f
cwire_f14n f14n  vss  20f
cwire_f15p f15p  vss  20f
cwire_f15n f15n  vss  20f

.ends fold_frontend
