v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=vip}
C {devices/ipin.sym} 0 140 0 0 {name=p2 lab=vin}
C {devices/iopin.sym} 0 180 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 0 220 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 260 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} 0 300 0 0 {name=p6 lab=xn}
C {devices/ipin.sym} 0 340 0 0 {name=p7 lab=ps}
C {devices/ipin.sym} 0 380 0 0 {name=p8 lab=psb}
C {devices/ipin.sym} 0 420 0 0 {name=p9 lab=pse}
C {devices/ipin.sym} 0 460 0 0 {name=p10 lab=pseb}
C {devices/ipin.sym} 0 500 0 0 {name=p11 lab=pa}
C {devices/ipin.sym} 0 540 0 0 {name=p12 lab=pab}
C {devices/ipin.sym} 0 580 0 0 {name=p13 lab=bit}
C {devices/ipin.sym} 0 620 0 0 {name=p14 lab=frc}
C {devices/ipin.sym} 0 660 0 0 {name=p15 lab=fval}
C {devices/ipin.sym} 0 700 0 0 {name=p16 lab=zero}
C {devices/ipin.sym} 0 740 0 0 {name=p17 lab=ref}
C {devices/iopin.sym} 0 780 0 0 {name=p18 lab=vcm}
C {devices/iopin.sym} 0 820 0 0 {name=p19 lab=vrefp}
C {devices/iopin.sym} 0 860 0 0 {name=p20 lab=vrefn}
C {devices/iopin.sym} 0 900 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} 0 940 0 0 {name=p22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1 model=cap_mim_m3_1 W=10.85 L=10.609 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 400 230 0 1 {name=l2 lab=bsp}
T {Cs: 9 x 26.3 fF} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=C2 model=cap_mim_m3_1 W=10.85 L=11.805 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 1 {name=l3 lab=xp}
C {devices/lab_pin.sym} 640 230 0 1 {name=l4 lab=bfp}
T {Cf: 10 x 26.3 fF} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 200 0 0 {name=C3 model=cap_mim_m3_1 W=10.85 L=10.609 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 880 230 0 1 {name=l6 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 0 0 {name=C4 model=cap_mim_m3_1 W=10.85 L=11.805 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l7 lab=xn}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l8 lab=bfn}
C {devices/capa.sym} 1360 200 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l9 lab=xp}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l10 lab=vss}
T {estimated wire load} 1300 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 200 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l11 lab=xn}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 460 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 460 0 0 {name=l14 lab=frc}
C {devices/lab_pin.sym} 420 490 0 1 {name=l15 lab=frcb}
C {devices/lab_pin.sym} 420 460 0 1 {name=l16 lab=vdd}
T {bit mux: minimum, light load on the latch} 340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 460 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 1 {name=l17 lab=frcb}
C {devices/lab_pin.sym} 620 460 0 0 {name=l18 lab=frc}
C {devices/lab_pin.sym} 660 490 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 660 460 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 460 0 0 {name=M3 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 860 460 0 0 {name=l22 lab=frc}
C {devices/lab_pin.sym} 900 490 0 1 {name=l23 lab=forced}
C {devices/lab_pin.sym} 900 460 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 460 0 0 {name=M4 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l26 lab=fval}
C {devices/lab_pin.sym} 1140 490 0 1 {name=l27 lab=forced}
C {devices/lab_pin.sym} 1140 460 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 460 0 0 {name=M5 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l29 lab=forced}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l30 lab=frc}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l31 lab=forced_stack}
C {devices/lab_pin.sym} 1380 460 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=M6 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l33 lab=forced_stack}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l34 lab=fval}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 460 0 0 {name=M7 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 430 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l38 lab=frcb}
C {devices/lab_pin.sym} 1860 490 0 1 {name=l39 lab=passed}
C {devices/lab_pin.sym} 1860 460 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 460 0 0 {name=M8 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2060 460 0 0 {name=l42 lab=bit}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l43 lab=passed}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M9 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l45 lab=passed}
C {devices/lab_pin.sym} 380 720 0 0 {name=l46 lab=frcb}
C {devices/lab_pin.sym} 420 750 0 1 {name=l47 lab=passed_stack}
C {devices/lab_pin.sym} 420 720 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=M10 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 1 {name=l49 lab=passed_stack}
C {devices/lab_pin.sym} 620 720 0 0 {name=l50 lab=bit}
C {devices/lab_pin.sym} 660 750 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 660 720 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 720 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 690 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 860 720 0 0 {name=l54 lab=forced}
C {devices/lab_pin.sym} 900 750 0 1 {name=l55 lab=s}
C {devices/lab_pin.sym} 900 720 0 1 {name=l56 lab=vdd}
T {s drives four gates} 820 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 720 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 690 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l58 lab=passed}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l59 lab=s}
C {devices/lab_pin.sym} 1140 720 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 720 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l61 lab=s}
C {devices/lab_pin.sym} 1340 720 0 0 {name=l62 lab=forced}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l63 lab=s_stack}
C {devices/lab_pin.sym} 1380 720 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l65 lab=s_stack}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l66 lab=passed}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 720 0 0 {name=M15 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 690 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l70 lab=s}
C {devices/lab_pin.sym} 1860 750 0 1 {name=l71 lab=sb}
C {devices/lab_pin.sym} 1860 720 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 720 0 0 {name=M16 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 690 0 1 {name=l73 lab=sb}
C {devices/lab_pin.sym} 2060 720 0 0 {name=l74 lab=s}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2100 720 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 980 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 980 0 0 {name=l78 lab=pa}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l79 lab=high_b}
C {devices/lab_pin.sym} 420 980 0 1 {name=l80 lab=vdd}
T {dac decode: scaled with the switches} 340 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 980 0 0 {name=M18 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 950 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 620 980 0 0 {name=l82 lab=s}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l83 lab=high_b}
C {devices/lab_pin.sym} 660 980 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 980 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 950 0 1 {name=l85 lab=high_b}
C {devices/lab_pin.sym} 860 980 0 0 {name=l86 lab=pa}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l87 lab=high_b_stack}
C {devices/lab_pin.sym} 900 980 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 980 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 950 0 1 {name=l89 lab=high_b_stack}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l90 lab=s}
C {devices/lab_pin.sym} 1140 1010 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1140 980 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 980 0 0 {name=M21 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 950 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1340 980 0 0 {name=l94 lab=high_b}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l95 lab=high}
C {devices/lab_pin.sym} 1380 980 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=M22 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l97 lab=high}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l98 lab=high_b}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 980 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 950 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1820 980 0 0 {name=l102 lab=pa}
C {devices/lab_pin.sym} 1860 1010 0 1 {name=l103 lab=low_b}
C {devices/lab_pin.sym} 1860 980 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 980 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 950 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2060 980 0 0 {name=l106 lab=sb}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=l107 lab=low_b}
C {devices/lab_pin.sym} 2100 980 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1210 0 1 {name=l109 lab=low_b}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l110 lab=pa}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l111 lab=low_b_stack}
C {devices/lab_pin.sym} 420 1240 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1240 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1210 0 1 {name=l113 lab=low_b_stack}
C {devices/lab_pin.sym} 620 1240 0 0 {name=l114 lab=sb}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 660 1240 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 1240 0 0 {name=M27 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1210 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 860 1240 0 0 {name=l118 lab=low_b}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l119 lab=low}
C {devices/lab_pin.sym} 900 1240 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1240 0 0 {name=M28 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1210 0 1 {name=l121 lab=low}
C {devices/lab_pin.sym} 1100 1240 0 0 {name=l122 lab=low_b}
C {devices/lab_pin.sym} 1140 1270 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1140 1240 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M29 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 lab=zero}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l127 lab=quiet_stack}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l128 lab=vdd}
T {mode decode: static inputs} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1500 0 0 {name=M30 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l129 lab=quiet_stack}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l130 lab=ref}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l131 lab=quiet}
C {devices/lab_pin.sym} 660 1500 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1500 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l133 lab=quiet}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l134 lab=zero}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1500 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1470 0 1 {name=l137 lab=quiet}
C {devices/lab_pin.sym} 1100 1500 0 0 {name=l138 lab=ref}
C {devices/lab_pin.sym} 1140 1530 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1140 1500 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1500 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l142 lab=ps}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l143 lab=sinb}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l144 lab=vdd}
T {input switch drive} 1300 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l146 lab=quiet}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l147 lab=sinb}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1500 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1470 0 1 {name=l149 lab=sinb}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l150 lab=ps}
C {devices/lab_pin.sym} 1860 1530 0 1 {name=l151 lab=sinb_stack}
C {devices/lab_pin.sym} 1860 1500 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1500 0 0 {name=M36 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=l153 lab=sinb_stack}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l154 lab=quiet}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2100 1500 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=M37 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l158 lab=sinb}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l159 lab=sin}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1760 0 0 {name=M38 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1730 0 1 {name=l161 lab=sin}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l162 lab=sinb}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 660 1760 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 1760 0 0 {name=M39 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l166 lab=psb}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l167 lab=cm_cs_stack}
C {devices/lab_pin.sym} 900 1760 0 1 {name=l168 lab=vdd}
T {vcm switch drive} 820 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1760 0 0 {name=M40 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1730 0 1 {name=l169 lab=cm_cs_stack}
C {devices/lab_pin.sym} 1100 1760 0 0 {name=l170 lab=quiet}
C {devices/lab_pin.sym} 1140 1790 0 1 {name=l171 lab=cm_cs}
C {devices/lab_pin.sym} 1140 1760 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1760 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1730 0 1 {name=l173 lab=cm_cs}
C {devices/lab_pin.sym} 1340 1760 0 0 {name=l174 lab=psb}
C {devices/lab_pin.sym} 1380 1790 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l177 lab=cm_cs}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l178 lab=quiet}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1620 1760 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1760 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1730 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l182 lab=zero}
C {devices/lab_pin.sym} 1860 1790 0 1 {name=l183 lab=zerob}
C {devices/lab_pin.sym} 1860 1760 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1760 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1730 0 1 {name=l185 lab=zerob}
C {devices/lab_pin.sym} 2060 1760 0 0 {name=l186 lab=zero}
C {devices/lab_pin.sym} 2100 1790 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2100 1760 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2020 0 0 {name=M45 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1990 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 380 2020 0 0 {name=l190 lab=psb}
C {devices/lab_pin.sym} 420 2050 0 1 {name=l191 lab=cm_cf_stack}
C {devices/lab_pin.sym} 420 2020 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 2020 0 0 {name=M46 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1990 0 1 {name=l193 lab=cm_cf_stack}
C {devices/lab_pin.sym} 620 2020 0 0 {name=l194 lab=zerob}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l195 lab=cm_cf}
C {devices/lab_pin.sym} 660 2020 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2020 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1990 0 1 {name=l197 lab=cm_cf}
C {devices/lab_pin.sym} 860 2020 0 0 {name=l198 lab=psb}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 900 2020 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2020 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1990 0 1 {name=l201 lab=cm_cf}
C {devices/lab_pin.sym} 1100 2020 0 0 {name=l202 lab=zerob}
C {devices/lab_pin.sym} 1140 2050 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1140 2020 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2280 0 0 {name=M49 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 380 2280 0 0 {name=l206 lab=ps}
C {devices/lab_pin.sym} 420 2310 0 1 {name=l207 lab=refhigh_b}
C {devices/lab_pin.sym} 420 2280 0 1 {name=l208 lab=vdd}
T {reference sampling drive} 340 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2280 0 0 {name=M50 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2250 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l210 lab=ref}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l211 lab=refhigh_b}
C {devices/lab_pin.sym} 660 2280 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 2280 0 0 {name=M51 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2250 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 860 2280 0 0 {name=l214 lab=s}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l215 lab=refhigh_b}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2280 0 0 {name=M52 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2250 0 1 {name=l217 lab=refhigh_b}
C {devices/lab_pin.sym} 1100 2280 0 0 {name=l218 lab=ps}
C {devices/lab_pin.sym} 1140 2310 0 1 {name=l219 lab=refhigh_b_stack1}
C {devices/lab_pin.sym} 1140 2280 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2280 0 0 {name=M53 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2250 0 1 {name=l221 lab=refhigh_b_stack1}
C {devices/lab_pin.sym} 1340 2280 0 0 {name=l222 lab=ref}
C {devices/lab_pin.sym} 1380 2310 0 1 {name=l223 lab=refhigh_b_stack2}
C {devices/lab_pin.sym} 1380 2280 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2280 0 0 {name=M54 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l225 lab=refhigh_b_stack2}
C {devices/lab_pin.sym} 1580 2280 0 0 {name=l226 lab=s}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2280 0 0 {name=M55 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2250 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1820 2280 0 0 {name=l230 lab=refhigh_b}
C {devices/lab_pin.sym} 1860 2310 0 1 {name=l231 lab=refhigh}
C {devices/lab_pin.sym} 1860 2280 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2280 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2250 0 1 {name=l233 lab=refhigh}
C {devices/lab_pin.sym} 2060 2280 0 0 {name=l234 lab=refhigh_b}
C {devices/lab_pin.sym} 2100 2310 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2100 2280 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2540 0 0 {name=M57 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2510 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 380 2540 0 0 {name=l238 lab=ps}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l239 lab=reflow_b}
C {devices/lab_pin.sym} 420 2540 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 2540 0 0 {name=M58 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2510 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 620 2540 0 0 {name=l242 lab=ref}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l243 lab=reflow_b}
C {devices/lab_pin.sym} 660 2540 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 2540 0 0 {name=M59 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2510 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 860 2540 0 0 {name=l246 lab=sb}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l247 lab=reflow_b}
C {devices/lab_pin.sym} 900 2540 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2540 0 0 {name=M60 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2510 0 1 {name=l249 lab=reflow_b}
C {devices/lab_pin.sym} 1100 2540 0 0 {name=l250 lab=ps}
C {devices/lab_pin.sym} 1140 2570 0 1 {name=l251 lab=reflow_b_stack1}
C {devices/lab_pin.sym} 1140 2540 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2540 0 0 {name=M61 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2510 0 1 {name=l253 lab=reflow_b_stack1}
C {devices/lab_pin.sym} 1340 2540 0 0 {name=l254 lab=ref}
C {devices/lab_pin.sym} 1380 2570 0 1 {name=l255 lab=reflow_b_stack2}
C {devices/lab_pin.sym} 1380 2540 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2540 0 0 {name=M62 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2510 0 1 {name=l257 lab=reflow_b_stack2}
C {devices/lab_pin.sym} 1580 2540 0 0 {name=l258 lab=sb}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1620 2540 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2540 0 0 {name=M63 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2510 0 1 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1820 2540 0 0 {name=l262 lab=reflow_b}
C {devices/lab_pin.sym} 1860 2570 0 1 {name=l263 lab=reflow}
C {devices/lab_pin.sym} 1860 2540 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2540 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2510 0 1 {name=l265 lab=reflow}
C {devices/lab_pin.sym} 2060 2540 0 0 {name=l266 lab=reflow_b}
C {devices/lab_pin.sym} 2100 2570 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 2100 2540 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2800 0 0 {name=M65 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l269 lab=xp}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l270 lab=pse}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l271 lab=vcm}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l272 lab=vss}
T {top plate: opens first, small charge} 340 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 2800 0 0 {name=M66 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 2770 0 1 {name=l273 lab=xn}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l274 lab=pse}
C {devices/lab_pin.sym} 660 2830 0 1 {name=l275 lab=vcm}
C {devices/lab_pin.sym} 660 2800 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 2800 0 0 {name=M67 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l277 lab=bsp}
C {devices/lab_pin.sym} 860 2800 0 0 {name=l278 lab=sin}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l279 lab=vip}
C {devices/lab_pin.sym} 900 2800 0 1 {name=l280 lab=vss}
T {input gate: Ron about 0.5 k / scale} 820 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2800 0 0 {name=M68 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 2770 0 1 {name=l281 lab=vip}
C {devices/lab_pin.sym} 1100 2800 0 0 {name=l282 lab=sinb}
C {devices/lab_pin.sym} 1140 2830 0 1 {name=l283 lab=bsp}
C {devices/lab_pin.sym} 1140 2800 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 2800 0 0 {name=M69 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 2770 0 1 {name=l285 lab=bfp}
C {devices/lab_pin.sym} 1340 2800 0 0 {name=l286 lab=sin}
C {devices/lab_pin.sym} 1380 2830 0 1 {name=l287 lab=vip}
C {devices/lab_pin.sym} 1380 2800 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2800 0 0 {name=M70 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2770 0 1 {name=l289 lab=vip}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l290 lab=sinb}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l291 lab=bfp}
C {devices/lab_pin.sym} 1620 2800 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 2800 0 0 {name=M71 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 2770 0 1 {name=l293 lab=bsn}
C {devices/lab_pin.sym} 1820 2800 0 0 {name=l294 lab=sin}
C {devices/lab_pin.sym} 1860 2830 0 1 {name=l295 lab=vin}
C {devices/lab_pin.sym} 1860 2800 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2800 0 0 {name=M72 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 2770 0 1 {name=l297 lab=vin}
C {devices/lab_pin.sym} 2060 2800 0 0 {name=l298 lab=sinb}
C {devices/lab_pin.sym} 2100 2830 0 1 {name=l299 lab=bsn}
C {devices/lab_pin.sym} 2100 2800 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3060 0 0 {name=M73 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l301 lab=bfn}
C {devices/lab_pin.sym} 380 3060 0 0 {name=l302 lab=sin}
C {devices/lab_pin.sym} 420 3090 0 1 {name=l303 lab=vin}
C {devices/lab_pin.sym} 420 3060 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3060 0 0 {name=M74 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 3030 0 1 {name=l305 lab=vin}
C {devices/lab_pin.sym} 620 3060 0 0 {name=l306 lab=sinb}
C {devices/lab_pin.sym} 660 3090 0 1 {name=l307 lab=bfn}
C {devices/lab_pin.sym} 660 3060 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3320 0 0 {name=M75 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3290 0 1 {name=l309 lab=bsp}
C {devices/lab_pin.sym} 380 3320 0 0 {name=l310 lab=cm_cs}
C {devices/lab_pin.sym} 420 3350 0 1 {name=l311 lab=vcm}
C {devices/lab_pin.sym} 420 3320 0 1 {name=l312 lab=vss}
T {mode switches: sampling only} 340 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 3320 0 0 {name=M76 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 3290 0 1 {name=l313 lab=bsn}
C {devices/lab_pin.sym} 620 3320 0 0 {name=l314 lab=cm_cs}
C {devices/lab_pin.sym} 660 3350 0 1 {name=l315 lab=vcm}
C {devices/lab_pin.sym} 660 3320 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 3320 0 0 {name=M77 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 3290 0 1 {name=l317 lab=bfp}
C {devices/lab_pin.sym} 860 3320 0 0 {name=l318 lab=cm_cf}
C {devices/lab_pin.sym} 900 3350 0 1 {name=l319 lab=vcm}
C {devices/lab_pin.sym} 900 3320 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 3320 0 0 {name=M78 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 3290 0 1 {name=l321 lab=bfn}
C {devices/lab_pin.sym} 1100 3320 0 0 {name=l322 lab=cm_cf}
C {devices/lab_pin.sym} 1140 3350 0 1 {name=l323 lab=vcm}
C {devices/lab_pin.sym} 1140 3320 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 3320 0 0 {name=M79 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 3290 0 1 {name=l325 lab=vrefp}
C {devices/lab_pin.sym} 1340 3320 0 0 {name=l326 lab=refhigh_b}
C {devices/lab_pin.sym} 1380 3350 0 1 {name=l327 lab=bfp}
C {devices/lab_pin.sym} 1380 3320 0 1 {name=l328 lab=vdd}
T {vrefp by lvt pmos} 1300 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3320 0 0 {name=M80 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3290 0 1 {name=l329 lab=bfp}
C {devices/lab_pin.sym} 1580 3320 0 0 {name=l330 lab=reflow}
C {devices/lab_pin.sym} 1620 3350 0 1 {name=l331 lab=vrefn}
C {devices/lab_pin.sym} 1620 3320 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 3320 0 0 {name=M81 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 3290 0 1 {name=l333 lab=bfn}
C {devices/lab_pin.sym} 1820 3320 0 0 {name=l334 lab=refhigh}
C {devices/lab_pin.sym} 1860 3350 0 1 {name=l335 lab=vrefn}
C {devices/lab_pin.sym} 1860 3320 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 3320 0 0 {name=M82 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 3290 0 1 {name=l337 lab=vrefp}
C {devices/lab_pin.sym} 2060 3320 0 0 {name=l338 lab=reflow_b}
C {devices/lab_pin.sym} 2100 3350 0 1 {name=l339 lab=bfn}
C {devices/lab_pin.sym} 2100 3320 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3580 0 0 {name=M83 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3550 0 1 {name=l341 lab=vrefp}
C {devices/lab_pin.sym} 380 3580 0 0 {name=l342 lab=high_b}
C {devices/lab_pin.sym} 420 3610 0 1 {name=l343 lab=bsp}
C {devices/lab_pin.sym} 420 3580 0 1 {name=l344 lab=vdd}
T {dac: Ron Cs under 50 ps} 340 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 3580 0 0 {name=M84 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 3550 0 1 {name=l345 lab=bsp}
C {devices/lab_pin.sym} 620 3580 0 0 {name=l346 lab=low}
C {devices/lab_pin.sym} 660 3610 0 1 {name=l347 lab=vrefn}
C {devices/lab_pin.sym} 660 3580 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 3580 0 0 {name=M85 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 3550 0 1 {name=l349 lab=bsn}
C {devices/lab_pin.sym} 860 3580 0 0 {name=l350 lab=high}
C {devices/lab_pin.sym} 900 3610 0 1 {name=l351 lab=vrefn}
C {devices/lab_pin.sym} 900 3580 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 3580 0 0 {name=M86 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 3550 0 1 {name=l353 lab=vrefp}
C {devices/lab_pin.sym} 1100 3580 0 0 {name=l354 lab=low_b}
C {devices/lab_pin.sym} 1140 3610 0 1 {name=l355 lab=bsn}
C {devices/lab_pin.sym} 1140 3580 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 3580 0 0 {name=M87 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 3550 0 1 {name=l357 lab=bfp}
C {devices/lab_pin.sym} 1340 3580 0 0 {name=l358 lab=pa}
C {devices/lab_pin.sym} 1380 3610 0 1 {name=l359 lab=outp}
C {devices/lab_pin.sym} 1380 3580 0 1 {name=l360 lab=vss}
T {feedback gate: output swings both ways} 1300 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3580 0 0 {name=M88 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3550 0 1 {name=l361 lab=outp}
C {devices/lab_pin.sym} 1580 3580 0 0 {name=l362 lab=pab}
C {devices/lab_pin.sym} 1620 3610 0 1 {name=l363 lab=bfp}
C {devices/lab_pin.sym} 1620 3580 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 3580 0 0 {name=M89 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 3550 0 1 {name=l365 lab=bfn}
C {devices/lab_pin.sym} 1820 3580 0 0 {name=l366 lab=pa}
C {devices/lab_pin.sym} 1860 3610 0 1 {name=l367 lab=outn}
C {devices/lab_pin.sym} 1860 3580 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 3580 0 0 {name=M90 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 3550 0 1 {name=l369 lab=outn}
C {devices/lab_pin.sym} 2060 3580 0 0 {name=l370 lab=pab}
C {devices/lab_pin.sym} 2100 3610 0 1 {name=l371 lab=bfn}
C {devices/lab_pin.sym} 2100 3580 0 1 {name=l372 lab=vdd}
