v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cap_array_s1"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 -40 60 -40 {}
L 4 40 40 60 40 {}
L 4 0 80 0 100 {}
B 5 62.5 -42.5 57.5 -37.5 {name=xp dir=inout}
B 5 62.5 37.5 57.5 42.5 {name=xn dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=bsp dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=bfp dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=bsn dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=bfn dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} -35 -100 0 0 0.2 0.2 {}
T {cap_array_s1} -35 -10 0 0 0.2 0.2 {}
T {xp} 35 -50 0 1 0.15 0.15 {}
T {xn} 35 30 0 1 0.15 0.15 {}
T {bsp} -35 -50 0 0 0.15 0.15 {}
T {bfp} -35 -30 0 0 0.15 0.15 {}
T {bsn} -35 10 0 0 0.15 0.15 {}
T {bfn} -35 30 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
