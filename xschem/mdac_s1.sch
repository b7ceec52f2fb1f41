v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 100 0 0 {name=p1 lab=bsp}
C {devices/iopin.sym} 0 140 0 0 {name=p2 lab=bfp}
C {devices/iopin.sym} 0 180 0 0 {name=p3 lab=bsn}
C {devices/iopin.sym} 0 220 0 0 {name=p4 lab=bfn}
C {devices/iopin.sym} 0 260 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} 0 300 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 0 340 0 0 {name=p7 lab=xp}
C {devices/iopin.sym} 0 380 0 0 {name=p8 lab=xn}
C {devices/ipin.sym} 0 420 0 0 {name=p9 lab=ps}
C {devices/ipin.sym} 0 460 0 0 {name=p10 lab=psb}
C {devices/ipin.sym} 0 500 0 0 {name=p11 lab=pse}
C {devices/ipin.sym} 0 540 0 0 {name=p12 lab=pseb}
C {devices/ipin.sym} 0 580 0 0 {name=p13 lab=pa}
C {devices/ipin.sym} 0 620 0 0 {name=p14 lab=pab}
C {devices/ipin.sym} 0 660 0 0 {name=p15 lab=bit}
C {devices/ipin.sym} 0 700 0 0 {name=p16 lab=frc}
C {devices/ipin.sym} 0 740 0 0 {name=p17 lab=fval}
C {devices/ipin.sym} 0 780 0 0 {name=p18 lab=zero}
C {devices/ipin.sym} 0 820 0 0 {name=p19 lab=ref}
C {devices/iopin.sym} 0 860 0 0 {name=p20 lab=vcm}
C {devices/iopin.sym} 0 900 0 0 {name=p21 lab=vrefp}
C {devices/iopin.sym} 0 940 0 0 {name=p22 lab=vrefn}
C {devices/iopin.sym} 0 980 0 0 {name=p23 lab=vdd}
C {devices/iopin.sym} 0 1020 0 0 {name=p24 lab=vss}
C {devices/opin.sym} 0 1060 0 0 {name=p25 lab=sin}
C {devices/opin.sym} 0 1100 0 0 {name=p26 lab=sinb}
C {xschem/cap_array_s1.sym} 700 600 0 0 {name=x1}
C {devices/lab_pin.sym} 760 560 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 760 640 0 1 {name=l2 lab=xn}
C {devices/lab_pin.sym} 640 560 0 0 {name=l3 lab=bsp}
C {devices/lab_pin.sym} 640 580 0 0 {name=l4 lab=bfp}
C {devices/lab_pin.sym} 640 620 0 0 {name=l5 lab=bsn}
C {devices/lab_pin.sym} 640 640 0 0 {name=l6 lab=bfn}
C {devices/lab_pin.sym} 700 700 0 1 {name=l7 lab=vss}
T {Cs and Cf, 9 and 10 MIM cells of 52.6 fF a side in one common-centroid array} 600 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1240 0 0 {name=C39 m=1 value=10f}
C {devices/lab_pin.sym} 400 1210 0 1 {name=l77 lab=xp}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l78 lab=vss}
T {estimated wire from the array to the OTA} 340 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1240 0 0 {name=C40 m=1 value=10f}
C {devices/lab_pin.sym} 640 1210 0 1 {name=l79 lab=xn}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l82 lab=frc}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l83 lab=frcb}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l84 lab=vdd}
T {bit mux: minimum, light load on the latch} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1500 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l85 lab=frcb}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l86 lab=frc}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 660 1500 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 1500 0 0 {name=M3 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l90 lab=frc}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l91 lab=forced}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1500 0 0 {name=M4 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1470 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1100 1500 0 0 {name=l94 lab=fval}
C {devices/lab_pin.sym} 1140 1530 0 1 {name=l95 lab=forced}
C {devices/lab_pin.sym} 1140 1500 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1500 0 0 {name=M5 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l97 lab=forced}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l98 lab=frc}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l99 lab=forced_stack}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M6 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l101 lab=forced_stack}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l102 lab=fval}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1500 0 0 {name=M7 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1470 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l106 lab=frcb}
C {devices/lab_pin.sym} 1860 1530 0 1 {name=l107 lab=passed}
C {devices/lab_pin.sym} 1860 1500 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1500 0 0 {name=M8 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l110 lab=bit}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l111 lab=passed}
C {devices/lab_pin.sym} 2100 1500 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1500 0 0 {name=M9 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1470 0 1 {name=l113 lab=passed}
C {devices/lab_pin.sym} 2300 1500 0 0 {name=l114 lab=frcb}
C {devices/lab_pin.sym} 2340 1530 0 1 {name=l115 lab=passed_stack}
C {devices/lab_pin.sym} 2340 1500 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1500 0 0 {name=M10 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1470 0 1 {name=l117 lab=passed_stack}
C {devices/lab_pin.sym} 2540 1500 0 0 {name=l118 lab=bit}
C {devices/lab_pin.sym} 2580 1530 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2580 1500 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l122 lab=forced}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l123 lab=s}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l124 lab=vdd}
T {s drives four gates} 340 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1760 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1730 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l126 lab=passed}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l127 lab=s}
C {devices/lab_pin.sym} 660 1760 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1760 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l129 lab=s}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l130 lab=forced}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l131 lab=s_stack}
C {devices/lab_pin.sym} 900 1760 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1760 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1730 0 1 {name=l133 lab=s_stack}
C {devices/lab_pin.sym} 1100 1760 0 0 {name=l134 lab=passed}
C {devices/lab_pin.sym} 1140 1790 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1140 1760 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1760 0 0 {name=M15 W=1.28 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1730 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1340 1760 0 0 {name=l138 lab=s}
C {devices/lab_pin.sym} 1380 1790 0 1 {name=l139 lab=sb}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=M16 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l141 lab=sb}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l142 lab=s}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1620 1760 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2020 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1990 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 380 2020 0 0 {name=l146 lab=pse}
C {devices/lab_pin.sym} 420 2050 0 1 {name=l147 lab=pse_inv}
C {devices/lab_pin.sym} 420 2020 0 1 {name=l148 lab=vdd}
T {phase buffers: two stages each, so edges keep their order} 340 2070 0 0 0.2 0.2 {}
T {top-plate buffers twice stage 2's, so the two stages open their top plates together} 1300 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2020 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1990 0 1 {name=l149 lab=pse_inv}
C {devices/lab_pin.sym} 620 2020 0 0 {name=l150 lab=pse}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 660 2020 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 2020 0 0 {name=M19 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1990 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 860 2020 0 0 {name=l154 lab=pse_inv}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l155 lab=top_n_gate}
C {devices/lab_pin.sym} 900 2020 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2020 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1990 0 1 {name=l157 lab=top_n_gate}
C {devices/lab_pin.sym} 1100 2020 0 0 {name=l158 lab=pse_inv}
C {devices/lab_pin.sym} 1140 2050 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1140 2020 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2020 0 0 {name=M21 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1990 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1340 2020 0 0 {name=l162 lab=pseb}
C {devices/lab_pin.sym} 1380 2050 0 1 {name=l163 lab=pseb_inv}
C {devices/lab_pin.sym} 1380 2020 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2020 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1990 0 1 {name=l165 lab=pseb_inv}
C {devices/lab_pin.sym} 1580 2020 0 0 {name=l166 lab=pseb}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1620 2020 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2020 0 0 {name=M23 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1990 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1820 2020 0 0 {name=l170 lab=pseb_inv}
C {devices/lab_pin.sym} 1860 2050 0 1 {name=l171 lab=top_p_gate}
C {devices/lab_pin.sym} 1860 2020 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2020 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1990 0 1 {name=l173 lab=top_p_gate}
C {devices/lab_pin.sym} 2060 2020 0 0 {name=l174 lab=pseb_inv}
C {devices/lab_pin.sym} 2100 2050 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2100 2020 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 2020 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1990 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2300 2020 0 0 {name=l178 lab=pa}
C {devices/lab_pin.sym} 2340 2050 0 1 {name=l179 lab=pa_inv}
C {devices/lab_pin.sym} 2340 2020 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 2020 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1990 0 1 {name=l181 lab=pa_inv}
C {devices/lab_pin.sym} 2540 2020 0 0 {name=l182 lab=pa}
C {devices/lab_pin.sym} 2580 2050 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2580 2020 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2280 0 0 {name=M27 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 380 2280 0 0 {name=l186 lab=pa_inv}
C {devices/lab_pin.sym} 420 2310 0 1 {name=l187 lab=flip_n_gate}
C {devices/lab_pin.sym} 420 2280 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2280 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2250 0 1 {name=l189 lab=flip_n_gate}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l190 lab=pa_inv}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 660 2280 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 2280 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2250 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 860 2280 0 0 {name=l194 lab=pab}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l195 lab=pab_inv}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2280 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2250 0 1 {name=l197 lab=pab_inv}
C {devices/lab_pin.sym} 1100 2280 0 0 {name=l198 lab=pab}
C {devices/lab_pin.sym} 1140 2310 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1140 2280 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2280 0 0 {name=M31 W=6.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2250 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1340 2280 0 0 {name=l202 lab=pab_inv}
C {devices/lab_pin.sym} 1380 2310 0 1 {name=l203 lab=flip_p_gate}
C {devices/lab_pin.sym} 1380 2280 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2280 0 0 {name=M32 W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l205 lab=flip_p_gate}
C {devices/lab_pin.sym} 1580 2280 0 0 {name=l206 lab=pab_inv}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2540 0 0 {name=M33 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2510 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 380 2540 0 0 {name=l210 lab=pa}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l211 lab=high_b}
C {devices/lab_pin.sym} 420 2540 0 1 {name=l212 lab=vdd}
T {dac decode: scaled with the switches} 340 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2540 0 0 {name=M34 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2510 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 620 2540 0 0 {name=l214 lab=s}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l215 lab=high_b}
C {devices/lab_pin.sym} 660 2540 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2540 0 0 {name=M35 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2510 0 1 {name=l217 lab=high_b}
C {devices/lab_pin.sym} 860 2540 0 0 {name=l218 lab=pa}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l219 lab=high_b_stack}
C {devices/lab_pin.sym} 900 2540 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2540 0 0 {name=M36 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2510 0 1 {name=l221 lab=high_b_stack}
C {devices/lab_pin.sym} 1100 2540 0 0 {name=l222 lab=s}
C {devices/lab_pin.sym} 1140 2570 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1140 2540 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2540 0 0 {name=M37 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2510 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1340 2540 0 0 {name=l226 lab=high_b}
C {devices/lab_pin.sym} 1380 2570 0 1 {name=l227 lab=high}
C {devices/lab_pin.sym} 1380 2540 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2540 0 0 {name=M38 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2510 0 1 {name=l229 lab=high}
C {devices/lab_pin.sym} 1580 2540 0 0 {name=l230 lab=high_b}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1620 2540 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2540 0 0 {name=M39 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2510 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1820 2540 0 0 {name=l234 lab=pa}
C {devices/lab_pin.sym} 1860 2570 0 1 {name=l235 lab=low_b}
C {devices/lab_pin.sym} 1860 2540 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2540 0 0 {name=M40 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2510 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2060 2540 0 0 {name=l238 lab=sb}
C {devices/lab_pin.sym} 2100 2570 0 1 {name=l239 lab=low_b}
C {devices/lab_pin.sym} 2100 2540 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 2540 0 0 {name=M41 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 2510 0 1 {name=l241 lab=low_b}
C {devices/lab_pin.sym} 2300 2540 0 0 {name=l242 lab=pa}
C {devices/lab_pin.sym} 2340 2570 0 1 {name=l243 lab=low_b_stack}
C {devices/lab_pin.sym} 2340 2540 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 2540 0 0 {name=M42 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 2510 0 1 {name=l245 lab=low_b_stack}
C {devices/lab_pin.sym} 2540 2540 0 0 {name=l246 lab=sb}
C {devices/lab_pin.sym} 2580 2570 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2580 2540 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2800 0 0 {name=M43 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l250 lab=low_b}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l251 lab=low}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2800 0 0 {name=M44 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2770 0 1 {name=l253 lab=low}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l254 lab=low_b}
C {devices/lab_pin.sym} 660 2830 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 660 2800 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3060 0 0 {name=M45 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 380 3060 0 0 {name=l258 lab=zero}
C {devices/lab_pin.sym} 420 3090 0 1 {name=l259 lab=quiet_stack}
C {devices/lab_pin.sym} 420 3060 0 1 {name=l260 lab=vdd}
T {mode decode: static inputs} 340 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 3060 0 0 {name=M46 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3030 0 1 {name=l261 lab=quiet_stack}
C {devices/lab_pin.sym} 620 3060 0 0 {name=l262 lab=ref}
C {devices/lab_pin.sym} 660 3090 0 1 {name=l263 lab=quiet}
C {devices/lab_pin.sym} 660 3060 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 3060 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3030 0 1 {name=l265 lab=quiet}
C {devices/lab_pin.sym} 860 3060 0 0 {name=l266 lab=zero}
C {devices/lab_pin.sym} 900 3090 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 900 3060 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3060 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 3030 0 1 {name=l269 lab=quiet}
C {devices/lab_pin.sym} 1100 3060 0 0 {name=l270 lab=ref}
C {devices/lab_pin.sym} 1140 3090 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1140 3060 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3060 0 0 {name=M49 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3030 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1340 3060 0 0 {name=l274 lab=ps}
C {devices/lab_pin.sym} 1380 3090 0 1 {name=l275 lab=sinb}
C {devices/lab_pin.sym} 1380 3060 0 1 {name=l276 lab=vdd}
T {bootstrap switch drive} 1300 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3060 0 0 {name=M50 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 1580 3060 0 0 {name=l278 lab=quiet}
C {devices/lab_pin.sym} 1620 3090 0 1 {name=l279 lab=sinb}
C {devices/lab_pin.sym} 1620 3060 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 3060 0 0 {name=M51 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 3030 0 1 {name=l281 lab=sinb}
C {devices/lab_pin.sym} 1820 3060 0 0 {name=l282 lab=ps}
C {devices/lab_pin.sym} 1860 3090 0 1 {name=l283 lab=sinb_stack}
C {devices/lab_pin.sym} 1860 3060 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3060 0 0 {name=M52 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3030 0 1 {name=l285 lab=sinb_stack}
C {devices/lab_pin.sym} 2060 3060 0 0 {name=l286 lab=quiet}
C {devices/lab_pin.sym} 2100 3090 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 2100 3060 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 3060 0 0 {name=M53 W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 3030 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 2300 3060 0 0 {name=l290 lab=sinb}
C {devices/lab_pin.sym} 2340 3090 0 1 {name=l291 lab=sin}
C {devices/lab_pin.sym} 2340 3060 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 3060 0 0 {name=M54 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 3030 0 1 {name=l293 lab=sin}
C {devices/lab_pin.sym} 2540 3060 0 0 {name=l294 lab=sinb}
C {devices/lab_pin.sym} 2580 3090 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 2580 3060 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3320 0 0 {name=M55 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3290 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 380 3320 0 0 {name=l298 lab=psb}
C {devices/lab_pin.sym} 420 3350 0 1 {name=l299 lab=cm_cs_stack}
C {devices/lab_pin.sym} 420 3320 0 1 {name=l300 lab=vdd}
T {vcm switch drive} 340 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 3320 0 0 {name=M56 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3290 0 1 {name=l301 lab=cm_cs_stack}
C {devices/lab_pin.sym} 620 3320 0 0 {name=l302 lab=quiet}
C {devices/lab_pin.sym} 660 3350 0 1 {name=l303 lab=cm_cs}
C {devices/lab_pin.sym} 660 3320 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 3320 0 0 {name=M57 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3290 0 1 {name=l305 lab=cm_cs}
C {devices/lab_pin.sym} 860 3320 0 0 {name=l306 lab=psb}
C {devices/lab_pin.sym} 900 3350 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 900 3320 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3320 0 0 {name=M58 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 3290 0 1 {name=l309 lab=cm_cs}
C {devices/lab_pin.sym} 1100 3320 0 0 {name=l310 lab=quiet}
C {devices/lab_pin.sym} 1140 3350 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1140 3320 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3320 0 0 {name=M59 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3290 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 1340 3320 0 0 {name=l314 lab=cm_cs}
C {devices/lab_pin.sym} 1380 3350 0 1 {name=l315 lab=cm_cs_b}
C {devices/lab_pin.sym} 1380 3320 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3320 0 0 {name=M60 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3290 0 1 {name=l317 lab=cm_cs_b}
C {devices/lab_pin.sym} 1580 3320 0 0 {name=l318 lab=cm_cs}
C {devices/lab_pin.sym} 1620 3350 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 1620 3320 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3320 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 3290 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1820 3320 0 0 {name=l322 lab=zero}
C {devices/lab_pin.sym} 1860 3350 0 1 {name=l323 lab=zerob}
C {devices/lab_pin.sym} 1860 3320 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3320 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3290 0 1 {name=l325 lab=zerob}
C {devices/lab_pin.sym} 2060 3320 0 0 {name=l326 lab=zero}
C {devices/lab_pin.sym} 2100 3350 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 2100 3320 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 3320 0 0 {name=M63 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 3290 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 2300 3320 0 0 {name=l330 lab=psb}
C {devices/lab_pin.sym} 2340 3350 0 1 {name=l331 lab=cm_cf_stack}
C {devices/lab_pin.sym} 2340 3320 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 3320 0 0 {name=M64 W=6.72 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 3290 0 1 {name=l333 lab=cm_cf_stack}
C {devices/lab_pin.sym} 2540 3320 0 0 {name=l334 lab=zerob}
C {devices/lab_pin.sym} 2580 3350 0 1 {name=l335 lab=cm_cf}
C {devices/lab_pin.sym} 2580 3320 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3580 0 0 {name=M65 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3550 0 1 {name=l337 lab=cm_cf}
C {devices/lab_pin.sym} 380 3580 0 0 {name=l338 lab=psb}
C {devices/lab_pin.sym} 420 3610 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 420 3580 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 3580 0 0 {name=M66 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3550 0 1 {name=l341 lab=cm_cf}
C {devices/lab_pin.sym} 620 3580 0 0 {name=l342 lab=zerob}
C {devices/lab_pin.sym} 660 3610 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 660 3580 0 1 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 3580 0 0 {name=M67 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3550 0 1 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 860 3580 0 0 {name=l346 lab=cm_cf}
C {devices/lab_pin.sym} 900 3610 0 1 {name=l347 lab=cm_cf_b}
C {devices/lab_pin.sym} 900 3580 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3580 0 0 {name=M68 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 3550 0 1 {name=l349 lab=cm_cf_b}
C {devices/lab_pin.sym} 1100 3580 0 0 {name=l350 lab=cm_cf}
C {devices/lab_pin.sym} 1140 3610 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1140 3580 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3840 0 0 {name=M69 W=2.56 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3810 0 1 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 380 3840 0 0 {name=l354 lab=ps}
C {devices/lab_pin.sym} 420 3870 0 1 {name=l355 lab=refhigh_b}
C {devices/lab_pin.sym} 420 3840 0 1 {name=l356 lab=vdd}
T {reference sampling drive} 340 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 3840 0 0 {name=M70 W=2.56 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3810 0 1 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 620 3840 0 0 {name=l358 lab=ref}
C {devices/lab_pin.sym} 660 3870 0 1 {name=l359 lab=refhigh_b}
C {devices/lab_pin.sym} 660 3840 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 3840 0 0 {name=M71 W=2.56 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3810 0 1 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 860 3840 0 0 {name=l362 lab=s}
C {devices/lab_pin.sym} 900 3870 0 1 {name=l363 lab=refhigh_b}
C {devices/lab_pin.sym} 900 3840 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3840 0 0 {name=M72 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 3810 0 1 {name=l365 lab=refhigh_b}
C {devices/lab_pin.sym} 1100 3840 0 0 {name=l366 lab=ps}
C {devices/lab_pin.sym} 1140 3870 0 1 {name=l367 lab=refhigh_b_stack1}
C {devices/lab_pin.sym} 1140 3840 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3840 0 0 {name=M73 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3810 0 1 {name=l369 lab=refhigh_b_stack1}
C {devices/lab_pin.sym} 1340 3840 0 0 {name=l370 lab=ref}
C {devices/lab_pin.sym} 1380 3870 0 1 {name=l371 lab=refhigh_b_stack2}
C {devices/lab_pin.sym} 1380 3840 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3840 0 0 {name=M74 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3810 0 1 {name=l373 lab=refhigh_b_stack2}
C {devices/lab_pin.sym} 1580 3840 0 0 {name=l374 lab=s}
C {devices/lab_pin.sym} 1620 3870 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 1620 3840 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3840 0 0 {name=M75 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 3810 0 1 {name=l377 lab=vdd}
C {devices/lab_pin.sym} 1820 3840 0 0 {name=l378 lab=refhigh_b}
C {devices/lab_pin.sym} 1860 3870 0 1 {name=l379 lab=refhigh}
C {devices/lab_pin.sym} 1860 3840 0 1 {name=l380 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3840 0 0 {name=M76 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3810 0 1 {name=l381 lab=refhigh}
C {devices/lab_pin.sym} 2060 3840 0 0 {name=l382 lab=refhigh_b}
C {devices/lab_pin.sym} 2100 3870 0 1 {name=l383 lab=vss}
C {devices/lab_pin.sym} 2100 3840 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 3840 0 0 {name=M77 W=2.56 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 3810 0 1 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 2300 3840 0 0 {name=l386 lab=ps}
C {devices/lab_pin.sym} 2340 3870 0 1 {name=l387 lab=reflow_b}
C {devices/lab_pin.sym} 2340 3840 0 1 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 3840 0 0 {name=M78 W=2.56 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 3810 0 1 {name=l389 lab=vdd}
C {devices/lab_pin.sym} 2540 3840 0 0 {name=l390 lab=ref}
C {devices/lab_pin.sym} 2580 3870 0 1 {name=l391 lab=reflow_b}
C {devices/lab_pin.sym} 2580 3840 0 1 {name=l392 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 4100 0 0 {name=M79 W=2.56 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4070 0 1 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 380 4100 0 0 {name=l394 lab=sb}
C {devices/lab_pin.sym} 420 4130 0 1 {name=l395 lab=reflow_b}
C {devices/lab_pin.sym} 420 4100 0 1 {name=l396 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 4100 0 0 {name=M80 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 4070 0 1 {name=l397 lab=reflow_b}
C {devices/lab_pin.sym} 620 4100 0 0 {name=l398 lab=ps}
C {devices/lab_pin.sym} 660 4130 0 1 {name=l399 lab=reflow_b_stack1}
C {devices/lab_pin.sym} 660 4100 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 4100 0 0 {name=M81 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 4070 0 1 {name=l401 lab=reflow_b_stack1}
C {devices/lab_pin.sym} 860 4100 0 0 {name=l402 lab=ref}
C {devices/lab_pin.sym} 900 4130 0 1 {name=l403 lab=reflow_b_stack2}
C {devices/lab_pin.sym} 900 4100 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4100 0 0 {name=M82 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 4070 0 1 {name=l405 lab=reflow_b_stack2}
C {devices/lab_pin.sym} 1100 4100 0 0 {name=l406 lab=sb}
C {devices/lab_pin.sym} 1140 4130 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 1140 4100 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 4100 0 0 {name=M83 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 4070 0 1 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 1340 4100 0 0 {name=l410 lab=reflow_b}
C {devices/lab_pin.sym} 1380 4130 0 1 {name=l411 lab=reflow}
C {devices/lab_pin.sym} 1380 4100 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4100 0 0 {name=M84 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4070 0 1 {name=l413 lab=reflow}
C {devices/lab_pin.sym} 1580 4100 0 0 {name=l414 lab=reflow_b}
C {devices/lab_pin.sym} 1620 4130 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 1620 4100 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4360 0 0 {name=M85 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 4330 0 1 {name=l417 lab=xp}
C {devices/lab_pin.sym} 380 4360 0 0 {name=l418 lab=top_n_gate}
C {devices/lab_pin.sym} 420 4390 0 1 {name=l419 lab=vcm}
C {devices/lab_pin.sym} 420 4360 0 1 {name=l420 lab=vss}
T {top plate: transmission gate, since an lvt nmos alone is nearly off at vcm at ss_cold} 340 4410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4360 0 0 {name=M86 W=48 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 4330 0 1 {name=l421 lab=vcm}
C {devices/lab_pin.sym} 620 4360 0 0 {name=l422 lab=top_p_gate}
C {devices/lab_pin.sym} 660 4390 0 1 {name=l423 lab=xp}
C {devices/lab_pin.sym} 660 4360 0 1 {name=l424 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 4360 0 0 {name=M87 W=24 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 4330 0 1 {name=l425 lab=xn}
C {devices/lab_pin.sym} 860 4360 0 0 {name=l426 lab=top_n_gate}
C {devices/lab_pin.sym} 900 4390 0 1 {name=l427 lab=vcm}
C {devices/lab_pin.sym} 900 4360 0 1 {name=l428 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 4360 0 0 {name=M88 W=48 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 4330 0 1 {name=l429 lab=vcm}
C {devices/lab_pin.sym} 1100 4360 0 0 {name=l430 lab=top_p_gate}
C {devices/lab_pin.sym} 1140 4390 0 1 {name=l431 lab=xn}
C {devices/lab_pin.sym} 1140 4360 0 1 {name=l432 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4620 0 0 {name=M89 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 4590 0 1 {name=l433 lab=bsp}
C {devices/lab_pin.sym} 380 4620 0 0 {name=l434 lab=cm_cs}
C {devices/lab_pin.sym} 420 4650 0 1 {name=l435 lab=vcm}
C {devices/lab_pin.sym} 420 4620 0 1 {name=l436 lab=vss}
T {vcm transmission gates: calibration modes only} 340 4670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4620 0 0 {name=M90 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 4590 0 1 {name=l437 lab=vcm}
C {devices/lab_pin.sym} 620 4620 0 0 {name=l438 lab=cm_cs_b}
C {devices/lab_pin.sym} 660 4650 0 1 {name=l439 lab=bsp}
C {devices/lab_pin.sym} 660 4620 0 1 {name=l440 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 4620 0 0 {name=M91 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 4590 0 1 {name=l441 lab=bsn}
C {devices/lab_pin.sym} 860 4620 0 0 {name=l442 lab=cm_cs}
C {devices/lab_pin.sym} 900 4650 0 1 {name=l443 lab=vcm}
C {devices/lab_pin.sym} 900 4620 0 1 {name=l444 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 4620 0 0 {name=M92 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 4590 0 1 {name=l445 lab=vcm}
C {devices/lab_pin.sym} 1100 4620 0 0 {name=l446 lab=cm_cs_b}
C {devices/lab_pin.sym} 1140 4650 0 1 {name=l447 lab=bsn}
C {devices/lab_pin.sym} 1140 4620 0 1 {name=l448 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 4620 0 0 {name=M93 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 4590 0 1 {name=l449 lab=bfp}
C {devices/lab_pin.sym} 1340 4620 0 0 {name=l450 lab=cm_cf}
C {devices/lab_pin.sym} 1380 4650 0 1 {name=l451 lab=vcm}
C {devices/lab_pin.sym} 1380 4620 0 1 {name=l452 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 4620 0 0 {name=M94 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 4590 0 1 {name=l453 lab=vcm}
C {devices/lab_pin.sym} 1580 4620 0 0 {name=l454 lab=cm_cf_b}
C {devices/lab_pin.sym} 1620 4650 0 1 {name=l455 lab=bfp}
C {devices/lab_pin.sym} 1620 4620 0 1 {name=l456 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 4620 0 0 {name=M95 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 4590 0 1 {name=l457 lab=bfn}
C {devices/lab_pin.sym} 1820 4620 0 0 {name=l458 lab=cm_cf}
C {devices/lab_pin.sym} 1860 4650 0 1 {name=l459 lab=vcm}
C {devices/lab_pin.sym} 1860 4620 0 1 {name=l460 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 4620 0 0 {name=M96 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 4590 0 1 {name=l461 lab=vcm}
C {devices/lab_pin.sym} 2060 4620 0 0 {name=l462 lab=cm_cf_b}
C {devices/lab_pin.sym} 2100 4650 0 1 {name=l463 lab=bfn}
C {devices/lab_pin.sym} 2100 4620 0 1 {name=l464 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 4620 0 0 {name=M97 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 4590 0 1 {name=l465 lab=vrefp}
C {devices/lab_pin.sym} 2300 4620 0 0 {name=l466 lab=refhigh_b}
C {devices/lab_pin.sym} 2340 4650 0 1 {name=l467 lab=bfp}
C {devices/lab_pin.sym} 2340 4620 0 1 {name=l468 lab=vdd}
T {vrefp by lvt pmos} 2260 4670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 4620 0 0 {name=M98 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 4590 0 1 {name=l469 lab=bfp}
C {devices/lab_pin.sym} 2540 4620 0 0 {name=l470 lab=reflow}
C {devices/lab_pin.sym} 2580 4650 0 1 {name=l471 lab=vrefn}
C {devices/lab_pin.sym} 2580 4620 0 1 {name=l472 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4880 0 0 {name=M99 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 4850 0 1 {name=l473 lab=bfn}
C {devices/lab_pin.sym} 380 4880 0 0 {name=l474 lab=refhigh}
C {devices/lab_pin.sym} 420 4910 0 1 {name=l475 lab=vrefn}
C {devices/lab_pin.sym} 420 4880 0 1 {name=l476 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4880 0 0 {name=M100 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 4850 0 1 {name=l477 lab=vrefp}
C {devices/lab_pin.sym} 620 4880 0 0 {name=l478 lab=reflow_b}
C {devices/lab_pin.sym} 660 4910 0 1 {name=l479 lab=bfn}
C {devices/lab_pin.sym} 660 4880 0 1 {name=l480 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 5140 0 0 {name=M101 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 5110 0 1 {name=l481 lab=vrefp}
C {devices/lab_pin.sym} 380 5140 0 0 {name=l482 lab=high_b}
C {devices/lab_pin.sym} 420 5170 0 1 {name=l483 lab=bsp}
C {devices/lab_pin.sym} 420 5140 0 1 {name=l484 lab=vdd}
T {dac: Ron Cs under 0.3 ns} 340 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 5140 0 0 {name=M102 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 5110 0 1 {name=l485 lab=bsp}
C {devices/lab_pin.sym} 620 5140 0 0 {name=l486 lab=low}
C {devices/lab_pin.sym} 660 5170 0 1 {name=l487 lab=vrefn}
C {devices/lab_pin.sym} 660 5140 0 1 {name=l488 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 5140 0 0 {name=M103 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 5110 0 1 {name=l489 lab=bsn}
C {devices/lab_pin.sym} 860 5140 0 0 {name=l490 lab=high}
C {devices/lab_pin.sym} 900 5170 0 1 {name=l491 lab=vrefn}
C {devices/lab_pin.sym} 900 5140 0 1 {name=l492 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 5140 0 0 {name=M104 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 5110 0 1 {name=l493 lab=vrefp}
C {devices/lab_pin.sym} 1100 5140 0 0 {name=l494 lab=low_b}
C {devices/lab_pin.sym} 1140 5170 0 1 {name=l495 lab=bsn}
C {devices/lab_pin.sym} 1140 5140 0 1 {name=l496 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 5140 0 0 {name=M105 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 5110 0 1 {name=l497 lab=bfp}
C {devices/lab_pin.sym} 1340 5140 0 0 {name=l498 lab=flip_n_gate}
C {devices/lab_pin.sym} 1380 5170 0 1 {name=l499 lab=outp}
C {devices/lab_pin.sym} 1380 5140 0 1 {name=l500 lab=vss}
T {feedback transmission gate: pole near 1 GHz at ss_cold} 1300 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 5140 0 0 {name=M106 W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 5110 0 1 {name=l501 lab=outp}
C {devices/lab_pin.sym} 1580 5140 0 0 {name=l502 lab=flip_p_gate}
C {devices/lab_pin.sym} 1620 5170 0 1 {name=l503 lab=bfp}
C {devices/lab_pin.sym} 1620 5140 0 1 {name=l504 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 5140 0 0 {name=M107 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 5110 0 1 {name=l505 lab=bfn}
C {devices/lab_pin.sym} 1820 5140 0 0 {name=l506 lab=flip_n_gate}
C {devices/lab_pin.sym} 1860 5170 0 1 {name=l507 lab=outn}
C {devices/lab_pin.sym} 1860 5140 0 1 {name=l508 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 5140 0 0 {name=M108 W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 5110 0 1 {name=l509 lab=outn}
C {devices/lab_pin.sym} 2060 5140 0 0 {name=l510 lab=flip_p_gate}
C {devices/lab_pin.sym} 2100 5170 0 1 {name=l511 lab=bfn}
C {devices/lab_pin.sym} 2100 5140 0 1 {name=l512 lab=vdd}
