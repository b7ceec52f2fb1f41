v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=54 L=0.75 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ib diode, 10 uA, two fold-source fingers} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPBN W=27 L=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {bias mirrors, fold-source fingers} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPBR W=54 L=0.75 nf=2 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=reff}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPBC W=27 L=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vbnc}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNBN W=2.4 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {tail reference, one tail finger} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNBR W=6 L=1.2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=refs}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbref}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {cmfb reference: replica half circuit, half of a unit half at the same densities, its sink diode through the cascode; three copies so that the replica tail's mismatch stays under 1.5 mV at the output} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNBP W=2.4 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {pulls the pmos cascode bias current} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNBC W=0.6 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {nmos cascode bias: long narrow diode at 13 times the cascode current density, keeps the sinks 0.08 to 0.11 V above vdsat} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPBP W=0.7 L=0.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {pmos cascode bias: narrow diode at 19 times the cascode current density, so the fold sources get 0.12 to 0.22 V, following vdsat and not vdd} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNT W=2.4 L=1.2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {tail, 60 uA, vdsat about 0.13 V, unit fingers like its reference and the replica, L = 1.2 um for the output common mode's mismatch} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MNIP W=36 L=0.6 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 lab=foldn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {input pair: weak inversion, area sets the offset sigma, L off the 0.5 um bin edge} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MNIN W=36 L=0.6 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 lab=foldp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPFN W=324 L=0.75 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=foldn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {fold sources, 60 uA: 0.18 uA/um for vdsat 0.1 V at 85 C, long for matching} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPFP W=324 L=0.75 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=foldp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPCN W=79.2 L=0.45 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=foldn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=vbpc}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {pmos cascodes: vdsat 0.11 V at 85 C, so source and cascode fit in 0.41 V at 1.71 V with the output at 1.3 V} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPCP W=79.2 L=0.45 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=foldp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=vbpc}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNCN W=3.2 L=0.6 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 lab=sinkn}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 lab=vss}
T {nmos cascodes: vdsat 0.12 V at 85 C} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNCP W=3.2 L=0.6 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=vbnc}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 lab=sinkp}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNSN W=6 L=1.2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 lab=sinkn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=cmfb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {sinks under cmfb, 30 uA, long for output resistance} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNSP W=6 L=1.2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 lab=sinkp}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=cmfb}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MNRN W=4 L=0.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=phs}
C {devices/lab_pin.sym} 820 930 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 lab=vss}
T {output reset to vcm in phs: lvt transmission gates, since an lvt nmos alone barely conducts at 0.9 V at ss_cold} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MNRP W=4 L=0.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=phs}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MNQN W=0.5 L=0.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 lab=refrn}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=phs}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l91 lab=vbref}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 lab=vss}
T {cmfb switches, small for charge injection} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MNQP W=0.5 L=0.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 lab=refrp}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=phs}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 lab=vbref}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNAN W=0.5 L=0.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=refrn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=pha}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=cmfb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MNAP W=0.5 L=0.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 lab=refrp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=pha}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 lab=cmfb}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPIV W=1.2 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=phs}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l107 lab=phsb}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 lab=vdd}
T {phs inverter for the reset pmos, minimum} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNIV W=0.6 L=0.16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l109 lab=phsb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=phs}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MPRN W=8 L=0.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l113 lab=vcm}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 lab=phsb}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l115 lab=outn}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 lab=vdd}
T {reset pmos halves, twice the nmos width} 1540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MPRP W=8 L=0.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=phsb}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l119 lab=outp}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CSN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l121 lab=outn}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l122 lab=cmfb}
T {cmfb sense caps, minimum mim, far below the refresh caps so that each period removes most of a common-mode error} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CSP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l123 lab=outp}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l124 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CRN model=cap_mim_m3_1 W=5.1 L=5.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l125 lab=outn}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l126 lab=refrn}
T {cmfb refresh caps, large against the switch charge injection} 740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CRP model=cap_mim_m3_1 W=5.1 L=5.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l127 lab=outp}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l128 lab=refrp}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MNRI W=7.2 L=0.6 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=lr1 lab=reff}
C {devices/lab_pin.sym} 780 -300 0 0 {name=lr2 lab=vcm}
C {devices/lab_pin.sym} 820 -270 0 1 {name=lr3 lab=reft}
C {devices/lab_pin.sym} 820 -300 0 1 {name=lr4 lab=vss}
T {replica input, gate at vcm, same density as the pair} 740 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MNRT W=2.4 L=1.2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=lr5 lab=reft}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lr6 lab=vbn}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=lr7 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=lr8 lab=vss}
T {replica tail, one tail finger} 1140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPRC W=13.2 L=0.45 nf=2 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=lr9 lab=vbref}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=lr10 lab=vbpc}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lr11 lab=reff}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=lr12 lab=vdd}
T {replica pmos cascode, sets the source's vds as in the fold} 1540 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MNRC W=3.2 L=0.6 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=lr13 lab=vbref}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=lr14 lab=vbnc}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=lr15 lab=refs}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=lr16 lab=vss}
T {replica nmos cascode, one finger} 1940 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=CWfoldn m=1 value=170f}
C {devices/lab_pin.sym} 0 1770 0 1 {name=lwfoldna lab=foldn}
C {devices/lab_pin.sym} 0 1830 0 1 {name=lwfoldnb lab=vss}
C {devices/capa.sym} 200 1800 0 0 {name=CWfoldp m=1 value=170f}
C {devices/lab_pin.sym} 200 1770 0 1 {name=lwfoldpa lab=foldp}
C {devices/lab_pin.sym} 200 1830 0 1 {name=lwfoldpb lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=CWoutn m=1 value=80f}
C {devices/lab_pin.sym} 400 1770 0 1 {name=lwoutna lab=outn}
C {devices/lab_pin.sym} 400 1830 0 1 {name=lwoutnb lab=vss}
C {devices/capa.sym} 600 1800 0 0 {name=CWoutp m=1 value=80f}
C {devices/lab_pin.sym} 600 1770 0 1 {name=lwoutpa lab=outp}
C {devices/lab_pin.sym} 600 1830 0 1 {name=lwoutpb lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=CWtail m=1 value=63f}
C {devices/lab_pin.sym} 800 1770 0 1 {name=lwtaila lab=tail}
C {devices/lab_pin.sym} 800 1830 0 1 {name=lwtailb lab=vss}
C {devices/capa.sym} 1000 1800 0 0 {name=CWsinkn m=1 value=34f}
C {devices/lab_pin.sym} 1000 1770 0 1 {name=lwsinkna lab=sinkn}
C {devices/lab_pin.sym} 1000 1830 0 1 {name=lwsinknb lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=CWsinkp m=1 value=34f}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=lwsinkpa lab=sinkp}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=lwsinkpb lab=vss}
C {devices/capa.sym} 0 2000 0 0 {name=CWcmfb m=1 value=42f}
C {devices/lab_pin.sym} 0 1970 0 1 {name=lwcmfba lab=cmfb}
C {devices/lab_pin.sym} 0 2030 0 1 {name=lwcmfbb lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=CWvbn m=1 value=71f}
C {devices/lab_pin.sym} 200 1970 0 1 {name=lwvbna lab=vbn}
C {devices/lab_pin.sym} 200 2030 0 1 {name=lwvbnb lab=vss}
C {devices/capa.sym} 400 2000 0 0 {name=CWvbnc m=1 value=49f}
C {devices/lab_pin.sym} 400 1970 0 1 {name=lwvbnca lab=vbnc}
C {devices/lab_pin.sym} 400 2030 0 1 {name=lwvbncb lab=vss}
C {devices/capa.sym} 600 2000 0 0 {name=CWvbpc m=1 value=64f}
C {devices/lab_pin.sym} 600 1970 0 1 {name=lwvbpca lab=vbpc}
C {devices/lab_pin.sym} 600 2030 0 1 {name=lwvbpcb lab=vss}
C {devices/capa.sym} 800 2000 0 0 {name=CWvbref m=1 value=124f}
C {devices/lab_pin.sym} 800 1970 0 1 {name=lwvbrefa lab=vbref}
C {devices/lab_pin.sym} 800 2030 0 1 {name=lwvbrefb lab=vss}
C {devices/capa.sym} 1000 2000 0 0 {name=CWrefrn m=1 value=14f}
C {devices/lab_pin.sym} 1000 1970 0 1 {name=lwrefrna lab=refrn}
C {devices/lab_pin.sym} 1000 2030 0 1 {name=lwrefrnb lab=vss}
C {devices/capa.sym} 1200 2000 0 0 {name=CWrefrp m=1 value=14f}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=lwrefrpa lab=refrp}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=lwrefrpb lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=CWphsb m=1 value=6f}
C {devices/lab_pin.sym} 0 2170 0 1 {name=lwphsba lab=phsb}
C {devices/lab_pin.sym} 0 2230 0 1 {name=lwphsbb lab=vss}
C {devices/capa.sym} 200 2200 0 0 {name=CWreff m=1 value=87f}
C {devices/lab_pin.sym} 200 2170 0 1 {name=lwreffa lab=reff}
C {devices/lab_pin.sym} 200 2230 0 1 {name=lwreffb lab=vss}
C {devices/capa.sym} 400 2200 0 0 {name=CWreft m=1 value=18f}
C {devices/lab_pin.sym} 400 2170 0 1 {name=lwrefta lab=reft}
C {devices/lab_pin.sym} 400 2230 0 1 {name=lwreftb lab=vss}
C {devices/capa.sym} 600 2200 0 0 {name=CWrefs m=1 value=17f}
C {devices/lab_pin.sym} 600 2170 0 1 {name=lwrefsa lab=refs}
C {devices/lab_pin.sym} 600 2230 0 1 {name=lwrefsb lab=vss}
C {devices/capa.sym} 800 2200 0 0 {name=CWib m=1 value=141f}
C {devices/lab_pin.sym} 800 2170 0 1 {name=lwiba lab=ib}
C {devices/lab_pin.sym} 800 2230 0 1 {name=lwibb lab=vss}
C {devices/capa.sym} 1000 2200 0 0 {name=CWinp m=1 value=16f}
C {devices/lab_pin.sym} 1000 2170 0 1 {name=lwinpa lab=inp}
C {devices/lab_pin.sym} 1000 2230 0 1 {name=lwinpb lab=vss}
C {devices/capa.sym} 1200 2200 0 0 {name=CWinn m=1 value=17f}
C {devices/lab_pin.sym} 1200 2170 0 1 {name=lwinna lab=inn}
C {devices/lab_pin.sym} 1200 2230 0 1 {name=lwinnb lab=vss}
T {wire estimates: the drawn ota_s1's extracted wiring on the same net per um of device width on it, times this cell's width there; replica nets take the density of their fold, tail or sink counterpart, refresh nets scale by capacitor area} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MPLOST W=1 L=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=lk1 lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=lk2 lab=ib}
C {devices/lab_pin.sym} 20 2930 0 1 {name=lk3 lab=lost}
C {devices/lab_pin.sym} 20 2900 0 1 {name=lk4 lab=vdd}
T {clock-loss detector: about 0.08 uA from the bias charges lost, and every amplify phase clears it; lost reaches the next inverter's threshold only after about 0.3 us without pha, twice a phase swap's longest gap} -60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2900 0 0 {name=MNLOST W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 0 1 {name=lk5 lab=lost}
C {devices/lab_pin.sym} 380 2900 0 0 {name=lk6 lab=pha}
C {devices/lab_pin.sym} 420 2930 0 1 {name=lk7 lab=vss}
C {devices/lab_pin.sym} 420 2900 0 1 {name=lk8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2900 0 0 {name=MPLOSTC W=1 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2870 0 1 {name=lk9 lab=vdd}
C {devices/lab_pin.sym} 780 2900 0 0 {name=lk10 lab=lost}
C {devices/lab_pin.sym} 820 2930 0 1 {name=lk10a lab=vdd}
C {devices/lab_pin.sym} 820 2900 0 1 {name=lk10b lab=vdd}
T {gate capacitor to vdd: inverted over the whole range of lost} 740 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2900 0 0 {name=MPLOSTI W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=lk11 lab=vdd}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=lk12 lab=lost}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=lk13 lab=lostb}
C {devices/lab_pin.sym} 1220 2900 0 1 {name=lk14 lab=vdd}
T {inverter with a high threshold: strong pmos, long weak nmos} 1140 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2900 0 0 {name=MNLOSTI W=0.5 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2870 0 1 {name=lk15 lab=lostb}
C {devices/lab_pin.sym} 1580 2900 0 0 {name=lk16 lab=lost}
C {devices/lab_pin.sym} 1620 2930 0 1 {name=lk17 lab=vss}
C {devices/lab_pin.sym} 1620 2900 0 1 {name=lk18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MPPRESET W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=lk19 lab=vdd}
C {devices/lab_pin.sym} -20 3200 0 0 {name=lk20 lab=lostb}
C {devices/lab_pin.sym} 20 3230 0 1 {name=lk21 lab=preset}
C {devices/lab_pin.sym} 20 3200 0 1 {name=lk22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3200 0 0 {name=MNPRESET W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 1 {name=lk23 lab=preset}
C {devices/lab_pin.sym} 380 3200 0 0 {name=lk24 lab=lostb}
C {devices/lab_pin.sym} 420 3230 0 1 {name=lk25 lab=vss}
C {devices/lab_pin.sym} 420 3200 0 1 {name=lk26 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3200 0 0 {name=MNPRESETS W=0.5 L=0.16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 1 {name=lk27 lab=cmfb}
C {devices/lab_pin.sym} 780 3200 0 0 {name=lk28 lab=preset}
C {devices/lab_pin.sym} 820 3230 0 1 {name=lk29 lab=vbref}
C {devices/lab_pin.sym} 820 3200 0 1 {name=lk30 lab=vss}
T {cmfb preset: while the clock is lost (rst or a stopped clock) the cmfb gate sits at the replica's level, so the loop starts settled} 740 3250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3200 0 0 {name=CWlost m=1 value=3f}
C {devices/lab_pin.sym} 1200 3170 0 1 {name=lk31 lab=lost}
C {devices/lab_pin.sym} 1200 3230 0 1 {name=lk32 lab=vss}
C {devices/capa.sym} 1400 3200 0 0 {name=CWlostb m=1 value=3f}
C {devices/lab_pin.sym} 1400 3170 0 1 {name=lk33 lab=lostb}
C {devices/lab_pin.sym} 1400 3230 0 1 {name=lk34 lab=vss}
C {devices/capa.sym} 1600 3200 0 0 {name=CWpreset m=1 value=3f}
C {devices/lab_pin.sym} 1600 3170 0 1 {name=lk35 lab=preset}
C {devices/lab_pin.sym} 1600 3230 0 1 {name=lk36 lab=vss}
