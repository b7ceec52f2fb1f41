v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=13.5 L=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ib diode, 10 uA, density of the fold sources} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPBN W=6.75 L=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {bias mirrors, 5 uA a branch} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPBR W=6.75 L=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vbref}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPBC W=6.75 L=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vbnc}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNBN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {tail reference, 5 uA/um} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNBR W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vbref}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbref}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {cmfb reference, replica of the sinks} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNBP W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {pulls the pmos cascode replica current} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNBC W=1.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 lab=casclow}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {nmos cascode replica, same density} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPBP W=4.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 lab=caschigh}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {pmos cascode replica, same density} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNT W=10 L=0.5 nf=10 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {tail: 100 uA, vdsat about 0.13 V} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MNIP W=40 L=0.5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 lab=foldn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {input pair: weak inversion, area sets offset sigma} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MNIN W=40 L=0.5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 lab=foldp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPFN W=67.5 L=0.75 nf=5 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=foldn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {fold sources: 100 uA, 1.1 uA/um for vdsat near 0.13 V, long for matching} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPFP W=67.5 L=0.75 nf=5 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=foldp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPCN W=20 L=0.5 nf=5 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=foldn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=vbpc}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {pmos cascodes: 1.1 uA/um, L 0.5 for gain without loading the fold node} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPCP W=20 L=0.5 nf=5 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=foldp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=vbpc}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNCN W=7 L=0.5 nf=5 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 lab=sinkn}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 lab=vss}
T {nmos cascodes} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNCP W=7 L=0.5 nf=5 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=vbnc}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 lab=sinkp}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNSN W=10 L=1 nf=5 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=sinkn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=cmfb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {sinks under cmfb, 50 uA, long for output resistance} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNSP W=10 L=1 nf=5 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 lab=sinkp}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=cmfb}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MNRN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=phs}
C {devices/lab_pin.sym} 820 930 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 lab=vss}
T {output reset to vcm in phs: lvt transmission gates, since an lvt nmos alone barely conducts at 0.9 V at ss_cold} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MNRP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=phs}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MNQN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 lab=refrn}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=phs}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l91 lab=vbref}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 lab=vss}
T {refresh switches, minimum size for charge injection} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MNQP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 lab=refrp}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=phs}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 lab=vbref}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=refrn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=pha}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=cmfb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MNAP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 lab=refrp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=pha}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 lab=cmfb}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CSN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l105 lab=outn}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l106 lab=cmfb}
T {cmfb sense caps} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=CSP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l108 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=CRN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l110 lab=refrn}
T {cmfb refresh caps} 740 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CRP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l111 lab=outp}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l112 lab=refrp}
C {sky130_fd_pr/res_high_po.sym} 2000 1600 0 0 {name=RN W=0.35 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1570 0 1 {name=l113 lab=casclow}
C {devices/lab_pin.sym} 2000 1630 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l115 lab=vss}
T {sink vds: 0.22 V at typical, follows vdsat with the bias current} 1940 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1600 0 0 {name=RP W=0.35 L=56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1570 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 2400 1630 0 1 {name=l117 lab=caschigh}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l118 lab=vss}
T {fold source vds: 0.25 V at typical} 2340 1650 0 0 0.2 0.2 {}
T {phs inverter for the reset pmos, minimum} 740 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MPIV W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=lr1 lab=vdd}
C {devices/lab_pin.sym} 780 2400 0 0 {name=lr2 lab=phs}
C {devices/lab_pin.sym} 820 2400 0 1 {name=lr3 lab=vdd}
C {devices/lab_pin.sym} 820 2430 0 1 {name=lr4 lab=phsb}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=MNIV W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 1 {name=lr5 lab=phsb}
C {devices/lab_pin.sym} 780 2500 0 0 {name=lr6 lab=phs}
C {devices/lab_pin.sym} 820 2500 0 1 {name=lr7 lab=vss}
C {devices/lab_pin.sym} 820 2530 0 1 {name=lr8 lab=vss}
T {reset pmos halves, twice the nmos width} 1140 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MPRN W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=lr9 lab=vcm}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=lr10 lab=phsb}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=lr11 lab=vdd}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=lr12 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2400 0 0 {name=MPRP W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=lr13 lab=vcm}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=lr14 lab=phsb}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=lr15 lab=vdd}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=lr16 lab=outp}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 100 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 200 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 300 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 400 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 500 0 0 {name=p6 lab=phs}
C {devices/ipin.sym} -400 600 0 0 {name=p7 lab=pha}
C {devices/iopin.sym} -400 700 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -400 800 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 900 0 0 {name=p10 lab=vss}
