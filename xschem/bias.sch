v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 140 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 0 180 0 0 {name=p3 lab=ib1}
C {devices/opin.sym} 0 220 0 0 {name=p4 lab=ib2}
C {devices/opin.sym} 0 260 0 0 {name=p5 lab=ib3}
C {devices/opin.sym} 0 300 0 0 {name=p6 lab=ib4}
C {devices/opin.sym} 0 340 0 0 {name=p7 lab=ib5}
C {devices/opin.sym} 0 380 0 0 {name=p8 lab=ib6}
C {devices/opin.sym} 0 420 0 0 {name=p9 lab=ib7}
C {devices/opin.sym} 0 460 0 0 {name=p10 lab=ib8}
C {devices/opin.sym} 0 500 0 0 {name=p11 lab=ib9}
C {devices/opin.sym} 0 540 0 0 {name=p12 lab=ib10}
C {devices/opin.sym} 0 580 0 0 {name=p13 lab=iba}
C {devices/opin.sym} 0 620 0 0 {name=p14 lab=ibb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M1 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 420 230 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=vdd}
T {core mirror: lvt for headroom at 1.71 V} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 200 0 0 {name=M2 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 660 230 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 660 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=M3 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 860 200 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 900 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 900 200 0 1 {name=l12 lab=vss}
T {core unit: long L, low vdsat} 820 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=M4 W=32 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l15 lab=degen}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l16 lab=vss}
T {core K = 4} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 200 0 0 {name=R1 W=0.69 L=17.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l17 lab=degen}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l19 lab=vss}
T {gm = 1/R for K = 4, L trimmed for 10 uA at tt} 1300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 460 0 0 {name=M5 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 380 460 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 490 0 1 {name=l22 lab=kick}
C {devices/lab_pin.sym} 420 460 0 1 {name=l23 lab=vdd}
T {start-up pull-up: about 1 uA} 340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 460 0 0 {name=M6 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 1 {name=l24 lab=kick}
C {devices/lab_pin.sym} 620 460 0 0 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 660 490 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 660 460 0 1 {name=l27 lab=vss}
T {releases kick once core runs} 580 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 460 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 430 0 1 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 860 460 0 0 {name=l29 lab=kick}
C {devices/lab_pin.sym} 900 490 0 1 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 900 460 0 1 {name=l31 lab=vss}
T {shorts pbias to nbias from zero} 820 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M8 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l32 lab=ib1}
C {devices/lab_pin.sym} 380 720 0 0 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 420 750 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 720 0 1 {name=l35 lab=vss}
T {output: 1:1 with core unit} 340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=M9 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 1 {name=l36 lab=ib2}
C {devices/lab_pin.sym} 620 720 0 0 {name=l37 lab=nbias}
C {devices/lab_pin.sym} 660 750 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 660 720 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 720 0 0 {name=M10 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 690 0 1 {name=l40 lab=ib3}
C {devices/lab_pin.sym} 860 720 0 0 {name=l41 lab=nbias}
C {devices/lab_pin.sym} 900 750 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 900 720 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 720 0 0 {name=M11 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 690 0 1 {name=l44 lab=ib4}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1140 720 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 720 0 0 {name=M12 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l48 lab=ib5}
C {devices/lab_pin.sym} 1340 720 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1380 720 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=M13 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l52 lab=ib6}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 720 0 0 {name=M14 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 690 0 1 {name=l56 lab=ib7}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l57 lab=nbias}
C {devices/lab_pin.sym} 1860 750 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1860 720 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 720 0 0 {name=M15 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 690 0 1 {name=l60 lab=ib8}
C {devices/lab_pin.sym} 2060 720 0 0 {name=l61 lab=nbias}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2100 720 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=M16 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 950 0 1 {name=l64 lab=ib9}
C {devices/lab_pin.sym} 380 980 0 0 {name=l65 lab=nbias}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 420 980 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 980 0 0 {name=M17 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 950 0 1 {name=l68 lab=ib10}
C {devices/lab_pin.sym} 620 980 0 0 {name=l69 lab=nbias}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 660 980 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 980 0 0 {name=M18 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 950 0 1 {name=l72 lab=iba}
C {devices/lab_pin.sym} 860 980 0 0 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 900 980 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 980 0 0 {name=M19 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 950 0 1 {name=l76 lab=ibb}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l77 lab=nbias}
C {devices/lab_pin.sym} 1140 1010 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1140 980 0 1 {name=l79 lab=vss}
