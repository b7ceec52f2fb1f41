.param vcm=0.9
.param vdiff=0
.param vfirst=-20m

vsupply vdd 0 {vdd}
vground vss 0 0

* strobe through a kit inverter pair, like the stage's pseb driver
vstrobe strobe_src 0 pulse(0 {vdd} 5n 1n 1n 6n 20n)
rstrobe strobe_src strobe_in 50
xbuf1p strobe_mid strobe_in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1n strobe_mid strobe_in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2p clk strobe_mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2n clk strobe_mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first strobe sets the latch, the second one decides
vinp srcp 0 pwl(0 {vcm+vfirst/2} 13n {vcm+vfirst/2} 14n {vcm+vdiff/2})
vinn srcn 0 pwl(0 {vcm-vfirst/2} 13n {vcm-vfirst/2} 14n {vcm-vdiff/2})
rinp srcp inp 300
rinn srcn inn 300
* estimated wire load
cwirep inp 0 50f
cwiren inn 0 50f

xdut inp inn clk q qb vdd vss comparator

* dac driver input, estimated
cloadq q 0 20f
cloadqb qb 0 20f
