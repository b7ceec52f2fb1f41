arapipecal residue settling, each stage kind, next-stage and ring-bus loads
.include $ROOT/spice/stage.spice

* supplies and references
vsup vdd 0 {vdd}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 2
vrp_src vrp_s 0 1.2
rrp vrp_s vrefp 2
vrn_src vrn_s 0 0.6
rrn vrn_s vrefn 2
vrst_src rst_s 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rrst rst_s rst 50

* clock with the fourth amplify phase held 300 ns, so its end is the settled value, then five
* regular periods for the forced-bit cases
vclk_src clk_s 0 pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 105n 0 106n {vdd} 155n {vdd} 156n 0
+ 205n 0 206n {vdd} 255n {vdd} 256n 0 305n 0 306n {vdd} 355n {vdd} 356n 0 655n 0 656n {vdd} 705n {vdd} 706n 0
+ 755n 0 756n {vdd} 805n {vdd} 806n 0 855n 0 856n {vdd} 905n {vdd} 906n 0 955n 0 956n {vdd} 1005n {vdd} 1006n 0
+ 1055n 0 1056n {vdd} 1105n {vdd} 1106n 0 1155n 0 1156n {vdd})
rclk clk_s clk 50
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
xbias1 vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 bias
xbias2 vdd 0 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 ib24 bias

* forced-bit cases of the first three stages after the held phase: zero input under s = +1 and
* s = -1, then the reference input under each
vfrc frc 0 pwl(0 0 759n 0 760n {vdd})
vzero zero 0 pwl(0 0 759n 0 760n {vdd} 959n {vdd} 960n 0)
vref refin 0 pwl(0 0 959n 0 960n {vdd})
vfval fval 0 pwl(0 0 759n 0 760n {vdd} 859n {vdd} 860n 0 959n 0 960n {vdd} 1059n {vdd} 1060n 0)

* input near full scale through 50 ohm: residue about 0.6 V differential
vin_p in_ps 0 1.195
vin_n in_ns 0 0.605
rin1p in_ps in1p 50
rin1n in_ns in1n 50
rin2p in_ps in2p 50
rin2n in_ns in2n 50
rin3p in_ps in3p 50
rin3n in_ns in3n 50
rin4p in_ps in4p 50
rin4n in_ns in4n 50
rin5p in_ps in5p 50
rin5n in_ns in5n 50
rin6p in_ps in6p 50
rin6n in_ns in6n 50

* next-stage load: stage 1, stage 2, unit
xd1 in1p in1n o1p o1n b1 p1 p1e p2 p2e 0 0 rst sw1 zero refin frc fval ib1 vcm vrefp vrefn vdd 0 stage_s1
xl1 o1p o1n vcm vcm l1p l1n lb1 p2 p2e p1 p1e 0 0 rst lsw1 0 0 0 0 0 ib2 vcm vrefp vrefn vdd 0 stage_s2
xm1 vcm vcm o1p o1n m1p m1n 0 vdd 0 inmux
xt1 o1p o1n r1p r1n 0 vdd 0 tgate2
xd2 in2p in2n vcm vcm o2p o2n b2 p1 p1e p2 p2e 0 0 rst sw2 0 zero refin frc fval ib3 vcm vrefp vrefn vdd 0 stage_s2
xl2 o2p o2n vcm vcm l2p l2n lb2 p2 p2e p1 p1e 0 0 rst lsw2 0 0 0 0 0 ib4 vcm vrefp vrefn vdd 0 stage_unit
xm2 vcm vcm o2p o2n m2p m2n 0 vdd 0 inmux
xt2 o2p o2n r2p r2n 0 vdd 0 tgate2
xd3 in3p in3n vcm vcm o3p o3n b3 p1 p1e p2 p2e 0 0 rst sw3 0 zero refin frc fval ib5 vcm vrefp vrefn vdd 0 stage_unit
xl3 o3p o3n vcm vcm l3p l3n lb3 p2 p2e p1 p1e 0 0 rst lsw3 0 0 0 0 0 ib6 vcm vrefp vrefn vdd 0 stage_unit
xm3 vcm vcm o3p o3n m3p m3n 0 vdd 0 inmux
xt3 o3p o3n r3p r3n 0 vdd 0 tgate2

* ring-bus load: the next stage takes its bypass, the tap is on and spare A samples the bus
xd4 in4p in4n o4p o4n b4 p1 p1e p2 p2e 0 0 rst sw4 0 0 0 0 ib7 vcm vrefp vrefn vdd 0 stage_s1
xl4 o4p o4n vcm vcm l4p l4n lb4 p2 p2e p1 p1e 0 0 rst lsw4 vdd 0 0 0 0 ib8 vcm vrefp vrefn vdd 0 stage_s2
xm4 vcm vcm o4p o4n m4p m4n 0 vdd 0 inmux
xt4 o4p o4n ring4p ring4n vdd vdd 0 tgate2
xoff4a vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4b vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4c vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4d vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4e vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4f vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4g vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4h vcm vcm ring4p ring4n 0 vdd 0 tgate2
xoff4i vcm vcm ring4p ring4n 0 vdd 0 tgate2
cw4p ring4p 0 60f
cw4n ring4n 0 60f
xa4 vcm vcm ring4p ring4n a4p a4n ab4 p2 p2e p1 p1e 0 0 rst asw4 vdd 0 0 0 0 ib9 vcm vrefp vrefn vdd 0 stage_unit

xd5 in5p in5n vcm vcm o5p o5n b5 p1 p1e p2 p2e 0 0 rst sw5 0 0 0 0 0 ib10 vcm vrefp vrefn vdd 0 stage_s2
xl5 o5p o5n vcm vcm l5p l5n lb5 p2 p2e p1 p1e 0 0 rst lsw5 vdd 0 0 0 0 ib11 vcm vrefp vrefn vdd 0 stage_unit
xm5 vcm vcm o5p o5n m5p m5n 0 vdd 0 inmux
xt5 o5p o5n ring5p ring5n vdd vdd 0 tgate2
xoff5a vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5b vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5c vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5d vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5e vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5f vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5g vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5h vcm vcm ring5p ring5n 0 vdd 0 tgate2
xoff5i vcm vcm ring5p ring5n 0 vdd 0 tgate2
cw5p ring5p 0 60f
cw5n ring5n 0 60f
xa5 vcm vcm ring5p ring5n a5p a5n ab5 p2 p2e p1 p1e 0 0 rst asw5 vdd 0 0 0 0 ib12 vcm vrefp vrefn vdd 0 stage_unit

xd6 in6p in6n vcm vcm o6p o6n b6 p1 p1e p2 p2e 0 0 rst sw6 0 0 0 0 0 ib13 vcm vrefp vrefn vdd 0 stage_unit
xl6 o6p o6n vcm vcm l6p l6n lb6 p2 p2e p1 p1e 0 0 rst lsw6 vdd 0 0 0 0 ib14 vcm vrefp vrefn vdd 0 stage_unit
xm6 vcm vcm o6p o6n m6p m6n 0 vdd 0 inmux
xt6 o6p o6n ring6p ring6n vdd vdd 0 tgate2
xoff6a vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6b vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6c vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6d vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6e vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6f vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6g vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6h vcm vcm ring6p ring6n 0 vdd 0 tgate2
xoff6i vcm vcm ring6p ring6n 0 vdd 0 tgate2
cw6p ring6p 0 60f
cw6n ring6n 0 60f
xa6 vcm vcm ring6p ring6n a6p a6n ab6 p2 p2e p1 p1e 0 0 rst asw6 vdd 0 0 0 0 ib15 vcm vrefp vrefn vdd 0 stage_unit


* CMFB gates float at DC: start them near their switched steady state
.ic v(xd1.xota.cmfb)=0.65
.ic v(xl1.xota.cmfb)=0.65
.ic v(xd2.xota.cmfb)=0.65
.ic v(xl2.xota.cmfb)=0.65
.ic v(xd3.xota.cmfb)=0.65
.ic v(xl3.xota.cmfb)=0.65
.ic v(xd4.xota.cmfb)=0.65
.ic v(xl4.xota.cmfb)=0.65
.ic v(xd5.xota.cmfb)=0.65
.ic v(xl5.xota.cmfb)=0.65
.ic v(xd6.xota.cmfb)=0.65
.ic v(xl6.xota.cmfb)=0.65
.ic v(xa4.xota.cmfb)=0.65
.ic v(xa5.xota.cmfb)=0.65
.ic v(xa6.xota.cmfb)=0.65

.save v(p2) v(vcm) v(in_ps) v(in_ns) v(b1) v(b2) v(b3) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n) v(o6p) v(o6n)
.option klu
.tran 0.5n 1160n
.control
run
meas tran start when v(p2)=0.8 rise=4
let t40 = start + 40n
let tend = start + 280n
let residue1 = v(o1p) - v(o1n)
meas tran early1 find residue1 at=$&t40
meas tran late1 find residue1 at=$&tend
let error_s1_next_pct = 100 * abs(early1 - late1) / abs(late1)
echo "error_pct = $&error_s1_next_pct"
echo "error_s1_next_pct = $&error_s1_next_pct"
echo "residue_s1_next_v = $&late1"
let common1 = (v(o1p) + v(o1n))/2 - v(vcm)
meas tran cm1 find common1 at=$&t40
let cm_error_s1_next_mv = 1e3 * abs(cm1)
echo "cm_error_mv = $&cm_error_s1_next_mv"
echo "cm_error_s1_next_mv = $&cm_error_s1_next_mv"
let residue2 = v(o2p) - v(o2n)
meas tran early2 find residue2 at=$&t40
meas tran late2 find residue2 at=$&tend
let error_s2_next_pct = 100 * abs(early2 - late2) / abs(late2)
echo "error_pct = $&error_s2_next_pct"
echo "error_s2_next_pct = $&error_s2_next_pct"
echo "residue_s2_next_v = $&late2"
let common2 = (v(o2p) + v(o2n))/2 - v(vcm)
meas tran cm2 find common2 at=$&t40
let cm_error_s2_next_mv = 1e3 * abs(cm2)
echo "cm_error_mv = $&cm_error_s2_next_mv"
echo "cm_error_s2_next_mv = $&cm_error_s2_next_mv"
let residue3 = v(o3p) - v(o3n)
meas tran early3 find residue3 at=$&t40
meas tran late3 find residue3 at=$&tend
let error_unit_next_pct = 100 * abs(early3 - late3) / abs(late3)
echo "error_pct = $&error_unit_next_pct"
echo "error_unit_next_pct = $&error_unit_next_pct"
echo "residue_unit_next_v = $&late3"
let common3 = (v(o3p) + v(o3n))/2 - v(vcm)
meas tran cm3 find common3 at=$&t40
let cm_error_unit_next_mv = 1e3 * abs(cm3)
echo "cm_error_mv = $&cm_error_unit_next_mv"
echo "cm_error_unit_next_mv = $&cm_error_unit_next_mv"
let residue4 = v(o4p) - v(o4n)
meas tran early4 find residue4 at=$&t40
meas tran late4 find residue4 at=$&tend
let error_s1_ring_pct = 100 * abs(early4 - late4) / abs(late4)
echo "error_pct = $&error_s1_ring_pct"
echo "error_s1_ring_pct = $&error_s1_ring_pct"
echo "residue_s1_ring_v = $&late4"
let common4 = (v(o4p) + v(o4n))/2 - v(vcm)
meas tran cm4 find common4 at=$&t40
let cm_error_s1_ring_mv = 1e3 * abs(cm4)
echo "cm_error_mv = $&cm_error_s1_ring_mv"
echo "cm_error_s1_ring_mv = $&cm_error_s1_ring_mv"
let residue5 = v(o5p) - v(o5n)
meas tran early5 find residue5 at=$&t40
meas tran late5 find residue5 at=$&tend
let error_s2_ring_pct = 100 * abs(early5 - late5) / abs(late5)
echo "error_pct = $&error_s2_ring_pct"
echo "error_s2_ring_pct = $&error_s2_ring_pct"
echo "residue_s2_ring_v = $&late5"
let common5 = (v(o5p) + v(o5n))/2 - v(vcm)
meas tran cm5 find common5 at=$&t40
let cm_error_s2_ring_mv = 1e3 * abs(cm5)
echo "cm_error_mv = $&cm_error_s2_ring_mv"
echo "cm_error_s2_ring_mv = $&cm_error_s2_ring_mv"
let residue6 = v(o6p) - v(o6n)
meas tran early6 find residue6 at=$&t40
meas tran late6 find residue6 at=$&tend
let error_unit_ring_pct = 100 * abs(early6 - late6) / abs(late6)
echo "error_pct = $&error_unit_ring_pct"
echo "error_unit_ring_pct = $&error_unit_ring_pct"
echo "residue_unit_ring_v = $&late6"
let common6 = (v(o6p) + v(o6n))/2 - v(vcm)
meas tran cm6 find common6 at=$&t40
let cm_error_unit_ring_mv = 1e3 * abs(cm6)
echo "cm_error_mv = $&cm_error_unit_ring_mv"
echo "cm_error_unit_ring_mv = $&cm_error_unit_ring_mv"
* static error of the settled residue against G x - s D + o from the same stage's forced-bit
* residues at the end of each amplify phase
let vref = 0.6
let x = v(in_ps) - v(in_ns)
meas tran xin find x at=$&tend
meas tran rzp1 find residue1 at=854n
meas tran rzm1 find residue1 at=954n
meas tran rrp1 find residue1 at=1054n
meas tran rrm1 find residue1 at=1154n
meas tran bit1 find v(b1) at=$&tend
let step1 = (rzm1 - rzp1)/2
let offset1 = (rzm1 + rzp1)/2
let gain1 = ((rrp1 - rzp1) + (rzm1 - rrm1))/2/vref + step1/vref
let sign1 = 2*(bit1 gt 0.8) - 1
let static_error_s1_mv = 1e3 * abs(late1 - (gain1*xin - sign1*step1 + offset1))
echo "gain_s1 = $&gain1"
echo "dac_step_s1_v = $&step1"
let offset_s1_mv = 1e3 * offset1
echo "offset_s1_mv = $&offset_s1_mv"
echo "static_error_mv = $&static_error_s1_mv"
echo "static_error_s1_mv = $&static_error_s1_mv"
meas tran rzp2 find residue2 at=854n
meas tran rzm2 find residue2 at=954n
meas tran rrp2 find residue2 at=1054n
meas tran rrm2 find residue2 at=1154n
meas tran bit2 find v(b2) at=$&tend
let step2 = (rzm2 - rzp2)/2
let offset2 = (rzm2 + rzp2)/2
let gain2 = ((rrp2 - rzp2) + (rzm2 - rrm2))/2/vref + step2/vref
let sign2 = 2*(bit2 gt 0.8) - 1
let static_error_s2_mv = 1e3 * abs(late2 - (gain2*xin - sign2*step2 + offset2))
echo "gain_s2 = $&gain2"
echo "dac_step_s2_v = $&step2"
let offset_s2_mv = 1e3 * offset2
echo "offset_s2_mv = $&offset_s2_mv"
echo "static_error_mv = $&static_error_s2_mv"
echo "static_error_s2_mv = $&static_error_s2_mv"
meas tran rzp3 find residue3 at=854n
meas tran rzm3 find residue3 at=954n
meas tran rrp3 find residue3 at=1054n
meas tran rrm3 find residue3 at=1154n
meas tran bit3 find v(b3) at=$&tend
let step3 = (rzm3 - rzp3)/2
let offset3 = (rzm3 + rzp3)/2
let gain3 = ((rrp3 - rzp3) + (rzm3 - rrm3))/2/vref + step3/vref
let sign3 = 2*(bit3 gt 0.8) - 1
let static_error_unit_mv = 1e3 * abs(late3 - (gain3*xin - sign3*step3 + offset3))
echo "gain_unit = $&gain3"
echo "dac_step_unit_v = $&step3"
let offset_unit_mv = 1e3 * offset3
echo "offset_unit_mv = $&offset_unit_mv"
echo "static_error_mv = $&static_error_unit_mv"
echo "static_error_unit_mv = $&static_error_unit_mv"
.endc
.end
