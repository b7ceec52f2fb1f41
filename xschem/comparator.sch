v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail: 2x pair current at full gate drive} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=Minp W=12 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=drainp}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {input pair: area sets 3 mV offset sigma} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Minn W=12 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=drainn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=Mlatn W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=drainp}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {nmos latch: regeneration gm} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Mlatp W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=drainn}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mloadn W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {pmos latch: matches nmos latch gm} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mloadp W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=Mrstoutn W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vdd}
T {reset: precharge within 5 ns} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mrstoutp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 260 0 0 {name=Mrstdrainp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 1 {name=l37 lab=drainp}
C {devices/lab_pin.sym} 240 260 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 280 230 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 1 {name=l40 lab=vdd}
T {reset of pair drains: clears memory} 200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=Mrstdrainn W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l41 lab=drainn}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 540 230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 540 260 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=Mbufnp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l45 lab=setq}
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 800 230 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} 800 260 0 1 {name=l48 lab=vdd}
T {buffers: each pmos sources from the opposite output, so a buffer rises only once the outputs have split by a threshold and the latch never sees both set and clear} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=Mbufnn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l49 lab=setq}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=Mbufpp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l53 lab=clearq}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l55 lab=outn}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=Mbufpn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l57 lab=clearq}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 260 0 0 {name=Mlatchqpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l61 lab=latchq_mid}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l62 lab=clearq}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1840 260 0 1 {name=l64 lab=vdd}
T {sr latch: holds bit through reset, drives 20 fF} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mlatchqpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 20 490 0 1 {name=l67 lab=latchq_mid}
C {devices/lab_pin.sym} 20 520 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=Mlatchqna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l69 lab=q}
C {devices/lab_pin.sym} 240 520 0 0 {name=l70 lab=clearq}
C {devices/lab_pin.sym} 280 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=Mlatchqnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l73 lab=q}
C {devices/lab_pin.sym} 500 520 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 540 550 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 520 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 520 0 0 {name=Mlatchqbpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 550 0 1 {name=l77 lab=latchqb_mid}
C {devices/lab_pin.sym} 760 520 0 0 {name=l78 lab=setq}
C {devices/lab_pin.sym} 800 490 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 800 520 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=Mlatchqbpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l83 lab=latchqb_mid}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=Mlatchqbna W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l85 lab=qb}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l86 lab=setq}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=Mlatchqbnb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l92 lab=vss}
