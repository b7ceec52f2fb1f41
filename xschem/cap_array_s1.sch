v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 100 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} 0 140 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} 0 180 0 0 {name=p3 lab=bsp}
C {devices/iopin.sym} 0 220 0 0 {name=p4 lab=bfp}
C {devices/iopin.sym} 0 260 0 0 {name=p5 lab=bsn}
C {devices/iopin.sym} 0 300 0 0 {name=p6 lab=bfn}
C {devices/iopin.sym} 0 340 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 400 230 0 1 {name=l2 lab=bsp}
T {Cs: 9 cells of 52.6 fF, identical cells keep Cs/Cf at every cap corner} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=C2 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 1 {name=l3 lab=xp}
C {devices/lab_pin.sym} 640 230 0 1 {name=l4 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 200 0 0 {name=C3 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 880 230 0 1 {name=l6 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 0 0 {name=C4 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l7 lab=xp}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l8 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 200 0 0 {name=C5 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l9 lab=xp}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l10 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C6 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l11 lab=xp}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l12 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 200 0 0 {name=C7 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l13 lab=xp}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l14 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 200 0 0 {name=C8 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 170 0 1 {name=l15 lab=xp}
C {devices/lab_pin.sym} 2080 230 0 1 {name=l16 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 200 0 0 {name=C9 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l17 lab=xp}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l18 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 460 0 0 {name=C10 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 430 0 1 {name=l19 lab=xp}
C {devices/lab_pin.sym} 400 490 0 1 {name=l20 lab=bfp}
T {Cf: 10 cells of 52.6 fF} 340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 460 0 0 {name=C11 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 430 0 1 {name=l21 lab=xp}
C {devices/lab_pin.sym} 640 490 0 1 {name=l22 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 460 0 0 {name=C12 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 430 0 1 {name=l23 lab=xp}
C {devices/lab_pin.sym} 880 490 0 1 {name=l24 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 460 0 0 {name=C13 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l25 lab=xp}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l26 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 460 0 0 {name=C14 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l27 lab=xp}
C {devices/lab_pin.sym} 1360 490 0 1 {name=l28 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 460 0 0 {name=C15 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 1600 490 0 1 {name=l30 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 460 0 0 {name=C16 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l31 lab=xp}
C {devices/lab_pin.sym} 1840 490 0 1 {name=l32 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 460 0 0 {name=C17 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 430 0 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} 2080 490 0 1 {name=l34 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 460 0 0 {name=C18 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l35 lab=xp}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l36 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 460 0 0 {name=C19 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 430 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 2560 490 0 1 {name=l38 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 720 0 0 {name=C20 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 690 0 1 {name=l39 lab=xn}
C {devices/lab_pin.sym} 400 750 0 1 {name=l40 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 720 0 0 {name=C21 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 640 750 0 1 {name=l42 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 720 0 0 {name=C22 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 690 0 1 {name=l43 lab=xn}
C {devices/lab_pin.sym} 880 750 0 1 {name=l44 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 720 0 0 {name=C23 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l45 lab=xn}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l46 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 720 0 0 {name=C24 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 690 0 1 {name=l47 lab=xn}
C {devices/lab_pin.sym} 1360 750 0 1 {name=l48 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 720 0 0 {name=C25 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 690 0 1 {name=l49 lab=xn}
C {devices/lab_pin.sym} 1600 750 0 1 {name=l50 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 720 0 0 {name=C26 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l51 lab=xn}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l52 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 720 0 0 {name=C27 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 690 0 1 {name=l53 lab=xn}
C {devices/lab_pin.sym} 2080 750 0 1 {name=l54 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 720 0 0 {name=C28 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 690 0 1 {name=l55 lab=xn}
C {devices/lab_pin.sym} 2320 750 0 1 {name=l56 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 980 0 0 {name=C29 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 950 0 1 {name=l57 lab=xn}
C {devices/lab_pin.sym} 400 1010 0 1 {name=l58 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 980 0 0 {name=C30 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 950 0 1 {name=l59 lab=xn}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l60 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 980 0 0 {name=C31 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 950 0 1 {name=l61 lab=xn}
C {devices/lab_pin.sym} 880 1010 0 1 {name=l62 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 980 0 0 {name=C32 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l63 lab=xn}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l64 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 980 0 0 {name=C33 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 950 0 1 {name=l65 lab=xn}
C {devices/lab_pin.sym} 1360 1010 0 1 {name=l66 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 980 0 0 {name=C34 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 950 0 1 {name=l67 lab=xn}
C {devices/lab_pin.sym} 1600 1010 0 1 {name=l68 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 980 0 0 {name=C35 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 950 0 1 {name=l69 lab=xn}
C {devices/lab_pin.sym} 1840 1010 0 1 {name=l70 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 980 0 0 {name=C36 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 950 0 1 {name=l71 lab=xn}
C {devices/lab_pin.sym} 2080 1010 0 1 {name=l72 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 980 0 0 {name=C37 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 950 0 1 {name=l73 lab=xn}
C {devices/lab_pin.sym} 2320 1010 0 1 {name=l74 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 980 0 0 {name=C38 model=cap_mim_m3_1 W=4.978 L=4.978 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 950 0 1 {name=l75 lab=xn}
C {devices/lab_pin.sym} 2560 1010 0 1 {name=l76 lab=bfn}
T {vss ties the dummies and shields of the drawn array} 0 400 0 0 0.2 0.2 {}
