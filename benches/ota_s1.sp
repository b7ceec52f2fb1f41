ota_s1 amplify-phase loop and systematic offset

* mim side for a target capacitance, about 2 fF/um2 plus 0.16 fF/um of edge
.func mimside(c) {(-0.656 + sqrt(0.43 + 8e15*c))/4}

* flip-around feedback of stage 1 and the input of stage 2 as its load
.subckt amplify_network outp outn sump sumn vcm cf=526f cs=473f cl=500f
xcfp outp sumn sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcfn outn sump sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcsp sumn vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
xcsn sump vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
xclp outp vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cl)} L={mimside(cl)} MF=1 m=1
xcln outn vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cl)} L={mimside(cl)} MF=1 m=1
.ends

* dc path of the summing nodes
.subckt dc_feedback outp outn sump sumn
lp outp sumn 1e12
ln outn sump 1e12
.ends

* steady state of the switched-capacitor cmfb: each refresh cap holds vcm - vbref
.subckt cmfb_hold outp outn vcm vbref cmfb
bh h 0 v = v(vbref) + (v(outp) + v(outn))/2 - v(vcm)
lh h cmfb 1e12
.ends

* supplies, reference current and phases
vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vphs phs_src 0 0
rphs phs_src phs 50
vpha pha_src 0 {vdd}
rpha pha_src pha 50
iib ib 0 10u

xota sump sumn xp xn vcm phs pha ib vdd 0 ota_s1
vtp yp xp dc 0 ac 0
vtn xn yn dc 0 ac 0
itp 0 xp dc 0 ac 0
itn xn 0 dc 0 ac 0
xnet yp yn sump sumn vcm amplify_network
cwp yp 0 20f
cwn yn 0 20f
xdc yp yn sump sumn dc_feedback
xcm xp xn vcm xota.vbref xota.cmfb cmfb_hold
ckp sump 0 1e-21
ckn sumn 0 1e-21

.control
save v(xp) v(xn) v(yp) v(yn) i(vtp) i(vtn) i(vdd)

* operating point in unity feedback: the output difference is the input offset
op
let offset = (v(xp) - v(xn))*1e3
let current = -i(vdd)*1e6
echo "offset_mv = $&offset"
echo "current_ua = $&current"
destroy all

* differential voltage and current injection
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 40 10 10g
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 40 10 10g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let vx = ac1.v(xp) - ac1.v(xn)
let vy = ac1.v(yp) - ac1.v(yn)
let tv = -vx/vy
let iload = -(ac2.i(vtp) + ac2.i(vtn))/2
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fc when loopdb = 0
meas ac ph find loopph at = fc
let pm = 180 + ph
let fc_mhz = fc/1e6
echo "phase_margin_deg = $&pm"
echo "loop_crossover_mhz = $&fc_mhz"
.endc
.end
