v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
coarse_comparator.sch     coarse comparator, StrongARM and SR latch
------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -340 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
T {StrongARM latch} 160 -510 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=dp}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
T {pair 1/0.15, matches front-end dummies} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 600 -400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 640 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 -400 0 1 {name=l8 lab=vss}
T {pair 1/0.15, matches front-end dummies} 680 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 -400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=vss}
T {clock switch tail} 1100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -400 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -430 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1440 -400 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1480 -370 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 1480 -400 0 1 {name=l16 lab=vss}
T {latch nfet, fast regeneration} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 180 -140 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 220 -110 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 220 -140 0 1 {name=l20 lab=vss}
T {latch nfet, fast regeneration} 260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -140 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -110 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 600 -140 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 640 -170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 -140 0 1 {name=l24 lab=vdd}
T {latch pfet, restores the high side} 680 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -140 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1020 -140 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1060 -170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 -140 0 1 {name=l28 lab=vdd}
T {latch pfet, restores the high side} 1100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -140 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -110 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1440 -140 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1480 -170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1480 -140 0 1 {name=l32 lab=vdd}
T {output reset within the low phase} 1520 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 180 120 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 220 90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 120 0 1 {name=l36 lab=vdd}
T {output reset within the low phase} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 150 0 1 {name=l37 lab=dp}
C {lab_pin.sym} 600 120 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 640 90 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 640 120 0 1 {name=l40 lab=vdd}
T {precharge of inner nodes} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 120 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l41 lab=dn}
C {lab_pin.sym} 1020 120 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1060 90 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 120 0 1 {name=l44 lab=vdd}
T {precharge of inner nodes} 1100 160 0 0 0.2 0.2 {}
T {Output buffers and NOR SR latch} 160 430 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l1000 lab=pq}
C {lab_pin.sym} 180 540 0 0 {name=l1001 lab=rn}
C {lab_pin.sym} 220 510 0 1 {name=l1002 lab=vdd}
C {lab_pin.sym} 220 540 0 1 {name=l1003 lab=vdd}
T {NOR pull-up, series pair} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 540 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l1004 lab=q}
C {lab_pin.sym} 600 540 0 0 {name=l1005 lab=qb}
C {lab_pin.sym} 640 510 0 1 {name=l1006 lab=pq}
C {lab_pin.sym} 640 540 0 1 {name=l1007 lab=vdd}
T {NOR pull-up, series pair} 680 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l1008 lab=q}
C {lab_pin.sym} 1020 540 0 0 {name=l1009 lab=rn}
C {lab_pin.sym} 1060 570 0 1 {name=l1010 lab=vss}
C {lab_pin.sym} 1060 540 0 1 {name=l1011 lab=vss}
T {minimum pull-down} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 540 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 1 {name=l1012 lab=q}
C {lab_pin.sym} 1440 540 0 0 {name=l1013 lab=qb}
C {lab_pin.sym} 1480 570 0 1 {name=l1014 lab=vss}
C {lab_pin.sym} 1480 540 0 1 {name=l1015 lab=vss}
T {minimum pull-down} 1520 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l1016 lab=pqb}
C {lab_pin.sym} 180 800 0 0 {name=l1017 lab=sn}
C {lab_pin.sym} 220 770 0 1 {name=l1018 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l1019 lab=vdd}
T {NOR pull-up, series pair} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l1020 lab=qb}
C {lab_pin.sym} 600 800 0 0 {name=l1021 lab=q}
C {lab_pin.sym} 640 770 0 1 {name=l1022 lab=pqb}
C {lab_pin.sym} 640 800 0 1 {name=l1023 lab=vdd}
T {NOR pull-up, series pair} 680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l1024 lab=qb}
C {lab_pin.sym} 1020 800 0 0 {name=l1025 lab=sn}
C {lab_pin.sym} 1060 830 0 1 {name=l1026 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l1027 lab=vss}
T {minimum pull-down} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l1028 lab=qb}
C {lab_pin.sym} 1440 800 0 0 {name=l1029 lab=q}
C {lab_pin.sym} 1480 830 0 1 {name=l1030 lab=vss}
C {lab_pin.sym} 1480 800 0 1 {name=l1031 lab=vss}
T {minimum pull-down} 1520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l1032 lab=sn}
C {lab_pin.sym} 180 960 0 0 {name=l1033 lab=outn}
C {lab_pin.sym} 220 930 0 1 {name=l1034 lab=vdd}
C {lab_pin.sym} 220 960 0 1 {name=l1035 lab=vdd}
T {buffer, same load on outp and outn} 260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 960 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 930 0 1 {name=l1036 lab=sn}
C {lab_pin.sym} 600 960 0 0 {name=l1037 lab=outn}
C {lab_pin.sym} 640 990 0 1 {name=l1038 lab=vss}
C {lab_pin.sym} 640 960 0 1 {name=l1039 lab=vss}
T {buffer, same load on outp and outn} 680 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 990 0 1 {name=l1040 lab=rn}
C {lab_pin.sym} 1020 960 0 0 {name=l1041 lab=outp}
C {lab_pin.sym} 1060 930 0 1 {name=l1042 lab=vdd}
C {lab_pin.sym} 1060 960 0 1 {name=l1043 lab=vdd}
T {buffer, same load on outp and outn} 1100 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 960 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 930 0 1 {name=l1044 lab=rn}
C {lab_pin.sym} 1440 960 0 0 {name=l1045 lab=outp}
C {lab_pin.sym} 1480 990 0 1 {name=l1046 lab=vss}
C {lab_pin.sym} 1480 960 0 1 {name=l1047 lab=vss}
T {buffer, same load on outp and outn} 1520 1000 0 0 0.2 0.2 {}
