v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clock_buffer.sch     four-stage non-inverting clock driver
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=ck_1}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
T {M1 3/0.15: 4 um of gate on the 50 Ohm clk pin} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=ck_1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {M2 1/0.15: 4 um of gate on the 50 Ohm clk pin} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M3 L=0.15 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l9 lab=ck_2}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=ck_1}
C {lab_pin.sym} 420 -180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vdd}
T {M3 12/0.15: taper of 4, P/N 3} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l13 lab=ck_2}
C {lab_pin.sym} 380 150 0 0 {name=l14 lab=ck_1}
C {lab_pin.sym} 420 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=vss}
T {M4 4/0.15: taper of 4} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M5 L=0.15 W=54 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l17 lab=ck_3}
C {lab_pin.sym} 780 -150 0 0 {name=l18 lab=ck_2}
C {lab_pin.sym} 820 -180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -150 0 1 {name=l20 lab=vdd}
T {M5 54/0.15: taper of 4.5, P/N 3} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M6 L=0.15 W=18 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l21 lab=ck_3}
C {lab_pin.sym} 780 150 0 0 {name=l22 lab=ck_2}
C {lab_pin.sym} 820 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l24 lab=vss}
T {M6 18/0.15: taper of 4.5} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M7 L=0.15 W=216 nf=54 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l25 lab=ck}
C {lab_pin.sym} 1180 -150 0 0 {name=l26 lab=ck_3}
C {lab_pin.sym} 1220 -180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l28 lab=vdd}
T {M7 216/0.15: 87 ps rise into 700 fF at ss_cold} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M8 L=0.15 W=72 nf=18 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l29 lab=ck}
C {lab_pin.sym} 1180 150 0 0 {name=l30 lab=ck_3}
C {lab_pin.sym} 1220 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=vss}
T {M8 72/0.15: 70 ps fall into 700 fF at ss_cold} 1260 130 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -280 0 0 {name=p2 lab=ck}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
