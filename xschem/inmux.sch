v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select inverter: minimum, drives eight gates} -60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 lab=selb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=selb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l8 lab=vss}
T {normal path: 4/8 um lvt, about 500 ohm at mid-rail, in series with the sampling switch} 140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=ap}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=selb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l12 lab=yp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=ap}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=sel}
C {devices/lab_pin.sym} 420 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l16 lab=yp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 lab=an}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=selb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 230 0 1 {name=l20 lab=yn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M6 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 420 200 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l24 lab=yn}
T {bypass path: same as the normal path, so both see one load} 540 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=bp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=sel}
C {devices/lab_pin.sym} 620 0 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l28 lab=yp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M8 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=bp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=selb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l32 lab=yp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 lab=bn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=sel}
C {devices/lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 230 0 1 {name=l36 lab=yn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M10 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 lab=bn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=selb}
C {devices/lab_pin.sym} 820 200 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l40 lab=yn}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=yp}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=yn}
C {devices/ipin.sym} -300 20 0 0 {name=p7 lab=sel}
C {devices/iopin.sym} -300 40 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p9 lab=vss}
