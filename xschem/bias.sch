v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch     constant-gm bias reference with start-up
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M1 16/0.5: eight unit diodes, 80 uA, 3 mV nbias sigma} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=128 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ncas}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=source}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {M2 128/0.5: 64 units, K = 8 keeps loop gain low} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M8 L=0.5 W=192 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=ncas}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vss}
T {M8 192/0.5: wide low-Vt cascode, M2 drain off vdd} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=1 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=pcas}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 20 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdd}
T {M3 64/1: Vsg near 1.2 V leaves headroom at ss} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M9 L=0.5 W=128 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} -20 -150 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 20 -180 0 1 {name=l19 lab=pcas}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=vdd}
T {M9 128/0.5: low-Vt cascode, M3 drain off vdd} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4 L=1 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 420 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l24 lab=vdd}
T {M4 64/1: matches M3} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R1 L=8.65 W=0.35 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 400 270 0 1 {name=l25 lab=source}
C {lab_pin.sym} 400 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l27 lab=vss}
T {R1 8 x 0.35/8.65: 1.2 kOhm, 80 uA at tt} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l28 lab=nbias}
C {lab_pin.sym} 0 330 0 1 {name=l29 lab=vss}
T {C1 30x30: 1.8 pF ties nbias to vss ripple} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l30 lab=kick}
C {lab_pin.sym} 780 -300 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 -330 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l33 lab=vdd}
T {M5 0.42/20: weak pull-up, under 1 uA} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l34 lab=kick}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 820 30 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l37 lab=vss}
T {M6 1/0.5: sinks the pull-up once nbias is up} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l38 lab=pgate}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 1220 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l41 lab=vss}
T {M7 2/0.5: pulls pgate down from zero current} 1260 -20 0 0 0.2 0.2 {}
C {opin.sym} -400 -200 0 0 {name=p1 lab=nbias}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
