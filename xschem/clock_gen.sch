v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=p1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=p1e}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=p2}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=p2e}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {input buffers: sharpen the 1 ns bench edge} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Minbufp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=Minbufn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=Minbuftp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=clkt}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Minbuftn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=clkt}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {entry nand: waits for the other phase to fall} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mgate1pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=clkt}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=start1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 260 0 0 {name=Mgate1pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 240 260 0 0 {name=l22 lab=hold1}
C {devices/lab_pin.sym} 280 290 0 1 {name=l23 lab=start1}
C {devices/lab_pin.sym} 280 260 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=Mgate1na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l25 lab=start1}
C {devices/lab_pin.sym} 500 260 0 0 {name=l26 lab=clkt}
C {devices/lab_pin.sym} 540 290 0 1 {name=l27 lab=gate1_mid}
C {devices/lab_pin.sym} 540 260 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=Mgate1nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l29 lab=gate1_mid}
C {devices/lab_pin.sym} 760 260 0 0 {name=l30 lab=hold1}
C {devices/lab_pin.sym} 800 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 800 260 0 1 {name=l32 lab=vss}
T {tap: sharp edge into both branches} 980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=Mtap1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l34 lab=start1}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l35 lab=tap1}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=Mtap1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l37 lab=tap1}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l38 lab=start1}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l40 lab=vss}
T {late branch: 1/2 um stages into gate capacitors of 3.9/2 and 7.8/2 um, a delay that spreads little with supply and process; the capacitors set the lead} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mdelay1_1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=tap1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l43 lab=delay1_1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=Mdelay1_1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l45 lab=delay1_1}
C {devices/lab_pin.sym} 240 520 0 0 {name=l46 lab=tap1}
C {devices/lab_pin.sym} 280 550 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 280 520 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=Mload1_1n W=3.9 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 500 520 0 0 {name=l50 lab=delay1_1}
C {devices/lab_pin.sym} 540 550 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 540 520 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 520 0 0 {name=Mload1_1p W=7.8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 760 520 0 0 {name=l54 lab=delay1_1}
C {devices/lab_pin.sym} 800 550 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 800 520 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=Mdelay1_2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l58 lab=delay1_1}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l59 lab=delay1_2}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=Mdelay1_2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l61 lab=delay1_2}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l62 lab=delay1_1}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=Mload1_2n W=3.9 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l66 lab=delay1_2}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 520 0 0 {name=Mload1_2p W=7.8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 490 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l70 lab=delay1_2}
C {devices/lab_pin.sym} 1840 550 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1840 520 0 1 {name=l72 lab=vdd}
T {early branch: stacked 0.42/0.84 um stages at L = 0.18 um, whose delay spreads more with supply and process, so the difference of the branches spreads least (0.61 ns at ff, 1.89 V, -40 C to 0.82 ns at ss, 1.71 V, 85 C)} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mstack1_1pa W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=tap1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l75 lab=stack1_1_up}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=Mstack1_1pb W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l77 lab=stack1_1_up}
C {devices/lab_pin.sym} 240 780 0 0 {name=l78 lab=tap1}
C {devices/lab_pin.sym} 280 810 0 1 {name=l79 lab=stack1_1}
C {devices/lab_pin.sym} 280 780 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=Mstack1_1na W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l81 lab=stack1_1}
C {devices/lab_pin.sym} 500 780 0 0 {name=l82 lab=tap1}
C {devices/lab_pin.sym} 540 810 0 1 {name=l83 lab=stack1_1_down}
C {devices/lab_pin.sym} 540 780 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=Mstack1_1nb W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=l85 lab=stack1_1_down}
C {devices/lab_pin.sym} 760 780 0 0 {name=l86 lab=tap1}
C {devices/lab_pin.sym} 800 810 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 800 780 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=Mstack1_2pa W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l90 lab=stack1_1}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l91 lab=stack1_2_up}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 780 0 0 {name=Mstack1_2pb W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l93 lab=stack1_2_up}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l94 lab=stack1_1}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l95 lab=stack1_2}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=Mstack1_2na W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l97 lab=stack1_2}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l98 lab=stack1_1}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l99 lab=stack1_2_down}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 780 0 0 {name=Mstack1_2nb W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l101 lab=stack1_2_down}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l102 lab=stack1_1}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1840 780 0 1 {name=l104 lab=vss}
T {output nand: tied input matches the early gate} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mlate1pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l106 lab=delay1_2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l107 lab=phaseb1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1040 0 0 {name=Mlate1pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l111 lab=phaseb1}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=Mlate1na W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l113 lab=phaseb1}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l114 lab=delay1_2}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l115 lab=late1_mid}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=Mlate1nb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l117 lab=late1_mid}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l120 lab=vss}
T {early nand: falls with the stacked branch, rises with the loaded one} 980 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=Mearly1pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l122 lab=delay1_2}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l123 lab=earlyb1}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1040 0 0 {name=Mearly1pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l126 lab=stack1_2}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l127 lab=earlyb1}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=Mearly1na W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l129 lab=earlyb1}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l130 lab=delay1_2}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l131 lab=early1_mid}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1040 0 0 {name=Mearly1nb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1010 0 1 {name=l133 lab=early1_mid}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l134 lab=stack1_2}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1840 1040 0 1 {name=l136 lab=vss}
T {drivers: 0.2 ns edges into 150 fF} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mdrive1p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l138 lab=phaseb1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l139 lab=p1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=Mdrive1n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l141 lab=p1}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l142 lab=phaseb1}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=Mdrivee1p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l146 lab=earlyb1}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l147 lab=p1e}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=Mdrivee1n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l149 lab=p1e}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l150 lab=earlyb1}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l152 lab=vss}
T {feedback from the driven output, so wire load adds to non-overlap} 980 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1300 0 0 {name=Msense1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l154 lab=p1}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l155 lab=hold2}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=Msense1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l157 lab=hold2}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l158 lab=p1}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=Mgate2pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l162 lab=clkb}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l163 lab=start2}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1560 0 0 {name=Mgate2pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l166 lab=hold2}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l167 lab=start2}
C {devices/lab_pin.sym} 280 1560 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1560 0 0 {name=Mgate2na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l169 lab=start2}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l170 lab=clkb}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l171 lab=gate2_mid}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1560 0 0 {name=Mgate2nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l173 lab=gate2_mid}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l174 lab=hold2}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1560 0 0 {name=Mtap2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l178 lab=start2}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l179 lab=tap2}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1560 0 0 {name=Mtap2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l181 lab=tap2}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l182 lab=start2}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=Mdelay2_1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l186 lab=tap2}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l187 lab=delay2_1}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1820 0 0 {name=Mdelay2_1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l189 lab=delay2_1}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l190 lab=tap2}
C {devices/lab_pin.sym} 280 1850 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 280 1820 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1820 0 0 {name=Mload2_1n W=3.9 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 500 1820 0 0 {name=l194 lab=delay2_1}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1820 0 0 {name=Mload2_1p W=7.8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 760 1820 0 0 {name=l198 lab=delay2_1}
C {devices/lab_pin.sym} 800 1850 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 800 1820 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1820 0 0 {name=Mdelay2_2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l202 lab=delay2_1}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l203 lab=delay2_2}
C {devices/lab_pin.sym} 1060 1820 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1820 0 0 {name=Mdelay2_2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l205 lab=delay2_2}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l206 lab=delay2_1}
C {devices/lab_pin.sym} 1320 1850 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1320 1820 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1820 0 0 {name=Mload2_2n W=3.9 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l210 lab=delay2_2}
C {devices/lab_pin.sym} 1580 1850 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1580 1820 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1820 0 0 {name=Mload2_2p W=7.8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1800 1820 0 0 {name=l214 lab=delay2_2}
C {devices/lab_pin.sym} 1840 1850 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1840 1820 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=Mstack2_1pa W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l218 lab=tap2}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l219 lab=stack2_1_up}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2080 0 0 {name=Mstack2_1pb W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2050 0 1 {name=l221 lab=stack2_1_up}
C {devices/lab_pin.sym} 240 2080 0 0 {name=l222 lab=tap2}
C {devices/lab_pin.sym} 280 2110 0 1 {name=l223 lab=stack2_1}
C {devices/lab_pin.sym} 280 2080 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2080 0 0 {name=Mstack2_1na W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2050 0 1 {name=l225 lab=stack2_1}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l226 lab=tap2}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l227 lab=stack2_1_down}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2080 0 0 {name=Mstack2_1nb W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2050 0 1 {name=l229 lab=stack2_1_down}
C {devices/lab_pin.sym} 760 2080 0 0 {name=l230 lab=tap2}
C {devices/lab_pin.sym} 800 2110 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 800 2080 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2080 0 0 {name=Mstack2_2pa W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l234 lab=stack2_1}
C {devices/lab_pin.sym} 1060 2110 0 1 {name=l235 lab=stack2_2_up}
C {devices/lab_pin.sym} 1060 2080 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2080 0 0 {name=Mstack2_2pb W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l237 lab=stack2_2_up}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l238 lab=stack2_1}
C {devices/lab_pin.sym} 1320 2110 0 1 {name=l239 lab=stack2_2}
C {devices/lab_pin.sym} 1320 2080 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2080 0 0 {name=Mstack2_2na W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2050 0 1 {name=l241 lab=stack2_2}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l242 lab=stack2_1}
C {devices/lab_pin.sym} 1580 2110 0 1 {name=l243 lab=stack2_2_down}
C {devices/lab_pin.sym} 1580 2080 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2080 0 0 {name=Mstack2_2nb W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2050 0 1 {name=l245 lab=stack2_2_down}
C {devices/lab_pin.sym} 1800 2080 0 0 {name=l246 lab=stack2_1}
C {devices/lab_pin.sym} 1840 2110 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1840 2080 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=Mlate2pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l250 lab=delay2_2}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l251 lab=phaseb2}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2340 0 0 {name=Mlate2pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2310 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 240 2340 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l255 lab=phaseb2}
C {devices/lab_pin.sym} 280 2340 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2340 0 0 {name=Mlate2na W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l257 lab=phaseb2}
C {devices/lab_pin.sym} 500 2340 0 0 {name=l258 lab=delay2_2}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l259 lab=late2_mid}
C {devices/lab_pin.sym} 540 2340 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2340 0 0 {name=Mlate2nb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2310 0 1 {name=l261 lab=late2_mid}
C {devices/lab_pin.sym} 760 2340 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 800 2340 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2340 0 0 {name=Mearly2pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2310 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l266 lab=delay2_2}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l267 lab=earlyb2}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2340 0 0 {name=Mearly2pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2310 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=l270 lab=stack2_2}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l271 lab=earlyb2}
C {devices/lab_pin.sym} 1320 2340 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2340 0 0 {name=Mearly2na W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2310 0 1 {name=l273 lab=earlyb2}
C {devices/lab_pin.sym} 1540 2340 0 0 {name=l274 lab=delay2_2}
C {devices/lab_pin.sym} 1580 2370 0 1 {name=l275 lab=early2_mid}
C {devices/lab_pin.sym} 1580 2340 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2340 0 0 {name=Mearly2nb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2310 0 1 {name=l277 lab=early2_mid}
C {devices/lab_pin.sym} 1800 2340 0 0 {name=l278 lab=stack2_2}
C {devices/lab_pin.sym} 1840 2370 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1840 2340 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mdrive2p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l282 lab=phaseb2}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l283 lab=p2}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2600 0 0 {name=Mdrive2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2570 0 1 {name=l285 lab=p2}
C {devices/lab_pin.sym} 240 2600 0 0 {name=l286 lab=phaseb2}
C {devices/lab_pin.sym} 280 2630 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 280 2600 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2600 0 0 {name=Mdrivee2p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2570 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l290 lab=earlyb2}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l291 lab=p2e}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2600 0 0 {name=Mdrivee2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2570 0 1 {name=l293 lab=p2e}
C {devices/lab_pin.sym} 760 2600 0 0 {name=l294 lab=earlyb2}
C {devices/lab_pin.sym} 800 2630 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 800 2600 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2600 0 0 {name=Msense2p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2570 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l298 lab=p2}
C {devices/lab_pin.sym} 1060 2630 0 1 {name=l299 lab=hold1}
C {devices/lab_pin.sym} 1060 2600 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2600 0 0 {name=Msense2n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2570 0 1 {name=l301 lab=hold1}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=l302 lab=p2}
C {devices/lab_pin.sym} 1320 2630 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1320 2600 0 1 {name=l304 lab=vss}
C {devices/capa.sym} 0 3320 0 0 {name=Cwire_clkb m=1 value=10f}
C {devices/lab_pin.sym} 0 3290 0 1 {name=lw_clkba lab=clkb}
C {devices/lab_pin.sym} 0 3350 0 1 {name=lw_clkbb lab=vss}
C {devices/capa.sym} 200 3320 0 0 {name=Cwire_clkt m=1 value=6.5f}
C {devices/lab_pin.sym} 200 3290 0 1 {name=lw_clkta lab=clkt}
C {devices/lab_pin.sym} 200 3350 0 1 {name=lw_clktb lab=vss}
C {devices/capa.sym} 400 3320 0 0 {name=Cwire_delay1_1 m=1 value=22.5f}
C {devices/lab_pin.sym} 400 3290 0 1 {name=lw_delay1_1a lab=delay1_1}
C {devices/lab_pin.sym} 400 3350 0 1 {name=lw_delay1_1b lab=vss}
C {devices/capa.sym} 600 3320 0 0 {name=Cwire_delay1_2 m=1 value=29f}
C {devices/lab_pin.sym} 600 3290 0 1 {name=lw_delay1_2a lab=delay1_2}
C {devices/lab_pin.sym} 600 3350 0 1 {name=lw_delay1_2b lab=vss}
C {devices/capa.sym} 800 3320 0 0 {name=Cwire_delay2_1 m=1 value=22.5f}
C {devices/lab_pin.sym} 800 3290 0 1 {name=lw_delay2_1a lab=delay2_1}
C {devices/lab_pin.sym} 800 3350 0 1 {name=lw_delay2_1b lab=vss}
C {devices/capa.sym} 1000 3320 0 0 {name=Cwire_delay2_2 m=1 value=29f}
C {devices/lab_pin.sym} 1000 3290 0 1 {name=lw_delay2_2a lab=delay2_2}
C {devices/lab_pin.sym} 1000 3350 0 1 {name=lw_delay2_2b lab=vss}
C {devices/capa.sym} 1200 3320 0 0 {name=Cwire_early1_mid m=1 value=5f}
C {devices/lab_pin.sym} 1200 3290 0 1 {name=lw_early1_mida lab=early1_mid}
C {devices/lab_pin.sym} 1200 3350 0 1 {name=lw_early1_midb lab=vss}
C {devices/capa.sym} 1400 3320 0 0 {name=Cwire_early2_mid m=1 value=5f}
C {devices/lab_pin.sym} 1400 3290 0 1 {name=lw_early2_mida lab=early2_mid}
C {devices/lab_pin.sym} 1400 3350 0 1 {name=lw_early2_midb lab=vss}
C {devices/capa.sym} 1600 3320 0 0 {name=Cwire_earlyb1 m=1 value=23f}
C {devices/lab_pin.sym} 1600 3290 0 1 {name=lw_earlyb1a lab=earlyb1}
C {devices/lab_pin.sym} 1600 3350 0 1 {name=lw_earlyb1b lab=vss}
C {devices/capa.sym} 1800 3320 0 0 {name=Cwire_earlyb2 m=1 value=23f}
C {devices/lab_pin.sym} 1800 3290 0 1 {name=lw_earlyb2a lab=earlyb2}
C {devices/lab_pin.sym} 1800 3350 0 1 {name=lw_earlyb2b lab=vss}
C {devices/capa.sym} 0 3620 0 0 {name=Cwire_gate1_mid m=1 value=2.5f}
C {devices/lab_pin.sym} 0 3590 0 1 {name=lw_gate1_mida lab=gate1_mid}
C {devices/lab_pin.sym} 0 3650 0 1 {name=lw_gate1_midb lab=vss}
C {devices/capa.sym} 200 3620 0 0 {name=Cwire_gate2_mid m=1 value=2.5f}
C {devices/lab_pin.sym} 200 3590 0 1 {name=lw_gate2_mida lab=gate2_mid}
C {devices/lab_pin.sym} 200 3650 0 1 {name=lw_gate2_midb lab=vss}
C {devices/capa.sym} 400 3620 0 0 {name=Cwire_hold1 m=1 value=4.5f}
C {devices/lab_pin.sym} 400 3590 0 1 {name=lw_hold1a lab=hold1}
C {devices/lab_pin.sym} 400 3650 0 1 {name=lw_hold1b lab=vss}
C {devices/capa.sym} 600 3620 0 0 {name=Cwire_hold2 m=1 value=4.5f}
C {devices/lab_pin.sym} 600 3590 0 1 {name=lw_hold2a lab=hold2}
C {devices/lab_pin.sym} 600 3650 0 1 {name=lw_hold2b lab=vss}
C {devices/capa.sym} 800 3620 0 0 {name=Cwire_late1_mid m=1 value=5f}
C {devices/lab_pin.sym} 800 3590 0 1 {name=lw_late1_mida lab=late1_mid}
C {devices/lab_pin.sym} 800 3650 0 1 {name=lw_late1_midb lab=vss}
C {devices/capa.sym} 1000 3620 0 0 {name=Cwire_late2_mid m=1 value=5f}
C {devices/lab_pin.sym} 1000 3590 0 1 {name=lw_late2_mida lab=late2_mid}
C {devices/lab_pin.sym} 1000 3650 0 1 {name=lw_late2_midb lab=vss}
C {devices/capa.sym} 1200 3620 0 0 {name=Cwire_phaseb1 m=1 value=23f}
C {devices/lab_pin.sym} 1200 3590 0 1 {name=lw_phaseb1a lab=phaseb1}
C {devices/lab_pin.sym} 1200 3650 0 1 {name=lw_phaseb1b lab=vss}
C {devices/capa.sym} 1400 3620 0 0 {name=Cwire_phaseb2 m=1 value=23f}
C {devices/lab_pin.sym} 1400 3590 0 1 {name=lw_phaseb2a lab=phaseb2}
C {devices/lab_pin.sym} 1400 3650 0 1 {name=lw_phaseb2b lab=vss}
C {devices/capa.sym} 1600 3620 0 0 {name=Cwire_stack1_1 m=1 value=5f}
C {devices/lab_pin.sym} 1600 3590 0 1 {name=lw_stack1_1a lab=stack1_1}
C {devices/lab_pin.sym} 1600 3650 0 1 {name=lw_stack1_1b lab=vss}
C {devices/capa.sym} 1800 3620 0 0 {name=Cwire_stack1_1_down m=1 value=1f}
C {devices/lab_pin.sym} 1800 3590 0 1 {name=lw_stack1_1_downa lab=stack1_1_down}
C {devices/lab_pin.sym} 1800 3650 0 1 {name=lw_stack1_1_downb lab=vss}
C {devices/capa.sym} 0 3920 0 0 {name=Cwire_stack1_1_up m=1 value=1f}
C {devices/lab_pin.sym} 0 3890 0 1 {name=lw_stack1_1_upa lab=stack1_1_up}
C {devices/lab_pin.sym} 0 3950 0 1 {name=lw_stack1_1_upb lab=vss}
C {devices/capa.sym} 200 3920 0 0 {name=Cwire_stack1_2 m=1 value=6.5f}
C {devices/lab_pin.sym} 200 3890 0 1 {name=lw_stack1_2a lab=stack1_2}
C {devices/lab_pin.sym} 200 3950 0 1 {name=lw_stack1_2b lab=vss}
C {devices/capa.sym} 400 3920 0 0 {name=Cwire_stack1_2_down m=1 value=1f}
C {devices/lab_pin.sym} 400 3890 0 1 {name=lw_stack1_2_downa lab=stack1_2_down}
C {devices/lab_pin.sym} 400 3950 0 1 {name=lw_stack1_2_downb lab=vss}
C {devices/capa.sym} 600 3920 0 0 {name=Cwire_stack1_2_up m=1 value=1f}
C {devices/lab_pin.sym} 600 3890 0 1 {name=lw_stack1_2_upa lab=stack1_2_up}
C {devices/lab_pin.sym} 600 3950 0 1 {name=lw_stack1_2_upb lab=vss}
C {devices/capa.sym} 800 3920 0 0 {name=Cwire_stack2_1 m=1 value=5f}
C {devices/lab_pin.sym} 800 3890 0 1 {name=lw_stack2_1a lab=stack2_1}
C {devices/lab_pin.sym} 800 3950 0 1 {name=lw_stack2_1b lab=vss}
C {devices/capa.sym} 1000 3920 0 0 {name=Cwire_stack2_1_down m=1 value=1f}
C {devices/lab_pin.sym} 1000 3890 0 1 {name=lw_stack2_1_downa lab=stack2_1_down}
C {devices/lab_pin.sym} 1000 3950 0 1 {name=lw_stack2_1_downb lab=vss}
C {devices/capa.sym} 1200 3920 0 0 {name=Cwire_stack2_1_up m=1 value=1f}
C {devices/lab_pin.sym} 1200 3890 0 1 {name=lw_stack2_1_upa lab=stack2_1_up}
C {devices/lab_pin.sym} 1200 3950 0 1 {name=lw_stack2_1_upb lab=vss}
C {devices/capa.sym} 1400 3920 0 0 {name=Cwire_stack2_2 m=1 value=6.5f}
C {devices/lab_pin.sym} 1400 3890 0 1 {name=lw_stack2_2a lab=stack2_2}
C {devices/lab_pin.sym} 1400 3950 0 1 {name=lw_stack2_2b lab=vss}
C {devices/capa.sym} 1600 3920 0 0 {name=Cwire_stack2_2_down m=1 value=1f}
C {devices/lab_pin.sym} 1600 3890 0 1 {name=lw_stack2_2_downa lab=stack2_2_down}
C {devices/lab_pin.sym} 1600 3950 0 1 {name=lw_stack2_2_downb lab=vss}
C {devices/capa.sym} 1800 3920 0 0 {name=Cwire_stack2_2_up m=1 value=1f}
C {devices/lab_pin.sym} 1800 3890 0 1 {name=lw_stack2_2_upa lab=stack2_2_up}
C {devices/lab_pin.sym} 1800 3950 0 1 {name=lw_stack2_2_upb lab=vss}
C {devices/capa.sym} 0 4220 0 0 {name=Cwire_start1 m=1 value=5.5f}
C {devices/lab_pin.sym} 0 4190 0 1 {name=lw_start1a lab=start1}
C {devices/lab_pin.sym} 0 4250 0 1 {name=lw_start1b lab=vss}
C {devices/capa.sym} 200 4220 0 0 {name=Cwire_start2 m=1 value=5.5f}
C {devices/lab_pin.sym} 200 4190 0 1 {name=lw_start2a lab=start2}
C {devices/lab_pin.sym} 200 4250 0 1 {name=lw_start2b lab=vss}
C {devices/capa.sym} 400 4220 0 0 {name=Cwire_tap1 m=1 value=11f}
C {devices/lab_pin.sym} 400 4190 0 1 {name=lw_tap1a lab=tap1}
C {devices/lab_pin.sym} 400 4250 0 1 {name=lw_tap1b lab=vss}
C {devices/capa.sym} 600 4220 0 0 {name=Cwire_tap2 m=1 value=11f}
C {devices/lab_pin.sym} 600 4190 0 1 {name=lw_tap2a lab=tap2}
C {devices/lab_pin.sym} 600 4250 0 1 {name=lw_tap2b lab=vss}
T {wire estimates: 1.28 fF for each um of device width on the net, the drawn comparator's average over its signal nets} -60 4520 0 0 0.2 0.2 {}
