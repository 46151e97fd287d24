v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
fold_core.sch  four folders with interpolation by four
--------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=a0p}
C {ipin.sym} -900 -780 0 0 {name=p2 lab=a0n}
C {ipin.sym} -900 -760 0 0 {name=p3 lab=a1p}
C {ipin.sym} -900 -740 0 0 {name=p4 lab=a1n}
C {ipin.sym} -900 -720 0 0 {name=p5 lab=a2p}
C {ipin.sym} -900 -700 0 0 {name=p6 lab=a2n}
C {ipin.sym} -900 -680 0 0 {name=p7 lab=a3p}
C {ipin.sym} -900 -660 0 0 {name=p8 lab=a3n}
C {ipin.sym} -900 -640 0 0 {name=p9 lab=a4p}
C {ipin.sym} -900 -620 0 0 {name=p10 lab=a4n}
C {ipin.sym} -900 -600 0 0 {name=p11 lab=a5p}
C {ipin.sym} -900 -580 0 0 {name=p12 lab=a5n}
C {ipin.sym} -900 -560 0 0 {name=p13 lab=a6p}
C {ipin.sym} -900 -540 0 0 {name=p14 lab=a6n}
C {ipin.sym} -900 -520 0 0 {name=p15 lab=a7p}
C {ipin.sym} -900 -500 0 0 {name=p16 lab=a7n}
C {ipin.sym} -900 -480 0 0 {name=p17 lab=a8p}
C {ipin.sym} -900 -460 0 0 {name=p18 lab=a8n}
C {ipin.sym} -900 -440 0 0 {name=p19 lab=a9p}
C {ipin.sym} -900 -420 0 0 {name=p20 lab=a9n}
C {ipin.sym} -900 -400 0 0 {name=p21 lab=a10p}
C {ipin.sym} -900 -380 0 0 {name=p22 lab=a10n}
C {ipin.sym} -900 -360 0 0 {name=p23 lab=a11p}
C {ipin.sym} -900 -340 0 0 {name=p24 lab=a11n}
C {ipin.sym} -900 -320 0 0 {name=p25 lab=a12p}
C {ipin.sym} -900 -300 0 0 {name=p26 lab=a12n}
C {ipin.sym} -900 -280 0 0 {name=p27 lab=a13p}
C {ipin.sym} -900 -260 0 0 {name=p28 lab=a13n}
C {ipin.sym} -900 -240 0 0 {name=p29 lab=a14p}
C {ipin.sym} -900 -220 0 0 {name=p30 lab=a14n}
C {ipin.sym} -900 -200 0 0 {name=p31 lab=a15p}
C {ipin.sym} -900 -180 0 0 {name=p32 lab=a15n}
C {ipin.sym} -900 -160 0 0 {name=p33 lab=endn}
C {ipin.sym} -900 -140 0 0 {name=p34 lab=endp}
C {opin.sym} -900 -120 0 0 {name=p35 lab=f0p}
C {opin.sym} -900 -100 0 0 {name=p36 lab=f0n}
C {opin.sym} -900 -80 0 0 {name=p37 lab=f1p}
C {opin.sym} -900 -60 0 0 {name=p38 lab=f1n}
C {opin.sym} -900 -40 0 0 {name=p39 lab=f2p}
C {opin.sym} -900 -20 0 0 {name=p40 lab=f2n}
C {opin.sym} -900 0 0 0 {name=p41 lab=f3p}
C {opin.sym} -900 20 0 0 {name=p42 lab=f3n}
C {opin.sym} -900 40 0 0 {name=p43 lab=f4p}
C {opin.sym} -900 60 0 0 {name=p44 lab=f4n}
C {opin.sym} -900 80 0 0 {name=p45 lab=f5p}
C {opin.sym} -900 100 0 0 {name=p46 lab=f5n}
C {opin.sym} -900 120 0 0 {name=p47 lab=f6p}
C {opin.sym} -900 140 0 0 {name=p48 lab=f6n}
C {opin.sym} -900 160 0 0 {name=p49 lab=f7p}
C {opin.sym} -900 180 0 0 {name=p50 lab=f7n}
C {opin.sym} -900 200 0 0 {name=p51 lab=f8p}
C {opin.sym} -900 220 0 0 {name=p52 lab=f8n}
C {opin.sym} -900 240 0 0 {name=p53 lab=f9p}
C {opin.sym} -900 260 0 0 {name=p54 lab=f9n}
C {opin.sym} -900 280 0 0 {name=p55 lab=f10p}
C {opin.sym} -900 300 0 0 {name=p56 lab=f10n}
C {opin.sym} -900 320 0 0 {name=p57 lab=f11p}
C {opin.sym} -900 340 0 0 {name=p58 lab=f11n}
C {opin.sym} -900 360 0 0 {name=p59 lab=f12p}
C {opin.sym} -900 380 0 0 {name=p60 lab=f12n}
C {opin.sym} -900 400 0 0 {name=p61 lab=f13p}
C {opin.sym} -900 420 0 0 {name=p62 lab=f13n}
C {opin.sym} -900 440 0 0 {name=p63 lab=f14p}
C {opin.sym} -900 460 0 0 {name=p64 lab=f14n}
C {opin.sym} -900 480 0 0 {name=p65 lab=f15p}
C {opin.sym} -900 500 0 0 {name=p66 lab=f15n}
C {opin.sym} -900 520 0 0 {name=p67 lab=vcm}
C {ipin.sym} -900 540 0 0 {name=p68 lab=nbias}
C {iopin.sym} -900 560 0 0 {name=p69 lab=vdd}
C {iopin.sym} -900 580 0 0 {name=p70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -700 0 0 {name=RL0P L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -670 0 1 {name=l2 lab=f0p}
C {lab_pin.sym} 180 -700 0 0 {name=l3 lab=vss}
T {2k, sets fold swing} 230 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -700 0 0 {name=RL0N L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -730 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 600 -670 0 1 {name=l5 lab=f0n}
C {lab_pin.sym} 580 -700 0 0 {name=l6 lab=vss}
T {2k, sets fold swing} 630 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M00A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=f0n}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=a0p}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=t0s0}
C {lab_pin.sym} 20 -300 0 1 {name=l10 lab=vss}
T {separate, 3 mV sigma} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -300 0 0 {name=M00B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -330 0 1 {name=l11 lab=f0p}
C {lab_pin.sym} 100 -300 0 0 {name=l12 lab=a0n}
C {lab_pin.sym} 140 -270 0 1 {name=l13 lab=t0s0}
C {lab_pin.sym} 140 -300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 -150 0 0 {name=M00T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -180 0 1 {name=l15 lab=t0s0}
C {lab_pin.sym} 40 -150 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 80 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 80 -150 0 1 {name=l18 lab=vss}
T {10 units, 100 uA} 130 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=M01A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l19 lab=f0p}
C {lab_pin.sym} 230 -300 0 0 {name=l20 lab=a4p}
C {lab_pin.sym} 270 -270 0 1 {name=l21 lab=t0s1}
C {lab_pin.sym} 270 -300 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 370 -300 0 0 {name=M01B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 390 -330 0 1 {name=l23 lab=f0n}
C {lab_pin.sym} 350 -300 0 0 {name=l24 lab=a4n}
C {lab_pin.sym} 390 -270 0 1 {name=l25 lab=t0s1}
C {lab_pin.sym} 390 -300 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 310 -150 0 0 {name=M01T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 -180 0 1 {name=l27 lab=t0s1}
C {lab_pin.sym} 290 -150 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 330 -120 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 330 -150 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M02A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l31 lab=f0n}
C {lab_pin.sym} 480 -300 0 0 {name=l32 lab=a8p}
C {lab_pin.sym} 520 -270 0 1 {name=l33 lab=t0s2}
C {lab_pin.sym} 520 -300 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=M02B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l35 lab=f0p}
C {lab_pin.sym} 600 -300 0 0 {name=l36 lab=a8n}
C {lab_pin.sym} 640 -270 0 1 {name=l37 lab=t0s2}
C {lab_pin.sym} 640 -300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -150 0 0 {name=M02T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -180 0 1 {name=l39 lab=t0s2}
C {lab_pin.sym} 540 -150 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 580 -120 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 580 -150 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=M03A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l43 lab=f0p}
C {lab_pin.sym} 730 -300 0 0 {name=l44 lab=a12p}
C {lab_pin.sym} 770 -270 0 1 {name=l45 lab=t0s3}
C {lab_pin.sym} 770 -300 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 870 -300 0 0 {name=M03B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 890 -330 0 1 {name=l47 lab=f0n}
C {lab_pin.sym} 850 -300 0 0 {name=l48 lab=a12n}
C {lab_pin.sym} 890 -270 0 1 {name=l49 lab=t0s3}
C {lab_pin.sym} 890 -300 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 810 -150 0 0 {name=M03T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 -180 0 1 {name=l51 lab=t0s3}
C {lab_pin.sym} 790 -150 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 830 -120 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 830 -150 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M0E0H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l55 lab=f0p}
C {lab_pin.sym} 1080 0 0 0 {name=l56 lab=endp}
C {lab_pin.sym} 1120 30 0 1 {name=l57 lab=t0e0}
C {lab_pin.sym} 1120 0 0 1 {name=l58 lab=vss}
T {half pair of signal units, fixed -1/2} 1170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=M0E0L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l59 lab=f0n}
C {lab_pin.sym} 1200 0 0 0 {name=l60 lab=endn}
C {lab_pin.sym} 1240 30 0 1 {name=l61 lab=t0e0}
C {lab_pin.sym} 1240 0 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 150 0 0 {name=M0E0T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 120 0 1 {name=l63 lab=t0e0}
C {lab_pin.sym} 1140 150 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 1180 180 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1180 150 0 1 {name=l66 lab=vss}
T {5 units, 50 uA} 1230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M0E1H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l67 lab=f0p}
C {lab_pin.sym} 1330 0 0 0 {name=l68 lab=endp}
C {lab_pin.sym} 1370 30 0 1 {name=l69 lab=t0e1}
C {lab_pin.sym} 1370 0 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1470 0 0 0 {name=M0E1L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1490 -30 0 1 {name=l71 lab=f0n}
C {lab_pin.sym} 1450 0 0 0 {name=l72 lab=endn}
C {lab_pin.sym} 1490 30 0 1 {name=l73 lab=t0e1}
C {lab_pin.sym} 1490 0 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1410 150 0 0 {name=M0E1T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 120 0 1 {name=l75 lab=t0e1}
C {lab_pin.sym} 1390 150 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 1430 180 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1430 150 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 350 0 0 {name=RI00P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 320 0 1 {name=l79 lab=f0p}
C {lab_pin.sym} 200 380 0 1 {name=l80 lab=f1p}
C {lab_pin.sym} 180 350 0 0 {name=l81 lab=vss}
T {1.14k, short tap delay} 230 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 470 0 0 {name=RI01P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 440 0 1 {name=l82 lab=f1p}
C {lab_pin.sym} 200 500 0 1 {name=l83 lab=f2p}
C {lab_pin.sym} 180 470 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 590 0 0 {name=RI02P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 560 0 1 {name=l85 lab=f2p}
C {lab_pin.sym} 200 620 0 1 {name=l86 lab=f3p}
C {lab_pin.sym} 180 590 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 710 0 0 {name=RI03P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 680 0 1 {name=l88 lab=f3p}
C {lab_pin.sym} 200 740 0 1 {name=l89 lab=f4p}
C {lab_pin.sym} 180 710 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 350 0 0 {name=RI00N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 320 0 1 {name=l91 lab=f0n}
C {lab_pin.sym} 600 380 0 1 {name=l92 lab=f1n}
C {lab_pin.sym} 580 350 0 0 {name=l93 lab=vss}
T {1.14k, short tap delay} 630 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 470 0 0 {name=RI01N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 440 0 1 {name=l94 lab=f1n}
C {lab_pin.sym} 600 500 0 1 {name=l95 lab=f2n}
C {lab_pin.sym} 580 470 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 590 0 0 {name=RI02N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 560 0 1 {name=l97 lab=f2n}
C {lab_pin.sym} 600 620 0 1 {name=l98 lab=f3n}
C {lab_pin.sym} 580 590 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 710 0 0 {name=RI03N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 680 0 1 {name=l100 lab=f3n}
C {lab_pin.sym} 600 740 0 1 {name=l101 lab=f4n}
C {lab_pin.sym} 580 710 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 350 0 0 {name=RV0P L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 320 0 1 {name=l103 lab=f0p}
C {lab_pin.sym} 1100 380 0 1 {name=l104 lab=vcm}
C {lab_pin.sym} 1080 350 0 0 {name=l105 lab=vss}
T {44k, light common-mode tap} 1130 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 500 0 0 {name=RV0N L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 470 0 1 {name=l106 lab=f0n}
C {lab_pin.sym} 1100 530 0 1 {name=l107 lab=vcm}
C {lab_pin.sym} 1080 500 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -700 0 0 {name=RL1P L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -730 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1800 -670 0 1 {name=l110 lab=f4p}
C {lab_pin.sym} 1780 -700 0 0 {name=l111 lab=vss}
T {2k, sets fold swing} 1830 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -700 0 0 {name=RL1N L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -730 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2200 -670 0 1 {name=l113 lab=f4n}
C {lab_pin.sym} 2180 -700 0 0 {name=l114 lab=vss}
T {2k, sets fold swing} 2230 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M10A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l115 lab=f4n}
C {lab_pin.sym} 1580 -300 0 0 {name=l116 lab=a1p}
C {lab_pin.sym} 1620 -270 0 1 {name=l117 lab=t1s0}
C {lab_pin.sym} 1620 -300 0 1 {name=l118 lab=vss}
T {separate, 3 mV sigma} 1670 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -300 0 0 {name=M10B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -330 0 1 {name=l119 lab=f4p}
C {lab_pin.sym} 1700 -300 0 0 {name=l120 lab=a1n}
C {lab_pin.sym} 1740 -270 0 1 {name=l121 lab=t1s0}
C {lab_pin.sym} 1740 -300 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -150 0 0 {name=M10T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -180 0 1 {name=l123 lab=t1s0}
C {lab_pin.sym} 1640 -150 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 1680 -120 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1680 -150 0 1 {name=l126 lab=vss}
T {10 units, 100 uA} 1730 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -300 0 0 {name=M11A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -330 0 1 {name=l127 lab=f4p}
C {lab_pin.sym} 1830 -300 0 0 {name=l128 lab=a5p}
C {lab_pin.sym} 1870 -270 0 1 {name=l129 lab=t1s1}
C {lab_pin.sym} 1870 -300 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1970 -300 0 0 {name=M11B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1990 -330 0 1 {name=l131 lab=f4n}
C {lab_pin.sym} 1950 -300 0 0 {name=l132 lab=a5n}
C {lab_pin.sym} 1990 -270 0 1 {name=l133 lab=t1s1}
C {lab_pin.sym} 1990 -300 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1910 -150 0 0 {name=M11T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 -180 0 1 {name=l135 lab=t1s1}
C {lab_pin.sym} 1890 -150 0 0 {name=l136 lab=nbias}
C {lab_pin.sym} 1930 -120 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1930 -150 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=M12A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l139 lab=f4n}
C {lab_pin.sym} 2080 -300 0 0 {name=l140 lab=a9p}
C {lab_pin.sym} 2120 -270 0 1 {name=l141 lab=t1s2}
C {lab_pin.sym} 2120 -300 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -300 0 0 {name=M12B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -330 0 1 {name=l143 lab=f4p}
C {lab_pin.sym} 2200 -300 0 0 {name=l144 lab=a9n}
C {lab_pin.sym} 2240 -270 0 1 {name=l145 lab=t1s2}
C {lab_pin.sym} 2240 -300 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -150 0 0 {name=M12T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -180 0 1 {name=l147 lab=t1s2}
C {lab_pin.sym} 2140 -150 0 0 {name=l148 lab=nbias}
C {lab_pin.sym} 2180 -120 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2180 -150 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -300 0 0 {name=M13A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 -330 0 1 {name=l151 lab=f4p}
C {lab_pin.sym} 2330 -300 0 0 {name=l152 lab=a13p}
C {lab_pin.sym} 2370 -270 0 1 {name=l153 lab=t1s3}
C {lab_pin.sym} 2370 -300 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2470 -300 0 0 {name=M13B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2490 -330 0 1 {name=l155 lab=f4n}
C {lab_pin.sym} 2450 -300 0 0 {name=l156 lab=a13n}
C {lab_pin.sym} 2490 -270 0 1 {name=l157 lab=t1s3}
C {lab_pin.sym} 2490 -300 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2410 -150 0 0 {name=M13T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 -180 0 1 {name=l159 lab=t1s3}
C {lab_pin.sym} 2390 -150 0 0 {name=l160 lab=nbias}
C {lab_pin.sym} 2430 -120 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2430 -150 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M1E0H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l163 lab=f4p}
C {lab_pin.sym} 2680 0 0 0 {name=l164 lab=endp}
C {lab_pin.sym} 2720 30 0 1 {name=l165 lab=t1e0}
C {lab_pin.sym} 2720 0 0 1 {name=l166 lab=vss}
T {half pair of signal units, fixed -1/2} 2770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 0 0 0 {name=M1E0L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 -30 0 1 {name=l167 lab=f4n}
C {lab_pin.sym} 2800 0 0 0 {name=l168 lab=endn}
C {lab_pin.sym} 2840 30 0 1 {name=l169 lab=t1e0}
C {lab_pin.sym} 2840 0 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 150 0 0 {name=M1E0T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 120 0 1 {name=l171 lab=t1e0}
C {lab_pin.sym} 2740 150 0 0 {name=l172 lab=nbias}
C {lab_pin.sym} 2780 180 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 2780 150 0 1 {name=l174 lab=vss}
T {5 units, 50 uA} 2830 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 0 0 0 {name=M1E1H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -30 0 1 {name=l175 lab=f4p}
C {lab_pin.sym} 2930 0 0 0 {name=l176 lab=endp}
C {lab_pin.sym} 2970 30 0 1 {name=l177 lab=t1e1}
C {lab_pin.sym} 2970 0 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3070 0 0 0 {name=M1E1L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3090 -30 0 1 {name=l179 lab=f4n}
C {lab_pin.sym} 3050 0 0 0 {name=l180 lab=endn}
C {lab_pin.sym} 3090 30 0 1 {name=l181 lab=t1e1}
C {lab_pin.sym} 3090 0 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3010 150 0 0 {name=M1E1T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 120 0 1 {name=l183 lab=t1e1}
C {lab_pin.sym} 2990 150 0 0 {name=l184 lab=nbias}
C {lab_pin.sym} 3030 180 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 3030 150 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 350 0 0 {name=RI10P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 320 0 1 {name=l187 lab=f4p}
C {lab_pin.sym} 1800 380 0 1 {name=l188 lab=f5p}
C {lab_pin.sym} 1780 350 0 0 {name=l189 lab=vss}
T {1.14k, short tap delay} 1830 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 470 0 0 {name=RI11P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 440 0 1 {name=l190 lab=f5p}
C {lab_pin.sym} 1800 500 0 1 {name=l191 lab=f6p}
C {lab_pin.sym} 1780 470 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 590 0 0 {name=RI12P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 560 0 1 {name=l193 lab=f6p}
C {lab_pin.sym} 1800 620 0 1 {name=l194 lab=f7p}
C {lab_pin.sym} 1780 590 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 710 0 0 {name=RI13P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 680 0 1 {name=l196 lab=f7p}
C {lab_pin.sym} 1800 740 0 1 {name=l197 lab=f8p}
C {lab_pin.sym} 1780 710 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 350 0 0 {name=RI10N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 320 0 1 {name=l199 lab=f4n}
C {lab_pin.sym} 2200 380 0 1 {name=l200 lab=f5n}
C {lab_pin.sym} 2180 350 0 0 {name=l201 lab=vss}
T {1.14k, short tap delay} 2230 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 470 0 0 {name=RI11N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 440 0 1 {name=l202 lab=f5n}
C {lab_pin.sym} 2200 500 0 1 {name=l203 lab=f6n}
C {lab_pin.sym} 2180 470 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 590 0 0 {name=RI12N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 560 0 1 {name=l205 lab=f6n}
C {lab_pin.sym} 2200 620 0 1 {name=l206 lab=f7n}
C {lab_pin.sym} 2180 590 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 710 0 0 {name=RI13N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 680 0 1 {name=l208 lab=f7n}
C {lab_pin.sym} 2200 740 0 1 {name=l209 lab=f8n}
C {lab_pin.sym} 2180 710 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 350 0 0 {name=RV1P L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 320 0 1 {name=l211 lab=f4p}
C {lab_pin.sym} 2700 380 0 1 {name=l212 lab=vcm}
C {lab_pin.sym} 2680 350 0 0 {name=l213 lab=vss}
T {44k, light common-mode tap} 2730 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 500 0 0 {name=RV1N L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 470 0 1 {name=l214 lab=f4n}
C {lab_pin.sym} 2700 530 0 1 {name=l215 lab=vcm}
C {lab_pin.sym} 2680 500 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 -700 0 0 {name=RL2P L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 -730 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 3400 -670 0 1 {name=l218 lab=f8p}
C {lab_pin.sym} 3380 -700 0 0 {name=l219 lab=vss}
T {2k, sets fold swing} 3430 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -700 0 0 {name=RL2N L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -730 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 3800 -670 0 1 {name=l221 lab=f8n}
C {lab_pin.sym} 3780 -700 0 0 {name=l222 lab=vss}
T {2k, sets fold swing} 3830 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=M20A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l223 lab=f8n}
C {lab_pin.sym} 3180 -300 0 0 {name=l224 lab=a2p}
C {lab_pin.sym} 3220 -270 0 1 {name=l225 lab=t2s0}
C {lab_pin.sym} 3220 -300 0 1 {name=l226 lab=vss}
T {separate, 3 mV sigma} 3270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -300 0 0 {name=M20B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 -330 0 1 {name=l227 lab=f8p}
C {lab_pin.sym} 3300 -300 0 0 {name=l228 lab=a2n}
C {lab_pin.sym} 3340 -270 0 1 {name=l229 lab=t2s0}
C {lab_pin.sym} 3340 -300 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -150 0 0 {name=M20T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -180 0 1 {name=l231 lab=t2s0}
C {lab_pin.sym} 3240 -150 0 0 {name=l232 lab=nbias}
C {lab_pin.sym} 3280 -120 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3280 -150 0 1 {name=l234 lab=vss}
T {10 units, 100 uA} 3330 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -300 0 0 {name=M21A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -330 0 1 {name=l235 lab=f8p}
C {lab_pin.sym} 3430 -300 0 0 {name=l236 lab=a6p}
C {lab_pin.sym} 3470 -270 0 1 {name=l237 lab=t2s1}
C {lab_pin.sym} 3470 -300 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3570 -300 0 0 {name=M21B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3590 -330 0 1 {name=l239 lab=f8n}
C {lab_pin.sym} 3550 -300 0 0 {name=l240 lab=a6n}
C {lab_pin.sym} 3590 -270 0 1 {name=l241 lab=t2s1}
C {lab_pin.sym} 3590 -300 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3510 -150 0 0 {name=M21T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 -180 0 1 {name=l243 lab=t2s1}
C {lab_pin.sym} 3490 -150 0 0 {name=l244 lab=nbias}
C {lab_pin.sym} 3530 -120 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 3530 -150 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -300 0 0 {name=M22A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -330 0 1 {name=l247 lab=f8n}
C {lab_pin.sym} 3680 -300 0 0 {name=l248 lab=a10p}
C {lab_pin.sym} 3720 -270 0 1 {name=l249 lab=t2s2}
C {lab_pin.sym} 3720 -300 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3820 -300 0 0 {name=M22B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3840 -330 0 1 {name=l251 lab=f8p}
C {lab_pin.sym} 3800 -300 0 0 {name=l252 lab=a10n}
C {lab_pin.sym} 3840 -270 0 1 {name=l253 lab=t2s2}
C {lab_pin.sym} 3840 -300 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -150 0 0 {name=M22T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -180 0 1 {name=l255 lab=t2s2}
C {lab_pin.sym} 3740 -150 0 0 {name=l256 lab=nbias}
C {lab_pin.sym} 3780 -120 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 3780 -150 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -300 0 0 {name=M23A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -330 0 1 {name=l259 lab=f8p}
C {lab_pin.sym} 3930 -300 0 0 {name=l260 lab=a14p}
C {lab_pin.sym} 3970 -270 0 1 {name=l261 lab=t2s3}
C {lab_pin.sym} 3970 -300 0 1 {name=l262 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4070 -300 0 0 {name=M23B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4090 -330 0 1 {name=l263 lab=f8n}
C {lab_pin.sym} 4050 -300 0 0 {name=l264 lab=a14n}
C {lab_pin.sym} 4090 -270 0 1 {name=l265 lab=t2s3}
C {lab_pin.sym} 4090 -300 0 1 {name=l266 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4010 -150 0 0 {name=M23T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4030 -180 0 1 {name=l267 lab=t2s3}
C {lab_pin.sym} 3990 -150 0 0 {name=l268 lab=nbias}
C {lab_pin.sym} 4030 -120 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 4030 -150 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=M2E0H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 1 {name=l271 lab=f8p}
C {lab_pin.sym} 4280 0 0 0 {name=l272 lab=endp}
C {lab_pin.sym} 4320 30 0 1 {name=l273 lab=t2e0}
C {lab_pin.sym} 4320 0 0 1 {name=l274 lab=vss}
T {half pair of signal units, fixed -1/2} 4370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4420 0 0 0 {name=M2E0L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4440 -30 0 1 {name=l275 lab=f8n}
C {lab_pin.sym} 4400 0 0 0 {name=l276 lab=endn}
C {lab_pin.sym} 4440 30 0 1 {name=l277 lab=t2e0}
C {lab_pin.sym} 4440 0 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4360 150 0 0 {name=M2E0T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 120 0 1 {name=l279 lab=t2e0}
C {lab_pin.sym} 4340 150 0 0 {name=l280 lab=nbias}
C {lab_pin.sym} 4380 180 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 4380 150 0 1 {name=l282 lab=vss}
T {5 units, 50 uA} 4430 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4550 0 0 0 {name=M2E1H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4570 -30 0 1 {name=l283 lab=f8p}
C {lab_pin.sym} 4530 0 0 0 {name=l284 lab=endp}
C {lab_pin.sym} 4570 30 0 1 {name=l285 lab=t2e1}
C {lab_pin.sym} 4570 0 0 1 {name=l286 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4670 0 0 0 {name=M2E1L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4690 -30 0 1 {name=l287 lab=f8n}
C {lab_pin.sym} 4650 0 0 0 {name=l288 lab=endn}
C {lab_pin.sym} 4690 30 0 1 {name=l289 lab=t2e1}
C {lab_pin.sym} 4690 0 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4610 150 0 0 {name=M2E1T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4630 120 0 1 {name=l291 lab=t2e1}
C {lab_pin.sym} 4590 150 0 0 {name=l292 lab=nbias}
C {lab_pin.sym} 4630 180 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 4630 150 0 1 {name=l294 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 350 0 0 {name=RI20P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 320 0 1 {name=l295 lab=f8p}
C {lab_pin.sym} 3400 380 0 1 {name=l296 lab=f9p}
C {lab_pin.sym} 3380 350 0 0 {name=l297 lab=vss}
T {1.14k, short tap delay} 3430 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 470 0 0 {name=RI21P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 440 0 1 {name=l298 lab=f9p}
C {lab_pin.sym} 3400 500 0 1 {name=l299 lab=f10p}
C {lab_pin.sym} 3380 470 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 590 0 0 {name=RI22P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 560 0 1 {name=l301 lab=f10p}
C {lab_pin.sym} 3400 620 0 1 {name=l302 lab=f11p}
C {lab_pin.sym} 3380 590 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 710 0 0 {name=RI23P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 680 0 1 {name=l304 lab=f11p}
C {lab_pin.sym} 3400 740 0 1 {name=l305 lab=f12p}
C {lab_pin.sym} 3380 710 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3800 350 0 0 {name=RI20N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 320 0 1 {name=l307 lab=f8n}
C {lab_pin.sym} 3800 380 0 1 {name=l308 lab=f9n}
C {lab_pin.sym} 3780 350 0 0 {name=l309 lab=vss}
T {1.14k, short tap delay} 3830 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 470 0 0 {name=RI21N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 440 0 1 {name=l310 lab=f9n}
C {lab_pin.sym} 3800 500 0 1 {name=l311 lab=f10n}
C {lab_pin.sym} 3780 470 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3800 590 0 0 {name=RI22N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 560 0 1 {name=l313 lab=f10n}
C {lab_pin.sym} 3800 620 0 1 {name=l314 lab=f11n}
C {lab_pin.sym} 3780 590 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3800 710 0 0 {name=RI23N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 680 0 1 {name=l316 lab=f11n}
C {lab_pin.sym} 3800 740 0 1 {name=l317 lab=f12n}
C {lab_pin.sym} 3780 710 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4300 350 0 0 {name=RV2P L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4300 320 0 1 {name=l319 lab=f8p}
C {lab_pin.sym} 4300 380 0 1 {name=l320 lab=vcm}
C {lab_pin.sym} 4280 350 0 0 {name=l321 lab=vss}
T {44k, light common-mode tap} 4330 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 500 0 0 {name=RV2N L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4300 470 0 1 {name=l322 lab=f8n}
C {lab_pin.sym} 4300 530 0 1 {name=l323 lab=vcm}
C {lab_pin.sym} 4280 500 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5000 -700 0 0 {name=RL3P L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 -730 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 5000 -670 0 1 {name=l326 lab=f12p}
C {lab_pin.sym} 4980 -700 0 0 {name=l327 lab=vss}
T {2k, sets fold swing} 5030 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 -700 0 0 {name=RL3N L=7.48 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -730 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} 5400 -670 0 1 {name=l329 lab=f12n}
C {lab_pin.sym} 5380 -700 0 0 {name=l330 lab=vss}
T {2k, sets fold swing} 5430 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -300 0 0 {name=M30A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 1 {name=l331 lab=f12n}
C {lab_pin.sym} 4780 -300 0 0 {name=l332 lab=a3p}
C {lab_pin.sym} 4820 -270 0 1 {name=l333 lab=t3s0}
C {lab_pin.sym} 4820 -300 0 1 {name=l334 lab=vss}
T {separate, 3 mV sigma} 4870 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4920 -300 0 0 {name=M30B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 -330 0 1 {name=l335 lab=f12p}
C {lab_pin.sym} 4900 -300 0 0 {name=l336 lab=a3n}
C {lab_pin.sym} 4940 -270 0 1 {name=l337 lab=t3s0}
C {lab_pin.sym} 4940 -300 0 1 {name=l338 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4860 -150 0 0 {name=M30T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 -180 0 1 {name=l339 lab=t3s0}
C {lab_pin.sym} 4840 -150 0 0 {name=l340 lab=nbias}
C {lab_pin.sym} 4880 -120 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 4880 -150 0 1 {name=l342 lab=vss}
T {10 units, 100 uA} 4930 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5050 -300 0 0 {name=M31A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5070 -330 0 1 {name=l343 lab=f12p}
C {lab_pin.sym} 5030 -300 0 0 {name=l344 lab=a7p}
C {lab_pin.sym} 5070 -270 0 1 {name=l345 lab=t3s1}
C {lab_pin.sym} 5070 -300 0 1 {name=l346 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5170 -300 0 0 {name=M31B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5190 -330 0 1 {name=l347 lab=f12n}
C {lab_pin.sym} 5150 -300 0 0 {name=l348 lab=a7n}
C {lab_pin.sym} 5190 -270 0 1 {name=l349 lab=t3s1}
C {lab_pin.sym} 5190 -300 0 1 {name=l350 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5110 -150 0 0 {name=M31T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5130 -180 0 1 {name=l351 lab=t3s1}
C {lab_pin.sym} 5090 -150 0 0 {name=l352 lab=nbias}
C {lab_pin.sym} 5130 -120 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 5130 -150 0 1 {name=l354 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -300 0 0 {name=M32A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -330 0 1 {name=l355 lab=f12n}
C {lab_pin.sym} 5280 -300 0 0 {name=l356 lab=a11p}
C {lab_pin.sym} 5320 -270 0 1 {name=l357 lab=t3s2}
C {lab_pin.sym} 5320 -300 0 1 {name=l358 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5420 -300 0 0 {name=M32B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 -330 0 1 {name=l359 lab=f12p}
C {lab_pin.sym} 5400 -300 0 0 {name=l360 lab=a11n}
C {lab_pin.sym} 5440 -270 0 1 {name=l361 lab=t3s2}
C {lab_pin.sym} 5440 -300 0 1 {name=l362 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5360 -150 0 0 {name=M32T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -180 0 1 {name=l363 lab=t3s2}
C {lab_pin.sym} 5340 -150 0 0 {name=l364 lab=nbias}
C {lab_pin.sym} 5380 -120 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 5380 -150 0 1 {name=l366 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5550 -300 0 0 {name=M33A L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5570 -330 0 1 {name=l367 lab=f12p}
C {lab_pin.sym} 5530 -300 0 0 {name=l368 lab=a15p}
C {lab_pin.sym} 5570 -270 0 1 {name=l369 lab=t3s3}
C {lab_pin.sym} 5570 -300 0 1 {name=l370 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5670 -300 0 0 {name=M33B L=0.5 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5690 -330 0 1 {name=l371 lab=f12n}
C {lab_pin.sym} 5650 -300 0 0 {name=l372 lab=a15n}
C {lab_pin.sym} 5690 -270 0 1 {name=l373 lab=t3s3}
C {lab_pin.sym} 5690 -300 0 1 {name=l374 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5610 -150 0 0 {name=M33T L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5630 -180 0 1 {name=l375 lab=t3s3}
C {lab_pin.sym} 5590 -150 0 0 {name=l376 lab=nbias}
C {lab_pin.sym} 5630 -120 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 5630 -150 0 1 {name=l378 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 0 0 0 {name=M3E0H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 1 {name=l379 lab=f12p}
C {lab_pin.sym} 5880 0 0 0 {name=l380 lab=endp}
C {lab_pin.sym} 5920 30 0 1 {name=l381 lab=t3e0}
C {lab_pin.sym} 5920 0 0 1 {name=l382 lab=vss}
T {half pair of signal units, fixed -1/2} 5970 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6020 0 0 0 {name=M3E0L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6040 -30 0 1 {name=l383 lab=f12n}
C {lab_pin.sym} 6000 0 0 0 {name=l384 lab=endn}
C {lab_pin.sym} 6040 30 0 1 {name=l385 lab=t3e0}
C {lab_pin.sym} 6040 0 0 1 {name=l386 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5960 150 0 0 {name=M3E0T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 120 0 1 {name=l387 lab=t3e0}
C {lab_pin.sym} 5940 150 0 0 {name=l388 lab=nbias}
C {lab_pin.sym} 5980 180 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 5980 150 0 1 {name=l390 lab=vss}
T {5 units, 50 uA} 6030 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6150 0 0 0 {name=M3E1H L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6170 -30 0 1 {name=l391 lab=f12p}
C {lab_pin.sym} 6130 0 0 0 {name=l392 lab=endp}
C {lab_pin.sym} 6170 30 0 1 {name=l393 lab=t3e1}
C {lab_pin.sym} 6170 0 0 1 {name=l394 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6270 0 0 0 {name=M3E1L L=0.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6290 -30 0 1 {name=l395 lab=f12n}
C {lab_pin.sym} 6250 0 0 0 {name=l396 lab=endn}
C {lab_pin.sym} 6290 30 0 1 {name=l397 lab=t3e1}
C {lab_pin.sym} 6290 0 0 1 {name=l398 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6210 150 0 0 {name=M3E1T L=0.5 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6230 120 0 1 {name=l399 lab=t3e1}
C {lab_pin.sym} 6190 150 0 0 {name=l400 lab=nbias}
C {lab_pin.sym} 6230 180 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 6230 150 0 1 {name=l402 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5000 350 0 0 {name=RI30P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 320 0 1 {name=l403 lab=f12p}
C {lab_pin.sym} 5000 380 0 1 {name=l404 lab=f13p}
C {lab_pin.sym} 4980 350 0 0 {name=l405 lab=vss}
T {1.14k, short tap delay} 5030 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5000 470 0 0 {name=RI31P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 440 0 1 {name=l406 lab=f13p}
C {lab_pin.sym} 5000 500 0 1 {name=l407 lab=f14p}
C {lab_pin.sym} 4980 470 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5000 590 0 0 {name=RI32P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 560 0 1 {name=l409 lab=f14p}
C {lab_pin.sym} 5000 620 0 1 {name=l410 lab=f15p}
C {lab_pin.sym} 4980 590 0 0 {name=l411 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5000 710 0 0 {name=RI33P L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 680 0 1 {name=l412 lab=f15p}
C {lab_pin.sym} 5000 740 0 1 {name=l413 lab=f0n}
C {lab_pin.sym} 4980 710 0 0 {name=l414 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 350 0 0 {name=RI30N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 320 0 1 {name=l415 lab=f12n}
C {lab_pin.sym} 5400 380 0 1 {name=l416 lab=f13n}
C {lab_pin.sym} 5380 350 0 0 {name=l417 lab=vss}
T {1.14k, short tap delay} 5430 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 470 0 0 {name=RI31N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 440 0 1 {name=l418 lab=f13n}
C {lab_pin.sym} 5400 500 0 1 {name=l419 lab=f14n}
C {lab_pin.sym} 5380 470 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 590 0 0 {name=RI32N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 560 0 1 {name=l421 lab=f14n}
C {lab_pin.sym} 5400 620 0 1 {name=l422 lab=f15n}
C {lab_pin.sym} 5380 590 0 0 {name=l423 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 710 0 0 {name=RI33N L=3.74 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 680 0 1 {name=l424 lab=f15n}
C {lab_pin.sym} 5400 740 0 1 {name=l425 lab=f0p}
C {lab_pin.sym} 5380 710 0 0 {name=l426 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5900 350 0 0 {name=RV3P L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5900 320 0 1 {name=l427 lab=f12p}
C {lab_pin.sym} 5900 380 0 1 {name=l428 lab=vcm}
C {lab_pin.sym} 5880 350 0 0 {name=l429 lab=vss}
T {44k, light common-mode tap} 5930 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5900 500 0 0 {name=RV3N L=43 W=0.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5900 470 0 1 {name=l430 lab=f12n}
C {lab_pin.sym} 5900 530 0 1 {name=l431 lab=vcm}
C {lab_pin.sym} 5880 500 0 0 {name=l432 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 350 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 320 0 1 {name=l433 lab=vcm}
C {lab_pin.sym} 6600 380 0 1 {name=l434 lab=vss}
T {holds vcm during calibration} 6630 340 0 0 0.2 0.2 {}
