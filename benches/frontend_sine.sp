* feldspar_fold front-end sine bench

* ---------------------------------------------------------------------------
* frontend_sine.sp         fine decisions of the front end on the sine
* ---------------------------------------------------------------------------

.include spice/fold_frontend.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* The post script reads these lines. The input is 61/128 of the clock, so
* one input period holds 128 sampling phases of a coherent record.
.param fclk      = 100meg
.param fin       = 47.65625meg
.param amplitude = 0.236
.param startup   = 20n
.param periods   = 6

* ---------------------------------------------------------------------------
* Front end and loads
* ---------------------------------------------------------------------------

xfront vinp vinn vrefp vrefn
+ f0p f0n f1p f1n f2p f2n f3p f3n f4p f4n f5p f5n f6p f6n f7p f7n
+ f8p f8n f9p f9n f10p f10n f11p f11n f12p f12n f13p f13n f14p f14n f15p f15n
+ vcm c0p c0n c1p c1n c2p c2n nbias vdd vss fold_frontend

xbias nbias vdd vss bias

* comparators with the clock held low, cal low and the trims at mid-code 16
vclk ck   0 0
vcal cal  0 0
vmid tmid 0 {vdd}
xfine0  f0p  f0n  vcm ck cal tmid vss vss vss vss q0  nbias vdd vss comparator
xfine1  f1p  f1n  vcm ck cal tmid vss vss vss vss q1  nbias vdd vss comparator
xfine2  f2p  f2n  vcm ck cal tmid vss vss vss vss q2  nbias vdd vss comparator
xfine3  f3p  f3n  vcm ck cal tmid vss vss vss vss q3  nbias vdd vss comparator
xfine4  f4p  f4n  vcm ck cal tmid vss vss vss vss q4  nbias vdd vss comparator
xfine5  f5p  f5n  vcm ck cal tmid vss vss vss vss q5  nbias vdd vss comparator
xfine6  f6p  f6n  vcm ck cal tmid vss vss vss vss q6  nbias vdd vss comparator
xfine7  f7p  f7n  vcm ck cal tmid vss vss vss vss q7  nbias vdd vss comparator
xfine8  f8p  f8n  vcm ck cal tmid vss vss vss vss q8  nbias vdd vss comparator
xfine9  f9p  f9n  vcm ck cal tmid vss vss vss vss q9  nbias vdd vss comparator
xfine10 f10p f10n vcm ck cal tmid vss vss vss vss q10 nbias vdd vss comparator
xfine11 f11p f11n vcm ck cal tmid vss vss vss vss q11 nbias vdd vss comparator
xfine12 f12p f12n vcm ck cal tmid vss vss vss vss q12 nbias vdd vss comparator
xfine13 f13p f13n vcm ck cal tmid vss vss vss vss q13 nbias vdd vss comparator
xfine14 f14p f14n vcm ck cal tmid vss vss vss vss q14 nbias vdd vss comparator
xfine15 f15p f15n vcm ck cal tmid vss vss vss vss q15 nbias vdd vss comparator

xcoarse0 c0p c0n ck qc0 vdd vss coarse_comparator
xcoarse1 c1p c1n ck qc1 vdd vss coarse_comparator
xcoarse2 c2p c2n ck qc2 vdd vss coarse_comparator

* The idle latches have no defined state with the clock low and can start
* at the metastable point, which slows the transient. Their outputs start low.
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
+ v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
+ v(qc0)=0 v(qc1)=0 v(qc2)=0

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

vsup  vdd_s 0 {vdd}
rsup  vdd_s vdd 1
vgnd  vss_s 0 0
rgnd  vss_s vss 1

vrefp_src vrefp_s 0 1.25
vrefn_src vrefn_s 0 0.75
rrefp     vrefp_s vrefp 1
rrefn     vrefn_s vrefn 1

* -0.5 dBFS about a 1.00 V common mode, each side through 50 Ohm
vinp_src vinp_s 0 sin(1.0 {amplitude}  {fin})
vinn_src vinn_s 0 sin(1.0 {-amplitude} {fin})
rinp     vinp_s vinp 50
rinn     vinn_s vinn 50

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------

.save v(vinp) v(vinn) v(vrefp) v(vrefn)
+ v(xfront.a0p) v(xfront.a0n) v(xfront.a1p) v(xfront.a1n) v(xfront.a2p) v(xfront.a2n) v(xfront.a3p) v(xfront.a3n)
+ v(c0p) v(c0n) v(xfront.a5p) v(xfront.a5n) v(xfront.a6p) v(xfront.a6n) v(xfront.a7p) v(xfront.a7n)
+ v(c1p) v(c1n) v(xfront.a9p) v(xfront.a9n) v(xfront.a10p) v(xfront.a10n) v(xfront.a11p) v(xfront.a11n)
+ v(c2p) v(c2n) v(xfront.a13p) v(xfront.a13n) v(xfront.a14p) v(xfront.a14n) v(xfront.a15p) v(xfront.a15n)
+ v(xfront.fold0p) v(xfront.fold0n) v(xfront.fold4p) v(xfront.fold4n) v(xfront.fold8p) v(xfront.fold8n) v(xfront.fold12p) v(xfront.fold12n)
+ v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(f3p) v(f3n)
+ v(f4p) v(f4n) v(f5p) v(f5n) v(f6p) v(f6n) v(f7p) v(f7n)
+ v(f8p) v(f8n) v(f9p) v(f9n) v(f10p) v(f10n) v(f11p) v(f11n)
+ v(f12p) v(f12n) v(f13p) v(f13n) v(f14p) v(f14n) v(f15p) v(f15n)
+ v(xfine0.gp) v(xfine0.gn) v(xfine1.gp) v(xfine1.gn) v(xfine2.gp) v(xfine2.gn) v(xfine3.gp) v(xfine3.gn)
+ v(xfine4.gp) v(xfine4.gn) v(xfine5.gp) v(xfine5.gn) v(xfine6.gp) v(xfine6.gn) v(xfine7.gp) v(xfine7.gn)
+ v(xfine8.gp) v(xfine8.gn) v(xfine9.gp) v(xfine9.gn) v(xfine10.gp) v(xfine10.gn) v(xfine11.gp) v(xfine11.gn)
+ v(xfine12.gp) v(xfine12.gn) v(xfine13.gp) v(xfine13.gn) v(xfine14.gp) v(xfine14.gn) v(xfine15.gp) v(xfine15.gn)

.option klu

.control
set num_threads=1

* start-up and six input periods, and 5 ns more for the last delayed
* crossings
tran 10p 151n 0 0.2n

set wr_singlescale
set wr_vecnames
wrdata frontend_sine.dat v(vinp) v(vinn) v(vrefp) v(vrefn)
+ v(xfront.a0p) v(xfront.a0n) v(xfront.a1p) v(xfront.a1n) v(xfront.a2p) v(xfront.a2n) v(xfront.a3p) v(xfront.a3n)
+ v(c0p) v(c0n) v(xfront.a5p) v(xfront.a5n) v(xfront.a6p) v(xfront.a6n) v(xfront.a7p) v(xfront.a7n)
+ v(c1p) v(c1n) v(xfront.a9p) v(xfront.a9n) v(xfront.a10p) v(xfront.a10n) v(xfront.a11p) v(xfront.a11n)
+ v(c2p) v(c2n) v(xfront.a13p) v(xfront.a13n) v(xfront.a14p) v(xfront.a14n) v(xfront.a15p) v(xfront.a15n)
+ v(xfront.fold0p) v(xfront.fold0n) v(xfront.fold4p) v(xfront.fold4n) v(xfront.fold8p) v(xfront.fold8n) v(xfront.fold12p) v(xfront.fold12n)
+ v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(f3p) v(f3n)
+ v(f4p) v(f4n) v(f5p) v(f5n) v(f6p) v(f6n) v(f7p) v(f7n)
+ v(f8p) v(f8n) v(f9p) v(f9n) v(f10p) v(f10n) v(f11p) v(f11n)
+ v(f12p) v(f12n) v(f13p) v(f13n) v(f14p) v(f14n) v(f15p) v(f15n)
+ v(xfine0.gp) v(xfine0.gn) v(xfine1.gp) v(xfine1.gn) v(xfine2.gp) v(xfine2.gn) v(xfine3.gp) v(xfine3.gn)
+ v(xfine4.gp) v(xfine4.gn) v(xfine5.gp) v(xfine5.gn) v(xfine6.gp) v(xfine6.gn) v(xfine7.gp) v(xfine7.gn)
+ v(xfine8.gp) v(xfine8.gn) v(xfine9.gp) v(xfine9.gn) v(xfine10.gp) v(xfine10.gn) v(xfine11.gp) v(xfine11.gn)
+ v(xfine12.gp) v(xfine12.gn) v(xfine13.gp) v(xfine13.gn) v(xfine14.gp) v(xfine14.gn) v(xfine15.gp) v(xfine15.gn)
.endc

.end
