v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay: 4 minimum inverters, so that the pass pair opens after the top plates and its charge cannot reach the sample} -60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MDP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MDN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MDP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l9 lab=d2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MDN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MDP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l17 lab=d3}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 lab=d2}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MDN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l21 lab=d3}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MDP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l25 lab=hold}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l26 lab=d3}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MDN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l29 lab=hold}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l30 lab=d3}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l32 lab=vss}
T {pass-pair inverter: minimum} -60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l33 lab=holdb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l37 lab=holdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 lab=hold}
C {devices/lab_pin.sym} 20 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l40 lab=vss}
T {pass pair: tgate2's 2/4 um lvt, about 1 kohm at mid-rail} 340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 lab=ap}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=hold}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=hp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l45 lab=hp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 lab=holdb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l47 lab=ap}
C {devices/lab_pin.sym} 820 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MNN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l49 lab=an}
C {devices/lab_pin.sym} 380 200 0 0 {name=l50 lab=hold}
C {devices/lab_pin.sym} 420 230 0 1 {name=l51 lab=hn}
C {devices/lab_pin.sym} 420 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l53 lab=hn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l54 lab=holdb}
C {devices/lab_pin.sym} 820 170 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 820 200 0 1 {name=l56 lab=vdd}
T {hold caps: 100 fF, large against the comparator's kickback} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 460 0 0 {name=CHP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 430 0 1 {name=l57 lab=hp}
C {devices/lab_pin.sym} 400 490 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 460 0 0 {name=CHN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 1 {name=l59 lab=hn}
C {devices/lab_pin.sym} 800 490 0 1 {name=l60 lab=vss}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=an}
C {devices/opin.sym} -300 -60 0 0 {name=p3 lab=hp}
C {devices/opin.sym} -300 -40 0 0 {name=p4 lab=hn}
C {devices/ipin.sym} -300 -20 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p7 lab=vss}
