v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=outs}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=outf}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=phi}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=phib}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mmains W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outs}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=boost}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {main switches: about 100 ohm at 1.2 V input} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=Mmainf W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=outf}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=boost}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=in}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=Cboost model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=boosttop}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 lab=boostbottom}
T {boost capacitor: 0.5 pF, about 9x the gate load} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Mchargen W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l11 lab=boostbottom}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 lab=release}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l14 lab=vss}
T {bottom discharge: wide, so the capacitor bottom stays at ground while the top switch turns on} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Mreleasep W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l15 lab=release}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 lab=phi}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l18 lab=vdd}
T {bottom held low until the gates start to rise} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mreleasen W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l19 lab=releaselow}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l20 lab=phi}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l22 lab=vss}
T {a floating bottom plate dips below ground at turn-on and overstresses the control start device} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=Crelease model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l23 lab=release}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l24 lab=vss}
T {holds release within the rails as phi switches} 1500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=Mreleaseslow W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l25 lab=release}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l27 lab=releaselow}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l28 lab=vss}
T {slow fall: long device with a fixed gate, so phi does not couple in} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mchargep W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l29 lab=boosttop}
C {devices/lab_pin.sym} -20 260 0 0 {name=l30 lab=boost}
C {devices/lab_pin.sym} 20 230 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l32 lab=boosttop}
T {well on the boosted node, so no junction forward biases} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=Minput W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l33 lab=boostbottom}
C {devices/lab_pin.sym} 240 260 0 0 {name=l34 lab=boost}
C {devices/lab_pin.sym} 280 290 0 1 {name=l35 lab=in}
C {devices/lab_pin.sym} 280 260 0 1 {name=l36 lab=vss}
T {input to capacitor bottom} 200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=Mtop W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l37 lab=boost}
C {devices/lab_pin.sym} 500 260 0 0 {name=l38 lab=control}
C {devices/lab_pin.sym} 540 230 0 1 {name=l39 lab=boosttop}
C {devices/lab_pin.sym} 540 260 0 1 {name=l40 lab=boosttop}
T {capacitor top to switch gates: slow on purpose, limits the bottom plate dip} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=Mcontrolp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l41 lab=control}
C {devices/lab_pin.sym} 760 260 0 0 {name=l42 lab=phi}
C {devices/lab_pin.sym} 800 230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 800 260 0 1 {name=l44 lab=vdd}
T {control of top switch: pull-down stiff against clock coupling} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=Mcontrolstart W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l45 lab=control}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l46 lab=phi}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l47 lab=boostbottom}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=Mcontrolhold W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l49 lab=control}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l50 lab=boost}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l51 lab=boostbottom}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 260 0 0 {name=Mprotect W=9 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l53 lab=boost}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l55 lab=pulldown}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l56 lab=vss}
T {gate discharge cascode: low vt lifts its source, keeping drain-source under 1.95 V at turn-off; L = 0.35 um, since that peak recurs every cycle} 1500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 260 0 0 {name=Mdischarge W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l57 lab=pulldown}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l58 lab=phib}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1840 260 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mcascodeset W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l61 lab=pulldown}
C {devices/lab_pin.sym} -20 520 0 0 {name=l62 lab=phib}
C {devices/lab_pin.sym} 20 490 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l64 lab=vdd}
T {cascode node held at vdd while on, else it floats low} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 520 0 0 {name=Ccontrol model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 1 {name=l65 lab=control}
C {devices/lab_pin.sym} 260 550 0 1 {name=l66 lab=vss}
T {phi couples into control at turn-on: this load keeps it within 30 mV of vdd} 200 570 0 0 0.2 0.2 {}
