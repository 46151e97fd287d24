v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ladder.sch  graded reference ladder with decoupling
--------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=vrefn}
C {opin.sym} -600 -760 0 0 {name=p3 lab=tap0}
C {opin.sym} -600 -740 0 0 {name=p4 lab=tap1}
C {opin.sym} -600 -720 0 0 {name=p5 lab=tap2}
C {opin.sym} -600 -700 0 0 {name=p6 lab=tap3}
C {opin.sym} -600 -680 0 0 {name=p7 lab=tap4}
C {opin.sym} -600 -660 0 0 {name=p8 lab=tap5}
C {opin.sym} -600 -640 0 0 {name=p9 lab=tap6}
C {opin.sym} -600 -620 0 0 {name=p10 lab=tap7}
C {opin.sym} -600 -600 0 0 {name=p11 lab=tap8}
C {opin.sym} -600 -580 0 0 {name=p12 lab=tap9}
C {opin.sym} -600 -560 0 0 {name=p13 lab=tap10}
C {opin.sym} -600 -540 0 0 {name=p14 lab=tap11}
C {opin.sym} -600 -520 0 0 {name=p15 lab=tap12}
C {opin.sym} -600 -500 0 0 {name=p16 lab=tap13}
C {opin.sym} -600 -480 0 0 {name=p17 lab=tap14}
C {opin.sym} -600 -460 0 0 {name=p18 lab=tap15}
C {iopin.sym} -600 -440 0 0 {name=p19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=R1 L=2.025 W=5.73 model=res_high_po spiceprefix=X mult=24}
C {lab_pin.sym} 0 -730 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} 0 -670 0 1 {name=l2 lab=tap15}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=vss}
T {half unit, end tap offset} 30 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -620 0 0 {name=R2 L=2.065 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -650 0 1 {name=l4 lab=tap15}
C {lab_pin.sym} 0 -590 0 1 {name=l5 lab=tap14}
C {lab_pin.sym} -20 -620 0 0 {name=l6 lab=vss}
T {graded for 1977 uA} 30 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -540 0 0 {name=R3 L=2.1 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -570 0 1 {name=l7 lab=tap14}
C {lab_pin.sym} 0 -510 0 1 {name=l8 lab=tap13}
C {lab_pin.sym} -20 -540 0 0 {name=l9 lab=vss}
T {graded for 1956 uA} 30 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -460 0 0 {name=R4 L=2.13 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -490 0 1 {name=l10 lab=tap13}
C {lab_pin.sym} 0 -430 0 1 {name=l11 lab=tap12}
C {lab_pin.sym} -20 -460 0 0 {name=l12 lab=vss}
T {graded for 1939 uA} 30 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -380 0 0 {name=R5 L=2.155 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -410 0 1 {name=l13 lab=tap12}
C {lab_pin.sym} 0 -350 0 1 {name=l14 lab=tap11}
C {lab_pin.sym} -20 -380 0 0 {name=l15 lab=vss}
T {graded for 1925 uA} 30 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R6 L=2.175 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -330 0 1 {name=l16 lab=tap11}
C {lab_pin.sym} 0 -270 0 1 {name=l17 lab=tap10}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=vss}
T {graded for 1914 uA} 30 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -220 0 0 {name=R7 L=2.19 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -250 0 1 {name=l19 lab=tap10}
C {lab_pin.sym} 0 -190 0 1 {name=l20 lab=tap9}
C {lab_pin.sym} -20 -220 0 0 {name=l21 lab=vss}
T {graded for 1906 uA} 30 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -140 0 0 {name=R8 L=2.195 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -170 0 1 {name=l22 lab=tap9}
C {lab_pin.sym} 0 -110 0 1 {name=l23 lab=tap8}
C {lab_pin.sym} -20 -140 0 0 {name=l24 lab=vss}
T {graded for 1902 uA} 30 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R9 L=2.2 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -90 0 1 {name=l25 lab=tap8}
C {lab_pin.sym} 0 -30 0 1 {name=l26 lab=tap7}
C {lab_pin.sym} -20 -60 0 0 {name=l27 lab=vss}
T {graded for 1900 uA} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 20 0 0 {name=R10 L=2.195 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 -10 0 1 {name=l28 lab=tap7}
C {lab_pin.sym} 0 50 0 1 {name=l29 lab=tap6}
C {lab_pin.sym} -20 20 0 0 {name=l30 lab=vss}
T {graded for 1902 uA} 30 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R11 L=2.19 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 70 0 1 {name=l31 lab=tap6}
C {lab_pin.sym} 0 130 0 1 {name=l32 lab=tap5}
C {lab_pin.sym} -20 100 0 0 {name=l33 lab=vss}
T {graded for 1906 uA} 30 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 180 0 0 {name=R12 L=2.175 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 150 0 1 {name=l34 lab=tap5}
C {lab_pin.sym} 0 210 0 1 {name=l35 lab=tap4}
C {lab_pin.sym} -20 180 0 0 {name=l36 lab=vss}
T {graded for 1914 uA} 30 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R13 L=2.155 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 230 0 1 {name=l37 lab=tap4}
C {lab_pin.sym} 0 290 0 1 {name=l38 lab=tap3}
C {lab_pin.sym} -20 260 0 0 {name=l39 lab=vss}
T {graded for 1925 uA} 30 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 340 0 0 {name=R14 L=2.13 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 310 0 1 {name=l40 lab=tap3}
C {lab_pin.sym} 0 370 0 1 {name=l41 lab=tap2}
C {lab_pin.sym} -20 340 0 0 {name=l42 lab=vss}
T {graded for 1939 uA} 30 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=R15 L=2.1 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 390 0 1 {name=l43 lab=tap2}
C {lab_pin.sym} 0 450 0 1 {name=l44 lab=tap1}
C {lab_pin.sym} -20 420 0 0 {name=l45 lab=vss}
T {graded for 1956 uA} 30 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R16 L=2.065 W=5.73 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 0 470 0 1 {name=l46 lab=tap1}
C {lab_pin.sym} 0 530 0 1 {name=l47 lab=tap0}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=vss}
T {graded for 1977 uA} 30 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 580 0 0 {name=R17 L=2.025 W=5.73 model=res_high_po spiceprefix=X mult=24}
C {lab_pin.sym} 0 550 0 1 {name=l49 lab=tap0}
C {lab_pin.sym} 0 610 0 1 {name=l50 lab=vrefn}
C {lab_pin.sym} -20 580 0 0 {name=l51 lab=vss}
T {half unit, end tap offset} 30 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -630 0 1 {name=l52 lab=vrefp}
C {lab_pin.sym} 500 -570 0 1 {name=l53 lab=vss}
T {reference decoupling} 530 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=l54 lab=vrefn}
C {lab_pin.sym} 500 -370 0 1 {name=l55 lab=vss}
T {reference decoupling} 530 -410 0 0 0.2 0.2 {}
