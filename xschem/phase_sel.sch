v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=qs}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=qse}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=qa}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=qae}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=rm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=swin}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=rst}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=swap}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ps}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=psb}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=pse}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=pseb}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=pa}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=pab}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mrequestpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=request_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rm}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {request or: minimum size} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=Mrequestpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=requestb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=swin}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 lab=request_mid}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mrequestna W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=requestb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=rm}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Mrequestnb W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=requestb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=swin}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Mdatap W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=data}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=requestb}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mdatan W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=data}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=requestb}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mresetbp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 lab=rstb}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=Mresetbn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=rstb}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=rst}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mclockbp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=clockb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=pa}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
T {local clock: taken from pa itself} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=Mclockbn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l37 lab=clockb}
C {devices/lab_pin.sym} 240 260 0 0 {name=l38 lab=pa}
C {devices/lab_pin.sym} 280 290 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 260 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=Mclockp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l41 lab=clock}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=clockb}
C {devices/lab_pin.sym} 540 230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 540 260 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=Mclockn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l45 lab=clock}
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=clockb}
C {devices/lab_pin.sym} 800 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=Mmasterinn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l49 lab=master}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=clock}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l51 lab=data}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l52 lab=vss}
T {flip-flop: minimum size} 980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=Mmasterinp W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l53 lab=data}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l54 lab=clockb}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l55 lab=master}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=Mmasterholdpa W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l57 lab=masterb}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l58 lab=master}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 260 0 0 {name=Mmasterholdpb W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l61 lab=masterb}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l62 lab=rstb}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1840 260 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mmasterholdna W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l65 lab=masterb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=master}
C {devices/lab_pin.sym} 20 550 0 1 {name=l67 lab=masterhold_mid}
C {devices/lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=Mmasterholdnb W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l69 lab=masterhold_mid}
C {devices/lab_pin.sym} 240 520 0 0 {name=l70 lab=rstb}
C {devices/lab_pin.sym} 280 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=Mmasterfbp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 550 0 1 {name=l73 lab=masterfb}
C {devices/lab_pin.sym} 500 520 0 0 {name=l74 lab=masterb}
C {devices/lab_pin.sym} 540 490 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 540 520 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=Mmasterfbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l77 lab=masterfb}
C {devices/lab_pin.sym} 760 520 0 0 {name=l78 lab=masterb}
C {devices/lab_pin.sym} 800 550 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 520 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=Mmasterloopn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l81 lab=master}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l82 lab=clockb}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l83 lab=masterfb}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=Mmasterloopp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l85 lab=masterfb}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l86 lab=clock}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l87 lab=master}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=Mslaveinn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l89 lab=slave}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l90 lab=clockb}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l91 lab=masterb}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 520 0 0 {name=Mslaveinp W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 550 0 1 {name=l93 lab=masterb}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l94 lab=clock}
C {devices/lab_pin.sym} 1840 490 0 1 {name=l95 lab=slave}
C {devices/lab_pin.sym} 1840 520 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mslaveholdpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l97 lab=slavehold_mid}
C {devices/lab_pin.sym} -20 780 0 0 {name=l98 lab=slave}
C {devices/lab_pin.sym} 20 750 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
T {swap gate: also drives the next stage} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=Mslaveholdpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 1 {name=l101 lab=swap}
C {devices/lab_pin.sym} 240 780 0 0 {name=l102 lab=rst}
C {devices/lab_pin.sym} 280 750 0 1 {name=l103 lab=slavehold_mid}
C {devices/lab_pin.sym} 280 780 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=Mslaveholdna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l105 lab=swap}
C {devices/lab_pin.sym} 500 780 0 0 {name=l106 lab=slave}
C {devices/lab_pin.sym} 540 810 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 540 780 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=Mslaveholdnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=l109 lab=swap}
C {devices/lab_pin.sym} 760 780 0 0 {name=l110 lab=rst}
C {devices/lab_pin.sym} 800 810 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 800 780 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=Mslavefbp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l113 lab=slavefb}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l114 lab=swap}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=Mslavefbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l117 lab=slavefb}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l118 lab=swap}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=Mslaveloopn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l121 lab=slave}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l122 lab=clock}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l123 lab=slavefb}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 780 0 0 {name=Mslaveloopp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l125 lab=slavefb}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l126 lab=clockb}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l127 lab=slave}
C {devices/lab_pin.sym} 1840 780 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mselectp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l129 lab=swapb}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l130 lab=swap}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l132 lab=vdd}
T {select: six mux inputs} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=Mselectn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l133 lab=swapb}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l134 lab=swap}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=Mpsnormalpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l137 lab=psnormalb}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l138 lab=qs}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l140 lab=vdd}
T {mux: and-or as nand pairs} 460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1040 0 0 {name=Mpsnormalpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l141 lab=psnormalb}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l142 lab=swapb}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=Mpsnormalna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l145 lab=psnormalb}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l146 lab=qs}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l147 lab=psnormal_mid}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=Mpsnormalnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l149 lab=psnormal_mid}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l150 lab=swapb}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=Mpsswappedpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l153 lab=psswappedb}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l154 lab=qa}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1040 0 0 {name=Mpsswappedpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l157 lab=psswappedb}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l158 lab=swap}
C {devices/lab_pin.sym} 1840 1010 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1840 1040 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mpsswappedna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l161 lab=psswappedb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l162 lab=qa}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l163 lab=psswapped_mid}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=Mpsswappednb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l165 lab=psswapped_mid}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l166 lab=swap}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=Mpsmergepa W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l169 lab=psmux}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l170 lab=psnormalb}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1300 0 0 {name=Mpsmergepb W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l173 lab=psmux}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l174 lab=psswappedb}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=Mpsmergena W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l177 lab=psmux}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l178 lab=psnormalb}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l179 lab=psmerge_mid}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=Mpsmergenb W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l181 lab=psmerge_mid}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l182 lab=psswappedb}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l183 lab=psmerge_low}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=Mpsdrivbp W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l185 lab=psb}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l186 lab=psmux}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l188 lab=vdd}
T {drivers: 0.4 ns edges into 150 fF at ss_cold} 1500 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1300 0 0 {name=Mpsdrivbn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1270 0 1 {name=l189 lab=psb}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l190 lab=psmux}
C {devices/lab_pin.sym} 1840 1330 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1840 1300 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=Mpsdrivp W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l193 lab=ps}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l194 lab=psb}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1560 0 0 {name=Mpsdrivn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l197 lab=ps}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l198 lab=psb}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 280 1560 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1560 0 0 {name=Mpsenormalpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l201 lab=psenormalb}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l202 lab=qse}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1560 0 0 {name=Mpsenormalpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l205 lab=psenormalb}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l206 lab=swapb}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=Mpsenormalna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l209 lab=psenormalb}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l210 lab=qse}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l211 lab=psenormal_mid}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1560 0 0 {name=Mpsenormalnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l213 lab=psenormal_mid}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l214 lab=swapb}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1560 0 0 {name=Mpseswappedpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1590 0 1 {name=l217 lab=pseswappedb}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l218 lab=qae}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1580 1560 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1560 0 0 {name=Mpseswappedpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1590 0 1 {name=l221 lab=pseswappedb}
C {devices/lab_pin.sym} 1800 1560 0 0 {name=l222 lab=swap}
C {devices/lab_pin.sym} 1840 1530 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1840 1560 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=Mpseswappedna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l225 lab=pseswappedb}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l226 lab=qae}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l227 lab=pseswapped_mid}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1820 0 0 {name=Mpseswappednb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l229 lab=pseswapped_mid}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l230 lab=swap}
C {devices/lab_pin.sym} 280 1850 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 280 1820 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1820 0 0 {name=Mpsemergepa W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l233 lab=psemux}
C {devices/lab_pin.sym} 500 1820 0 0 {name=l234 lab=psenormalb}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1820 0 0 {name=Mpsemergepb W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1850 0 1 {name=l237 lab=psemux}
C {devices/lab_pin.sym} 760 1820 0 0 {name=l238 lab=pseswappedb}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 800 1820 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1820 0 0 {name=Mpsemergena W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l241 lab=psemux}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l242 lab=psenormalb}
C {devices/lab_pin.sym} 1060 1850 0 1 {name=l243 lab=psemerge_mid}
C {devices/lab_pin.sym} 1060 1820 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1820 0 0 {name=Mpsemergenb W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l245 lab=psemerge_mid}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l246 lab=pseswappedb}
C {devices/lab_pin.sym} 1320 1850 0 1 {name=l247 lab=psemerge_low}
C {devices/lab_pin.sym} 1320 1820 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1820 0 0 {name=Mpsedrivbp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1850 0 1 {name=l249 lab=pseb}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l250 lab=psemux}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 1580 1820 0 1 {name=l252 lab=vdd}
T {drivers: 50 fF load} 1500 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1820 0 0 {name=Mpsedrivbn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l253 lab=pseb}
C {devices/lab_pin.sym} 1800 1820 0 0 {name=l254 lab=psemux}
C {devices/lab_pin.sym} 1840 1850 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1840 1820 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=Mpsedrivp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l257 lab=pse}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l258 lab=pseb}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2080 0 0 {name=Mpsedrivn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2050 0 1 {name=l261 lab=pse}
C {devices/lab_pin.sym} 240 2080 0 0 {name=l262 lab=pseb}
C {devices/lab_pin.sym} 280 2110 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 280 2080 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2080 0 0 {name=Mpanormalpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2110 0 1 {name=l265 lab=panormalb}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l266 lab=qa}
C {devices/lab_pin.sym} 540 2050 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 2080 0 0 {name=Mpanormalpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2110 0 1 {name=l269 lab=panormalb}
C {devices/lab_pin.sym} 760 2080 0 0 {name=l270 lab=swapb}
C {devices/lab_pin.sym} 800 2050 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 800 2080 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=Mpanormalna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l273 lab=panormalb}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l274 lab=qa}
C {devices/lab_pin.sym} 1060 2110 0 1 {name=l275 lab=panormal_mid}
C {devices/lab_pin.sym} 1060 2080 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2080 0 0 {name=Mpanormalnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l277 lab=panormal_mid}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l278 lab=swapb}
C {devices/lab_pin.sym} 1320 2110 0 1 {name=l279 lab=panormal_low}
C {devices/lab_pin.sym} 1320 2080 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2080 0 0 {name=Mpaswappedpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2110 0 1 {name=l281 lab=paswappedb}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l282 lab=qs}
C {devices/lab_pin.sym} 1580 2050 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1580 2080 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2080 0 0 {name=Mpaswappedpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2110 0 1 {name=l285 lab=paswappedb}
C {devices/lab_pin.sym} 1800 2080 0 0 {name=l286 lab=swap}
C {devices/lab_pin.sym} 1840 2050 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1840 2080 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=Mpaswappedna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l289 lab=paswappedb}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l290 lab=qs}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l291 lab=paswapped_mid}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 2340 0 0 {name=Mpaswappednb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2310 0 1 {name=l293 lab=paswapped_mid}
C {devices/lab_pin.sym} 240 2340 0 0 {name=l294 lab=swap}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l295 lab=paswapped_low}
C {devices/lab_pin.sym} 280 2340 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2340 0 0 {name=Mpamergepa W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l297 lab=pamux}
C {devices/lab_pin.sym} 500 2340 0 0 {name=l298 lab=panormalb}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 540 2340 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 2340 0 0 {name=Mpamergepb W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l301 lab=pamux}
C {devices/lab_pin.sym} 760 2340 0 0 {name=l302 lab=paswappedb}
C {devices/lab_pin.sym} 800 2310 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 800 2340 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2340 0 0 {name=Mpamergena W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2310 0 1 {name=l305 lab=pamux}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l306 lab=panormalb}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l307 lab=pamerge_mid}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2340 0 0 {name=Mpamergenb W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2310 0 1 {name=l309 lab=pamerge_mid}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=l310 lab=paswappedb}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1320 2340 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2340 0 0 {name=Mpadrivbp W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2370 0 1 {name=l313 lab=pab}
C {devices/lab_pin.sym} 1540 2340 0 0 {name=l314 lab=pamux}
C {devices/lab_pin.sym} 1580 2310 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 1580 2340 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2340 0 0 {name=Mpadrivbn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2310 0 1 {name=l317 lab=pab}
C {devices/lab_pin.sym} 1800 2340 0 0 {name=l318 lab=pamux}
C {devices/lab_pin.sym} 1840 2370 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 1840 2340 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mpadrivp W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l321 lab=pa}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l322 lab=pab}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 2600 0 0 {name=Mpadrivn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2570 0 1 {name=l325 lab=pa}
C {devices/lab_pin.sym} 240 2600 0 0 {name=l326 lab=pab}
C {devices/lab_pin.sym} 280 2630 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 280 2600 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=Mpsmergepc W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l1000 lab=psmux}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l1001 lab=forceb}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l1002 lab=vdd}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l1003 lab=vdd}
T {reset hold: forceb low holds ps and pse high and pa low} -60 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2860 0 0 {name=Mpsmergenc W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2830 0 1 {name=l1004 lab=psmerge_low}
C {devices/lab_pin.sym} 240 2860 0 0 {name=l1005 lab=forceb}
C {devices/lab_pin.sym} 280 2890 0 1 {name=l1006 lab=vss}
C {devices/lab_pin.sym} 280 2860 0 1 {name=l1007 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2860 0 0 {name=Mpsemergepc W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2890 0 1 {name=l1008 lab=psemux}
C {devices/lab_pin.sym} 500 2860 0 0 {name=l1009 lab=forceb}
C {devices/lab_pin.sym} 540 2830 0 1 {name=l1010 lab=vdd}
C {devices/lab_pin.sym} 540 2860 0 1 {name=l1011 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 2860 0 0 {name=Mpsemergenc W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2830 0 1 {name=l1012 lab=psemerge_low}
C {devices/lab_pin.sym} 760 2860 0 0 {name=l1013 lab=forceb}
C {devices/lab_pin.sym} 800 2890 0 1 {name=l1014 lab=vss}
C {devices/lab_pin.sym} 800 2860 0 1 {name=l1015 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2860 0 0 {name=Mpanormalpc W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2890 0 1 {name=l1016 lab=panormalb}
C {devices/lab_pin.sym} 1020 2860 0 0 {name=l1017 lab=forceb}
C {devices/lab_pin.sym} 1060 2830 0 1 {name=l1018 lab=vdd}
C {devices/lab_pin.sym} 1060 2860 0 1 {name=l1019 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2860 0 0 {name=Mpanormalnc W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2830 0 1 {name=l1020 lab=panormal_low}
C {devices/lab_pin.sym} 1280 2860 0 0 {name=l1021 lab=forceb}
C {devices/lab_pin.sym} 1320 2890 0 1 {name=l1022 lab=vss}
C {devices/lab_pin.sym} 1320 2860 0 1 {name=l1023 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2860 0 0 {name=Mpaswappedpc W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2890 0 1 {name=l1024 lab=paswappedb}
C {devices/lab_pin.sym} 1540 2860 0 0 {name=l1025 lab=forceb}
C {devices/lab_pin.sym} 1580 2830 0 1 {name=l1026 lab=vdd}
C {devices/lab_pin.sym} 1580 2860 0 1 {name=l1027 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2860 0 0 {name=Mpaswappednc W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2830 0 1 {name=l1028 lab=paswapped_low}
C {devices/lab_pin.sym} 1800 2860 0 0 {name=l1029 lab=forceb}
C {devices/lab_pin.sym} 1840 2890 0 1 {name=l1030 lab=vss}
C {devices/lab_pin.sym} 1840 2860 0 1 {name=l1031 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=Mpserawpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l1032 lab=pseraw}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l1033 lab=psenormalb}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l1034 lab=vdd}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l1035 lab=vdd}
T {release: only inside the sampling phase of this stage, so no edge is cut short} -60 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3120 0 0 {name=Mpserawpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3150 0 1 {name=l1036 lab=pseraw}
C {devices/lab_pin.sym} 240 3120 0 0 {name=l1037 lab=pseswappedb}
C {devices/lab_pin.sym} 280 3090 0 1 {name=l1038 lab=vdd}
C {devices/lab_pin.sym} 280 3120 0 1 {name=l1039 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3120 0 0 {name=Mpserawna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3090 0 1 {name=l1040 lab=pseraw}
C {devices/lab_pin.sym} 500 3120 0 0 {name=l1041 lab=psenormalb}
C {devices/lab_pin.sym} 540 3150 0 1 {name=l1042 lab=pseraw_mid}
C {devices/lab_pin.sym} 540 3120 0 1 {name=l1043 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 3120 0 0 {name=Mpserawnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3090 0 1 {name=l1044 lab=pseraw_mid}
C {devices/lab_pin.sym} 760 3120 0 0 {name=l1045 lab=pseswappedb}
C {devices/lab_pin.sym} 800 3150 0 1 {name=l1046 lab=vss}
C {devices/lab_pin.sym} 800 3120 0 1 {name=l1047 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3120 0 0 {name=Mreleasepa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3150 0 1 {name=l1048 lab=releaseb}
C {devices/lab_pin.sym} 1020 3120 0 0 {name=l1049 lab=pseraw}
C {devices/lab_pin.sym} 1060 3090 0 1 {name=l1050 lab=vdd}
C {devices/lab_pin.sym} 1060 3120 0 1 {name=l1051 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3120 0 0 {name=Mreleasepb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3150 0 1 {name=l1052 lab=releaseb}
C {devices/lab_pin.sym} 1280 3120 0 0 {name=l1053 lab=rstb}
C {devices/lab_pin.sym} 1320 3090 0 1 {name=l1054 lab=vdd}
C {devices/lab_pin.sym} 1320 3120 0 1 {name=l1055 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3120 0 0 {name=Mreleasena W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3090 0 1 {name=l1056 lab=releaseb}
C {devices/lab_pin.sym} 1540 3120 0 0 {name=l1057 lab=pseraw}
C {devices/lab_pin.sym} 1580 3150 0 1 {name=l1058 lab=release_mid}
C {devices/lab_pin.sym} 1580 3120 0 1 {name=l1059 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3120 0 0 {name=Mreleasenb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3090 0 1 {name=l1060 lab=release_mid}
C {devices/lab_pin.sym} 1800 3120 0 0 {name=l1061 lab=rstb}
C {devices/lab_pin.sym} 1840 3150 0 1 {name=l1062 lab=vss}
C {devices/lab_pin.sym} 1840 3120 0 1 {name=l1063 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=Mforcepa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3410 0 1 {name=l1064 lab=force}
C {devices/lab_pin.sym} -20 3380 0 0 {name=l1065 lab=rstb}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l1066 lab=vdd}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l1067 lab=vdd}
T {hold latch: set by rst, cleared by release} -60 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3380 0 0 {name=Mforcepb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3410 0 1 {name=l1068 lab=force}
C {devices/lab_pin.sym} 240 3380 0 0 {name=l1069 lab=forceb}
C {devices/lab_pin.sym} 280 3350 0 1 {name=l1070 lab=vdd}
C {devices/lab_pin.sym} 280 3380 0 1 {name=l1071 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3380 0 0 {name=Mforcena W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3350 0 1 {name=l1072 lab=force}
C {devices/lab_pin.sym} 500 3380 0 0 {name=l1073 lab=rstb}
C {devices/lab_pin.sym} 540 3410 0 1 {name=l1074 lab=force_mid}
C {devices/lab_pin.sym} 540 3380 0 1 {name=l1075 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 3380 0 0 {name=Mforcenb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3350 0 1 {name=l1076 lab=force_mid}
C {devices/lab_pin.sym} 760 3380 0 0 {name=l1077 lab=forceb}
C {devices/lab_pin.sym} 800 3410 0 1 {name=l1078 lab=vss}
C {devices/lab_pin.sym} 800 3380 0 1 {name=l1079 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3380 0 0 {name=Mforcebpa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3410 0 1 {name=l1080 lab=forceb}
C {devices/lab_pin.sym} 1020 3380 0 0 {name=l1081 lab=releaseb}
C {devices/lab_pin.sym} 1060 3350 0 1 {name=l1082 lab=vdd}
C {devices/lab_pin.sym} 1060 3380 0 1 {name=l1083 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3380 0 0 {name=Mforcebpb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3410 0 1 {name=l1084 lab=forceb}
C {devices/lab_pin.sym} 1280 3380 0 0 {name=l1085 lab=force}
C {devices/lab_pin.sym} 1320 3350 0 1 {name=l1086 lab=vdd}
C {devices/lab_pin.sym} 1320 3380 0 1 {name=l1087 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3380 0 0 {name=Mforcebna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3350 0 1 {name=l1088 lab=forceb}
C {devices/lab_pin.sym} 1540 3380 0 0 {name=l1089 lab=releaseb}
C {devices/lab_pin.sym} 1580 3410 0 1 {name=l1090 lab=forceb_mid}
C {devices/lab_pin.sym} 1580 3380 0 1 {name=l1091 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3380 0 0 {name=Mforcebnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3350 0 1 {name=l1092 lab=forceb_mid}
C {devices/lab_pin.sym} 1800 3380 0 0 {name=l1093 lab=force}
C {devices/lab_pin.sym} 1840 3410 0 1 {name=l1094 lab=vss}
C {devices/lab_pin.sym} 1840 3380 0 1 {name=l1095 lab=vss}
