stage 1 output offset from clocked forced-bit cases, drawn OTA and capacitor array
.include $ROOT/spice/stage.spice
.include $ROOT/build/xschem/phase_sel.spice
.include $ROOT/build/xschem/bootstrap_switch.spice
.include $ROOT/build/xschem/bootstrap_bypass.spice
.include $ROOT/build/xschem/comparator_hold.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/clock_gen.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/inmux.spice
.include $ROOT/build/xschem/tgate2.spice
.include $ROOT/build/xschem/mdac_s2.spice
.include $ROOT/build/xschem/ota_s2.spice
.include $ROOT/build/xschem/mdac_unit.spice
.include $ROOT/build/xschem/ota_unit.spice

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

* clock and phases, with the wire load of the whole core
vclk_src clk_s 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
rclk clk_s clk 50
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
cwire1 p1 0 130f
cwire1e p1e 0 130f
cwire2 p2 0 130f
cwire2e p2e 0 130f
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 bias

* four periods of conversion, then a zero input under s = +1 and s = -1 and the reference
* input under each, one period a case, each read at the end of its amplify phase (clk low)
vfrc frc 0 pwl(0 0 408n 0 409n {vdd})
vzero zero 0 pwl(0 0 408n 0 409n {vdd} 608n {vdd} 609n 0)
vref refin 0 pwl(0 0 608n 0 609n {vdd})
vfval fval 0 pwl(0 0 408n 0 409n {vdd} 508n {vdd} 509n 0 608n 0 609n {vdd} 708n {vdd} 709n 0)

* input near full scale through 50 ohm
vin_p in_ps 0 1.195
vin_n in_ns 0 0.605
rinp in_ps inp 50
rinn in_ns inn 50

* stage 1 into stage 2, with stage 3's bypass input and the ring tap as loads
xd inp inn op on b p1 p1e p2 p2e 0 0 rst sw zero refin frc fval ib1 vcm vrefp vrefn vdd 0 stage_s1
xl op on vcm vcm lp ln lb p2 p2e p1 p1e 0 0 rst lsw 0 0 0 0 0 ib2 vcm vrefp vrefn vdd 0 stage_s2
xm vcm vcm op on mp mn 0 vdd 0 inmux
xt op on rp rn 0 vdd 0 tgate2

* CMFB gates float at DC: start them near their switched steady state
.ic v(xd.xota.cmfb)=0.65
.ic v(xl.xota.cmfb)=0.65

.save v(op) v(on) v(vcm)
.option klu
.tran 0.5n 810n

.control
set num_threads=1
run
let vref = 0.6
let residue = v(op) - v(on)
let common = (v(op) + v(on))/2 - v(vcm)
meas tran r_zero_plus find residue at=503n
meas tran r_zero_minus find residue at=603n
meas tran r_ref_plus find residue at=703n
meas tran r_ref_minus find residue at=803n
meas tran cm_zero_plus find common at=503n
meas tran cm_zero_minus find common at=603n
meas tran cm_ref_plus find common at=703n
meas tran cm_ref_minus find common at=803n
let step = (r_zero_minus - r_zero_plus)/2
let output_offset = (r_zero_minus + r_zero_plus)/2
let gain = ((r_ref_plus - r_zero_plus) + (r_zero_minus - r_ref_minus))/2/vref + step/vref
let offset_mv = 1e3 * output_offset / gain
let output_offset_mv = 1e3 * output_offset
let cm_error_mv = 1e3 * max(max(abs(cm_zero_plus), abs(cm_zero_minus)), max(abs(cm_ref_plus), abs(cm_ref_minus)))
echo "gain = $&gain"
echo "dac_step_v = $&step"
echo "output_offset_mv = $&output_offset_mv"
echo "offset_mv = $&offset_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
