v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter: minimum, drives four gates} -60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l8 lab=vss}
T {pass pair: 2/4 um lvt, about 1 kohm at mid-rail, 2 ns into 0.5 pF} 140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=ap}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l12 lab=yp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=ap}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l16 lab=yp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 lab=an}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 220 200 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 230 0 1 {name=l20 lab=yn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M6 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l24 lab=yn}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=yp}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=yn}
C {devices/ipin.sym} -300 -20 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=vss}
