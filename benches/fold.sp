* fold_core triangle bench

* ---------------------------------------------------------------------------
* fold.sp                  fine-signal slopes and delays on a fast triangle
* ---------------------------------------------------------------------------
* fold_core comes from the configuration, schematic or extracted. The ladder,
* preamplifiers, bias and comparators are the schematic cells.

.include build/netlist/ladder.spice
.include build/netlist/preamp.spice
.include build/netlist/bias.spice
.include build/netlist/comparator.spice
.include build/netlist/coarse_comparator.spice
.include spice/fold_frontend.spice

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

* The idle comparators' output latches have no defined state with the clock
* low, and the operating point leaves some at the metastable point, which
* slows the transient to a crawl. Their outputs start low.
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

* Triangle between +-0.65625 V differential (10 LSB beyond full scale) at
* 0.14133 V/ns, the peak slope of the 47.66 MHz, 0.472 V sine (9.05 LSB/ns),
* 9.2866 ns a leg, after a 2 ns hold. The post script reads the third and
* fourth legs, each entered from a turn.
.param amplitude = 0.65625
.param leg       = 9.2866n
.param hold      = 2n
vdiff diff 0 pwl(0 {-amplitude} {hold} {-amplitude} {hold+leg} {amplitude}
+ {hold+2*leg} {-amplitude} {hold+3*leg} {amplitude} {hold+4*leg} {-amplitude}
+ {hold+5*leg} {amplitude})
vcm_src cm 0 1.0
einp vinp_s cm diff 0  0.5
einn vinn_s cm diff 0 -0.5
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------

.save v(vinp) v(vinn) v(vrefp) v(vrefn)
+ v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(f3p) v(f3n)
+ v(f4p) v(f4n) v(f5p) v(f5n) v(f6p) v(f6n) v(f7p) v(f7n)
+ v(f8p) v(f8n) v(f9p) v(f9n) v(f10p) v(f10n) v(f11p) v(f11n)
+ v(f12p) v(f12n) v(f13p) v(f13n) v(f14p) v(f14n) v(f15p) v(f15n)

.option klu

.control
set num_threads=1

* 10 ps, 0.09 LSB, at most between points; 4 ns past the fourth leg for the
* last delayed crossings
tran 1p 43.15n 0 10p

set wr_singlescale
set wr_vecnames
wrdata fold.dat v(vinp) v(vinn) v(vrefp) v(vrefn)
+ v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(f3p) v(f3n)
+ v(f4p) v(f4n) v(f5p) v(f5n) v(f6p) v(f6n) v(f7p) v(f7n)
+ v(f8p) v(f8n) v(f9p) v(f9n) v(f10p) v(f10n) v(f11p) v(f11n)
+ v(f12p) v(f12n) v(f13p) v(f13n) v(f14p) v(f14n) v(f15p) v(f15n)
.endc

.end
