v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
preamp_outer.sch  preamplifier of the two outermost levels
--------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=vinp}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=vinn}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=tapp}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=tapn}
C {opin.sym} -600 -720 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -700 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=nbias}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R1 L=42.2 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=vinp}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=gate_p}
C {lab_pin.sym} -320 -300 0 0 {name=l3 lab=vss}
T {10k, input pole} -270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -150 0 0 {name=R2 L=42.2 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -180 0 1 {name=l4 lab=tapp}
C {lab_pin.sym} -300 -120 0 1 {name=l5 lab=gate_p}
C {lab_pin.sym} -320 -150 0 0 {name=l6 lab=vss}
T {10k, matches R1} -270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R3 L=42.2 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 1 {name=l7 lab=vinn}
C {lab_pin.sym} 300 -270 0 1 {name=l8 lab=gate_n}
C {lab_pin.sym} 280 -300 0 0 {name=l9 lab=vss}
T {10k, input pole} 330 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=R4 L=42.2 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 1 {name=l10 lab=tapn}
C {lab_pin.sym} 300 -120 0 1 {name=l11 lab=gate_n}
C {lab_pin.sym} 280 -150 0 0 {name=l12 lab=vss}
T {10k, matches R3} 330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -500 0 0 {name=R5 L=35.5 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -100 -470 0 1 {name=l14 lab=outn}
C {lab_pin.sym} -120 -500 0 0 {name=l15 lab=vss}
T {8.5k, narrower end folds at ff_hot} -70 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -500 0 0 {name=R6 L=35.5 W=1.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -530 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 100 -470 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 80 -500 0 0 {name=l18 lab=vss}
T {8.5k, narrower end folds at ff_hot} 130 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l19 lab=outn}
C {lab_pin.sym} -120 0 0 0 {name=l20 lab=gate_p}
C {lab_pin.sym} -80 30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -80 0 0 1 {name=l22 lab=vss}
T {WL 12 um2, 1.5 mV offset} -30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=gate_n}
C {lab_pin.sym} 320 30 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l26 lab=vss}
T {WL 12 um2, 1.5 mV offset} 370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3 L=0.5 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 120 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l30 lab=vss}
T {12 bias units, 120 uA} 170 180 0 0 0.2 0.2 {}
