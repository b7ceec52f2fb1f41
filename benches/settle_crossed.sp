arapipecal residue common mode of stage 2 and a unit stage, next-stage loads, at the process crossings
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

* clock of the settle bench: the fourth amplify phase is held, read 40 ns into it
vclk_src clk_s 0 pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 105n 0 106n {vdd} 155n {vdd} 156n 0
+ 205n 0 206n {vdd} 255n {vdd} 256n 0 305n 0 306n {vdd} 355n {vdd} 356n 0 655n 0 656n {vdd} 705n {vdd} 706n 0
+ 755n 0 756n {vdd} 805n {vdd} 806n 0 855n 0 856n {vdd} 905n {vdd} 906n 0 955n 0 956n {vdd} 1005n {vdd} 1006n 0
+ 1055n 0 1056n {vdd} 1105n {vdd} 1106n 0 1155n 0 1156n {vdd})
rclk clk_s clk 50
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
xbias1 vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 bias

* input near full scale through 50 ohm: residue about 0.6 V differential
vin_p in_ps 0 1.195
vin_n in_ns 0 0.605
rin2p in_ps in2p 50
rin2n in_ns in2n 50
rin3p in_ps in3p 50
rin3n in_ns in3n 50

* stage 2 and a unit stage, each loaded by its next stage
xd2 in2p in2n vcm vcm o2p o2n b2 p1 p1e p2 p2e 0 0 rst sw2 0 0 0 0 0 ib3 vcm vrefp vrefn vdd 0 stage_s2
xl2 o2p o2n vcm vcm l2p l2n lb2 p2 p2e p1 p1e 0 0 rst lsw2 0 0 0 0 0 ib4 vcm vrefp vrefn vdd 0 stage_unit
xm2 vcm vcm o2p o2n m2p m2n 0 vdd 0 inmux
xt2 o2p o2n r2p r2n 0 vdd 0 tgate2
xd3 in3p in3n vcm vcm o3p o3n b3 p1 p1e p2 p2e 0 0 rst sw3 0 0 0 0 0 ib5 vcm vrefp vrefn vdd 0 stage_unit
xl3 o3p o3n vcm vcm l3p l3n lb3 p2 p2e p1 p1e 0 0 rst lsw3 0 0 0 0 0 ib6 vcm vrefp vrefn vdd 0 stage_unit
xm3 vcm vcm o3p o3n m3p m3n 0 vdd 0 inmux
xt3 o3p o3n r3p r3n 0 vdd 0 tgate2

* CMFB gates float at DC: start them near their switched steady state
.ic v(xd2.xota.cmfb)=0.65
.ic v(xl2.xota.cmfb)=0.65
.ic v(xd3.xota.cmfb)=0.65
.ic v(xl3.xota.cmfb)=0.65

.save v(p2) v(vcm) v(o2p) v(o2n) v(o3p) v(o3n)
.option klu
.tran 0.5n 400n
.control
run
meas tran start when v(p2)=0.8 rise=4
let t40 = start + 40n
let common2 = (v(o2p) + v(o2n))/2 - v(vcm)
meas tran cm2 find common2 at=$&t40
let cm_error_s2_next_mv = 1e3 * abs(cm2)
echo "cm_error_mv = $&cm_error_s2_next_mv"
echo "cm_error_s2_next_mv = $&cm_error_s2_next_mv"
let common3 = (v(o3p) + v(o3n))/2 - v(vcm)
meas tran cm3 find common3 at=$&t40
let cm_error_unit_next_mv = 1e3 * abs(cm3)
echo "cm_error_mv = $&cm_error_unit_next_mv"
echo "cm_error_unit_next_mv = $&cm_error_unit_next_mv"
.endc
.end
