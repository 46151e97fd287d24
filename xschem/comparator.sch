v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch     fine comparator, trim DAC and calibration switches
------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vcm}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=clk}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=cal}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=t4}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=t3}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=t2}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=t1}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=t0}
C {opin.sym} -300 -200 0 0 {name=p11 lab=q}
C {ipin.sym} -300 -180 0 0 {name=p12 lab=nbias}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p14 lab=vss}
T {StrongARM latch} 160 -510 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M1 L=0.2 W=14 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=dp}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
T {pair 14/0.2, raw sigma 7 mV} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M2 L=0.2 W=14 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 600 -400 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 640 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 -400 0 1 {name=l8 lab=vss}
T {pair 14/0.2, raw sigma 7 mV} 680 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 -400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=ts}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=vss}
T {clock switch, low drop} 1100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -400 0 0 {name=M4 L=0.15 W=10.4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -430 0 1 {name=l13 lab=ts}
C {lab_pin.sym} 1440 -400 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1480 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 -400 0 1 {name=l16 lab=vss}
T {tail current sets trim step} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 180 -140 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 220 -110 0 1 {name=l19 lab=dp}
C {lab_pin.sym} 220 -140 0 1 {name=l20 lab=vss}
T {latch nfet, fast regeneration} 260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -140 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 600 -140 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 640 -110 0 1 {name=l23 lab=dn}
C {lab_pin.sym} 640 -140 0 1 {name=l24 lab=vss}
T {latch nfet, fast regeneration} 680 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -140 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1020 -140 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1060 -170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 -140 0 1 {name=l28 lab=vdd}
T {latch pfet, restores the high side} 1100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -140 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -110 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 1440 -140 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1480 -170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1480 -140 0 1 {name=l32 lab=vdd}
T {latch pfet, restores the high side} 1520 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 180 120 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 220 90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 120 0 1 {name=l36 lab=vdd}
T {output reset within the low phase} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 120 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 150 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 600 120 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 640 90 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 640 120 0 1 {name=l40 lab=vdd}
T {output reset within the low phase} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 120 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l41 lab=dp}
C {lab_pin.sym} 1020 120 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1060 90 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 120 0 1 {name=l44 lab=vdd}
T {precharge, clocked with the tail} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 120 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 150 0 1 {name=l45 lab=dn}
C {lab_pin.sym} 1440 120 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1480 90 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 120 0 1 {name=l48 lab=vdd}
T {precharge, clocked with the tail} 1520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 180 380 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 220 350 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 220 380 0 1 {name=l52 lab=vdd}
T {equalizes dp and dn in reset} 260 420 0 0 0.2 0.2 {}
T {Output buffers and NOR SR latch} 160 690 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l1000 lab=pq}
C {lab_pin.sym} 180 800 0 0 {name=l1001 lab=rn}
C {lab_pin.sym} 220 770 0 1 {name=l1002 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l1003 lab=vdd}
T {NOR pull-up, series pair} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l1004 lab=q}
C {lab_pin.sym} 600 800 0 0 {name=l1005 lab=qb}
C {lab_pin.sym} 640 770 0 1 {name=l1006 lab=pq}
C {lab_pin.sym} 640 800 0 1 {name=l1007 lab=vdd}
T {NOR pull-up, series pair} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l1008 lab=q}
C {lab_pin.sym} 1020 800 0 0 {name=l1009 lab=rn}
C {lab_pin.sym} 1060 830 0 1 {name=l1010 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l1011 lab=vss}
T {minimum pull-down} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l1012 lab=q}
C {lab_pin.sym} 1440 800 0 0 {name=l1013 lab=qb}
C {lab_pin.sym} 1480 830 0 1 {name=l1014 lab=vss}
C {lab_pin.sym} 1480 800 0 1 {name=l1015 lab=vss}
T {minimum pull-down} 1520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1060 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l1016 lab=pqb}
C {lab_pin.sym} 180 1060 0 0 {name=l1017 lab=sn}
C {lab_pin.sym} 220 1030 0 1 {name=l1018 lab=vdd}
C {lab_pin.sym} 220 1060 0 1 {name=l1019 lab=vdd}
T {NOR pull-up, series pair} 260 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1060 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1090 0 1 {name=l1020 lab=qb}
C {lab_pin.sym} 600 1060 0 0 {name=l1021 lab=q}
C {lab_pin.sym} 640 1030 0 1 {name=l1022 lab=pqb}
C {lab_pin.sym} 640 1060 0 1 {name=l1023 lab=vdd}
T {NOR pull-up, series pair} 680 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1060 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l1024 lab=qb}
C {lab_pin.sym} 1020 1060 0 0 {name=l1025 lab=sn}
C {lab_pin.sym} 1060 1090 0 1 {name=l1026 lab=vss}
C {lab_pin.sym} 1060 1060 0 1 {name=l1027 lab=vss}
T {minimum pull-down} 1100 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1060 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l1028 lab=qb}
C {lab_pin.sym} 1440 1060 0 0 {name=l1029 lab=q}
C {lab_pin.sym} 1480 1090 0 1 {name=l1030 lab=vss}
C {lab_pin.sym} 1480 1060 0 1 {name=l1031 lab=vss}
T {minimum pull-down} 1520 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1220 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l1032 lab=sn}
C {lab_pin.sym} 180 1220 0 0 {name=l1033 lab=outn}
C {lab_pin.sym} 220 1190 0 1 {name=l1034 lab=vdd}
C {lab_pin.sym} 220 1220 0 1 {name=l1035 lab=vdd}
T {buffer, same load on outp and outn} 260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1220 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1190 0 1 {name=l1036 lab=sn}
C {lab_pin.sym} 600 1220 0 0 {name=l1037 lab=outn}
C {lab_pin.sym} 640 1250 0 1 {name=l1038 lab=vss}
C {lab_pin.sym} 640 1220 0 1 {name=l1039 lab=vss}
T {buffer, same load on outp and outn} 680 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1220 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l1040 lab=rn}
C {lab_pin.sym} 1020 1220 0 0 {name=l1041 lab=outp}
C {lab_pin.sym} 1060 1190 0 1 {name=l1042 lab=vdd}
C {lab_pin.sym} 1060 1220 0 1 {name=l1043 lab=vdd}
T {buffer, same load on outp and outn} 1100 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1220 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1190 0 1 {name=l1044 lab=rn}
C {lab_pin.sym} 1440 1220 0 0 {name=l1045 lab=outp}
C {lab_pin.sym} 1480 1250 0 1 {name=l1046 lab=vss}
C {lab_pin.sym} 1480 1220 0 1 {name=l1047 lab=vss}
T {buffer, same load on outp and outn} 1520 1260 0 0 0.2 0.2 {}
T {Calibration switches} 160 1370 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1480 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l85 lab=calb}
C {lab_pin.sym} 180 1480 0 0 {name=l86 lab=cal}
C {lab_pin.sym} 220 1450 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 220 1480 0 1 {name=l88 lab=vdd}
T {drives eight switch gates} 260 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1480 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1450 0 1 {name=l89 lab=calb}
C {lab_pin.sym} 600 1480 0 0 {name=l90 lab=cal}
C {lab_pin.sym} 640 1510 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 640 1480 0 1 {name=l92 lab=vss}
T {drives eight switch gates} 680 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1480 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1450 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 1020 1480 0 0 {name=l94 lab=calb}
C {lab_pin.sym} 1060 1510 0 1 {name=l95 lab=inp}
C {lab_pin.sym} 1060 1480 0 1 {name=l96 lab=vss}
T {series switch, low on-resistance at 1.3 V} 1100 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1480 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1510 0 1 {name=l97 lab=gp}
C {lab_pin.sym} 1440 1480 0 0 {name=l98 lab=cal}
C {lab_pin.sym} 1480 1450 0 1 {name=l99 lab=inp}
C {lab_pin.sym} 1480 1480 0 1 {name=l100 lab=vdd}
T {series switch, low on-resistance at 1.3 V} 1520 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1740 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1710 0 1 {name=l101 lab=gn}
C {lab_pin.sym} 180 1740 0 0 {name=l102 lab=calb}
C {lab_pin.sym} 220 1770 0 1 {name=l103 lab=inn}
C {lab_pin.sym} 220 1740 0 1 {name=l104 lab=vss}
T {series switch, low on-resistance at 1.3 V} 260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1740 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l105 lab=gn}
C {lab_pin.sym} 600 1740 0 0 {name=l106 lab=cal}
C {lab_pin.sym} 640 1710 0 1 {name=l107 lab=inn}
C {lab_pin.sym} 640 1740 0 1 {name=l108 lab=vdd}
T {series switch, low on-resistance at 1.3 V} 680 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1740 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1710 0 1 {name=l109 lab=gp}
C {lab_pin.sym} 1020 1740 0 0 {name=l110 lab=cal}
C {lab_pin.sym} 1060 1770 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 1060 1740 0 1 {name=l112 lab=vss}
T {ties the gate to vcm in cal} 1100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1740 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l113 lab=gp}
C {lab_pin.sym} 1440 1740 0 0 {name=l114 lab=calb}
C {lab_pin.sym} 1480 1710 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 1480 1740 0 1 {name=l116 lab=vdd}
T {ties the gate to vcm in cal} 1520 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l117 lab=gn}
C {lab_pin.sym} 180 2000 0 0 {name=l118 lab=cal}
C {lab_pin.sym} 220 2030 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 220 2000 0 1 {name=l120 lab=vss}
T {ties the gate to vcm in cal} 260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2000 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2030 0 1 {name=l121 lab=gn}
C {lab_pin.sym} 600 2000 0 0 {name=l122 lab=calb}
C {lab_pin.sym} 640 1970 0 1 {name=l123 lab=vcm}
C {lab_pin.sym} 640 2000 0 1 {name=l124 lab=vdd}
T {ties the gate to vcm in cal} 680 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l125 lab=gp}
C {lab_pin.sym} 1020 2000 0 0 {name=l126 lab=cal}
C {lab_pin.sym} 1060 2030 0 1 {name=l127 lab=gn}
C {lab_pin.sym} 1060 2000 0 1 {name=l128 lab=vss}
T {shorts gp to gn in cal, low R against kickback} 1100 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2000 0 0 {name=M47 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2030 0 1 {name=l129 lab=gp}
C {lab_pin.sym} 1440 2000 0 0 {name=l130 lab=calb}
C {lab_pin.sym} 1480 1970 0 1 {name=l131 lab=gn}
C {lab_pin.sym} 1480 2000 0 1 {name=l132 lab=vdd}
T {shorts gp to gn in cal, conducts at 1.2 V cold} 1520 2040 0 0 0.2 0.2 {}
T {Trim DAC} 160 2310 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2420 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2390 0 1 {name=l_M32_d lab=dp}
C {lab_pin.sym} 180 2420 0 0 {name=l_M32_g lab=vcm}
C {lab_pin.sym} 220 2450 0 1 {name=l_M32_s lab=x0}
C {lab_pin.sym} 220 2420 0 1 {name=l_M32_b lab=vss}
T {1 replica unit, L 0.5 quasi-static} 260 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2420 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2390 0 1 {name=l_M33_d lab=x0}
C {lab_pin.sym} 600 2420 0 0 {name=l_M33_g lab=t0}
C {lab_pin.sym} 640 2450 0 1 {name=l_M33_s lab=tail}
C {lab_pin.sym} 640 2420 0 1 {name=l_M33_b lab=vss}
T {bit switch, small drop} 680 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2420 0 0 {name=M34 L=0.5 W=0.84 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2390 0 1 {name=l_M34_d lab=dp}
C {lab_pin.sym} 1020 2420 0 0 {name=l_M34_g lab=vcm}
C {lab_pin.sym} 1060 2450 0 1 {name=l_M34_s lab=x1}
C {lab_pin.sym} 1060 2420 0 1 {name=l_M34_b lab=vss}
T {2 replica units, L 0.5 quasi-static} 1100 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2420 0 0 {name=M35 L=0.15 W=1.68 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2390 0 1 {name=l_M35_d lab=x1}
C {lab_pin.sym} 1440 2420 0 0 {name=l_M35_g lab=t1}
C {lab_pin.sym} 1480 2450 0 1 {name=l_M35_s lab=tail}
C {lab_pin.sym} 1480 2420 0 1 {name=l_M35_b lab=vss}
T {bit switch, small drop} 1520 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2680 0 0 {name=M36 L=0.5 W=1.68 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2650 0 1 {name=l_M36_d lab=dp}
C {lab_pin.sym} 180 2680 0 0 {name=l_M36_g lab=vcm}
C {lab_pin.sym} 220 2710 0 1 {name=l_M36_s lab=x2}
C {lab_pin.sym} 220 2680 0 1 {name=l_M36_b lab=vss}
T {4 replica units, L 0.5 quasi-static} 260 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2680 0 0 {name=M37 L=0.15 W=3.36 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2650 0 1 {name=l_M37_d lab=x2}
C {lab_pin.sym} 600 2680 0 0 {name=l_M37_g lab=t2}
C {lab_pin.sym} 640 2710 0 1 {name=l_M37_s lab=tail}
C {lab_pin.sym} 640 2680 0 1 {name=l_M37_b lab=vss}
T {bit switch, small drop} 680 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2680 0 0 {name=M38 L=0.5 W=3.36 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2650 0 1 {name=l_M38_d lab=dp}
C {lab_pin.sym} 1020 2680 0 0 {name=l_M38_g lab=vcm}
C {lab_pin.sym} 1060 2710 0 1 {name=l_M38_s lab=x3}
C {lab_pin.sym} 1060 2680 0 1 {name=l_M38_b lab=vss}
T {8 replica units, L 0.5 quasi-static} 1100 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2680 0 0 {name=M39 L=0.15 W=6.72 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2650 0 1 {name=l_M39_d lab=x3}
C {lab_pin.sym} 1440 2680 0 0 {name=l_M39_g lab=t3}
C {lab_pin.sym} 1480 2710 0 1 {name=l_M39_s lab=tail}
C {lab_pin.sym} 1480 2680 0 1 {name=l_M39_b lab=vss}
T {bit switch, small drop} 1520 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2940 0 0 {name=M40 L=0.5 W=6.72 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2910 0 1 {name=l_M40_d lab=dp}
C {lab_pin.sym} 180 2940 0 0 {name=l_M40_g lab=vcm}
C {lab_pin.sym} 220 2970 0 1 {name=l_M40_s lab=x4}
C {lab_pin.sym} 220 2940 0 1 {name=l_M40_b lab=vss}
T {16 replica units, L 0.5 quasi-static} 260 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2940 0 0 {name=M41 L=0.15 W=13.44 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2910 0 1 {name=l_M41_d lab=x4}
C {lab_pin.sym} 600 2940 0 0 {name=l_M41_g lab=t4}
C {lab_pin.sym} 640 2970 0 1 {name=l_M41_s lab=tail}
C {lab_pin.sym} 640 2940 0 1 {name=l_M41_b lab=vss}
T {bit switch, small drop} 680 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2940 0 0 {name=M42 L=0.5 W=6.72 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2910 0 1 {name=l_M42_d lab=dn}
C {lab_pin.sym} 1020 2940 0 0 {name=l_M42_g lab=vcm}
C {lab_pin.sym} 1060 2970 0 1 {name=l_M42_s lab=xr}
C {lab_pin.sym} 1060 2940 0 1 {name=l_M42_b lab=vss}
T {16 units, zero at code 16} 1100 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2940 0 0 {name=M43 L=0.15 W=13.44 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2910 0 1 {name=l_M43_d lab=xr}
C {lab_pin.sym} 1440 2940 0 0 {name=l_M43_g lab=vdd}
C {lab_pin.sym} 1480 2970 0 1 {name=l_M43_s lab=tail}
C {lab_pin.sym} 1480 2940 0 1 {name=l_M43_b lab=vss}
T {matches the bit switches} 1520 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3200 0 0 {name=M44 L=0.5 W=6.3 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l_M44_d lab=dn}
C {lab_pin.sym} 180 3200 0 0 {name=l_M44_g lab=vcm}
C {lab_pin.sym} 220 3230 0 1 {name=l_M44_s lab=xd}
C {lab_pin.sym} 220 3200 0 1 {name=l_M44_b lab=vss}
T {idle units balance dp drains} 260 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3200 0 0 {name=M45 L=0.15 W=12.6 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3170 0 1 {name=l_M45_d lab=xd}
C {lab_pin.sym} 600 3200 0 0 {name=l_M45_g lab=vss}
C {lab_pin.sym} 640 3230 0 1 {name=l_M45_s lab=tail}
C {lab_pin.sym} 640 3200 0 1 {name=l_M45_b lab=vss}
T {off, like an idle bit} 680 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3200 0 0 {name=M52 L=1.05 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 1 {name=l2000 lab=dn}
C {lab_pin.sym} 1020 3200 0 0 {name=l2001 lab=vcm}
C {lab_pin.sym} 1060 3230 0 1 {name=l2002 lab=xc}
C {lab_pin.sym} 1060 3200 0 1 {name=l2003 lab=vss}
T {cal only, half a step at L 1.05, L 0.8 gave a whole step} 1100 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3200 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3170 0 1 {name=l2004 lab=xc}
C {lab_pin.sym} 1440 3200 0 0 {name=l2005 lab=cal}
C {lab_pin.sym} 1480 3230 0 1 {name=l2006 lab=tail}
C {lab_pin.sym} 1480 3200 0 1 {name=l2007 lab=vss}
T {on while cal is high} 1520 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3460 0 0 {name=M54 L=1.05 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3430 0 1 {name=l2008 lab=dp}
C {lab_pin.sym} 180 3460 0 0 {name=l2009 lab=vcm}
C {lab_pin.sym} 220 3490 0 1 {name=l2010 lab=xe}
C {lab_pin.sym} 220 3460 0 1 {name=l2011 lab=vss}
T {idle, matches M52 on dp} 260 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3460 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3430 0 1 {name=l2012 lab=xe}
C {lab_pin.sym} 600 3460 0 0 {name=l2013 lab=vss}
C {lab_pin.sym} 640 3490 0 1 {name=l2014 lab=tail}
C {lab_pin.sym} 640 3460 0 1 {name=l2015 lab=vss}
T {off, like an idle bit} 680 3500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3740 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3710 0 1 {name=l_C1_p lab=vcm}
C {lab_pin.sym} 200 3770 0 1 {name=l_C1_n lab=vss}
T {1.8 pF holds vcm under unit kickback} 260 3780 0 0 0.2 0.2 {}
