ota amplify-phase loops of ota_s1, ota_s2 and ota_unit

* mim side for a target capacitance, about 2 fF/um2 plus 0.16 fF/um of edge
.func mimside(c) {(-0.656 + sqrt(0.43 + 8e15*c))/4}

* flip-around feedback and next-stage load of one side pair
.subckt amplify_network outp outn sump sumn vcm cf=526f cs=473f cl=500f
xcfp outp sumn sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcfn outn sump sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcsp sumn vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
xcsn sump vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
xclp outp vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cl)} L={mimside(cl)} MF=1 m=1
xcln outn vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cl)} L={mimside(cl)} MF=1 m=1
.ends

* no next stage: comparator and wire only
.subckt last_network outp outn sump sumn vcm cf=131.6f cs=118.4f
xcfp outp sumn sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcfn outn sump sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcsp sumn vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
xcsn sump vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
.ends

* dc path of the summing nodes, with a series offset that sets the output swing
.subckt dc_feedback outp outn sump sumn swing
lp outp hp 1e12
ln outn hn 1e12
ep hp sumn swing 0 1
en sump hn swing 0 1
.ends

* steady state of the switched-capacitor cmfb: each refresh cap holds vcm - vbref
.subckt cmfb_hold outp outn vcm vbref cmfb
bh h 0 v = v(vbref) + (v(outp) + v(outn))/2 - v(vcm)
lh h cmfb 1e12
.ends

* offset_only=1 stops after the operating point, for the mismatch rows
.param offset_only=0
vonly only 0 {offset_only}
ronly only 0 1k

* supplies, references and phases
vvcm vcm 0 0.9
vswing swing 0 0
vphs phs_src 0 0
rphs phs_src phs 50
vpha pha_src 0 {vdd}
rpha pha_src pha 50

* reference currents from the bias cell
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 ib_s1 ib_s2 ib_unit ib_last ib_spare1 ib_spare2 ib_spare3 ib_spare4 ib_spare5 ib_spare6 ib_spare7 ib_spare8 bias

* stage 1 into stage 2
vdd_s1 vdd_s1 0 {vdd}
xota_s1 sump_s1 sumn_s1 xp_s1 xn_s1 vcm phs pha ib_s1 vdd_s1 0 ota_s1
vtp_s1 yp_s1 xp_s1 dc 0 ac 0
vtn_s1 xn_s1 yn_s1 dc 0 ac 0
itp_s1 0 xp_s1 dc 0 ac 0
itn_s1 xn_s1 0 dc 0 ac 0
icp_s1 0 xp_s1 dc 0 ac 0
icn_s1 0 xn_s1 dc 0 ac 0
xnet_s1 yp_s1 yn_s1 sump_s1 sumn_s1 vcm amplify_network cf=526f cs=473f cl=500f
cwp_s1 yp_s1 0 20f
cwn_s1 yn_s1 0 20f
xdc_s1 yp_s1 yn_s1 sump_s1 sumn_s1 swing dc_feedback
xcm_s1 xp_s1 xn_s1 vcm xota_s1.vbref xota_s1.cmfb cmfb_hold
ckcm_s1 xota_s1.cmfb 0 1e-21
ckp_s1 sump_s1 0 1e-21
ckn_s1 sumn_s1 0 1e-21

* stage 2's input mux and comparator hold, tracking as while it samples, and stage 3's
* bypass input, on their own supply
vdd_load vdd_load 0 {vdd}
xmux_s1 yp_s1 yn_s1 vcm vcm selp_s1 seln_s1 0 vdd_load 0 inmux
cselp_s1 selp_s1 0 5f
cseln_s1 seln_s1 0 5f
xhold_s1 selp_s1 seln_s1 hp_s1 hn_s1 vdd_load vdd_load 0 comparator_hold
xbypass_s1 vcm vcm yp_s1 yn_s1 bypp_s1 bypn_s1 0 vdd_load 0 inmux

* stage 2 into a unit stage
vdd_s2 vdd_s2 0 {vdd}
xota_s2 sump_s2 sumn_s2 xp_s2 xn_s2 vcm phs pha ib_s2 vdd_s2 0 ota_s2
vtp_s2 yp_s2 xp_s2 dc 0 ac 0
vtn_s2 xn_s2 yn_s2 dc 0 ac 0
itp_s2 0 xp_s2 dc 0 ac 0
itn_s2 xn_s2 0 dc 0 ac 0
icp_s2 0 xp_s2 dc 0 ac 0
icn_s2 0 xn_s2 dc 0 ac 0
xnet_s2 yp_s2 yn_s2 sump_s2 sumn_s2 vcm amplify_network cf=263f cs=236.7f cl=250f
cwp_s2 yp_s2 0 20f
cwn_s2 yn_s2 0 20f
xdc_s2 yp_s2 yn_s2 sump_s2 sumn_s2 swing dc_feedback
xcm_s2 xp_s2 xn_s2 vcm xota_s2.vbref xota_s2.cmfb cmfb_hold
ckcm_s2 xota_s2.cmfb 0 1e-21
ckp_s2 sump_s2 0 1e-21
ckn_s2 sumn_s2 0 1e-21

* unit stage into a unit stage
vdd_unit vdd_unit 0 {vdd}
xota_unit sump_unit sumn_unit xp_unit xn_unit vcm phs pha ib_unit vdd_unit 0 ota_unit
vtp_unit yp_unit xp_unit dc 0 ac 0
vtn_unit xn_unit yn_unit dc 0 ac 0
itp_unit 0 xp_unit dc 0 ac 0
itn_unit xn_unit 0 dc 0 ac 0
icp_unit 0 xp_unit dc 0 ac 0
icn_unit 0 xn_unit dc 0 ac 0
xnet_unit yp_unit yn_unit sump_unit sumn_unit vcm amplify_network cf=131.6f cs=118.4f cl=250f
cwp_unit yp_unit 0 20f
cwn_unit yn_unit 0 20f
xdc_unit yp_unit yn_unit sump_unit sumn_unit swing dc_feedback
xcm_unit xp_unit xn_unit vcm xota_unit.vbref xota_unit.cmfb cmfb_hold
ckcm_unit xota_unit.cmfb 0 1e-21
ckp_unit sump_unit 0 1e-21
ckn_unit sumn_unit 0 1e-21

* stage 10, unloaded
vdd_last vdd_last 0 {vdd}
xota_last sump_last sumn_last xp_last xn_last vcm phs pha ib_last vdd_last 0 ota_unit
vtp_last yp_last xp_last dc 0 ac 0
vtn_last xn_last yn_last dc 0 ac 0
itp_last 0 xp_last dc 0 ac 0
itn_last xn_last 0 dc 0 ac 0
icp_last 0 xp_last dc 0 ac 0
icn_last 0 xn_last dc 0 ac 0
xnet_last yp_last yn_last sump_last sumn_last vcm last_network
cwp_last yp_last 0 20f
cwn_last yn_last 0 20f
xdc_last yp_last yn_last sump_last sumn_last swing dc_feedback
xcm_last xp_last xn_last vcm xota_last.vbref xota_last.cmfb cmfb_hold
ckcm_last xota_last.cmfb 0 1e-21
ckp_last sump_last 0 1e-21
ckn_last sumn_last 0 1e-21

.control
set cases = ( s1 s2 unit last )
foreach c $cases
  save v(xp_{$c}) v(xn_{$c}) v(yp_{$c}) v(yn_{$c}) v(sump_{$c}) v(sumn_{$c})
  save i(vtp_{$c}) i(vtn_{$c}) i(vdd_{$c})
end
save v(vcm) v(only)

* operating point: current, offset and output common mode
op
let flag = v(only)
let ac_wanted = flag lt 0.5
set ac_wanted = "$&ac_wanted"
foreach c $cases
  let current = -i(vdd_{$c})*1e6
  let offset = (v(xp_{$c}) - v(xn_{$c}))*1e3
  let common_mode = ((v(xp_{$c}) + v(xn_{$c}))/2 - v(vcm))*1e3
  echo "current_{$c}_ua = $&current"
  echo "offset_{$c}_mv = $&offset"
  echo "output_cm_error_{$c}_mv = $&common_mode"
end
destroy all
if $ac_wanted = 0
  quit
end

* run 1: differential voltage injection
foreach c $cases
  alter vtp_{$c} acmag = 1
  alter vtn_{$c} acmag = 1
end
ac dec 40 10 10g
foreach c $cases
  alter vtp_{$c} acmag = 0
  alter vtn_{$c} acmag = 0
end

* run 2: differential current injection
foreach c $cases
  alter itp_{$c} acmag = 1
  alter itn_{$c} acmag = 1
end
ac dec 40 10 10g
foreach c $cases
  alter itp_{$c} acmag = 0
  alter itn_{$c} acmag = 0
end

* run 3: common-mode current, cmfb active
foreach c $cases
  alter icp_{$c} acmag = 1
  alter icn_{$c} acmag = 1
end
ac dec 40 10 10g

* run 4: the same with the cmfb gate held at ac ground
* the cmfb loop closes inside the cell and cannot be broken from here, so its return ratio
* comes from the common-mode output impedance, open over held (Blackman): T = Zheld/Z - 1
foreach c $cases
  alter ckcm_{$c} = 1
end
ac dec 40 10 10g
foreach c $cases
  alter ckcm_{$c} = 1e-21
  alter icp_{$c} acmag = 0
  alter icn_{$c} acmag = 0
end

* run 5: voltage injection with the outputs at +-0.4 V a side
alter vswing dc = 0.4
foreach c $cases
  alter vtp_{$c} acmag = 1
  alter vtn_{$c} acmag = 1
end
ac dec 40 10 10g

* loop gains
* differential: Middlebrook's voltage and current injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
foreach c $cases
  let vx = ac1.v(xp_{$c}) - ac1.v(xn_{$c})
  let vy = ac1.v(yp_{$c}) - ac1.v(yn_{$c})
  let tv = -vx/vy
  let iload = -(ac2.i(vtp_{$c}) + ac2.i(vtn_{$c}))/2
  let ti = (1 - iload)/iload
  let loop_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let loopdb_{$c} = db(loop_{$c})
  let loopph_{$c} = 180/pi*cph(loop_{$c})
  let zcm = (ac3.v(xp_{$c}) + ac3.v(xn_{$c}))/2
  let zcmdead = (ac4.v(xp_{$c}) + ac4.v(xn_{$c}))/2
  let cm_{$c} = zcmdead/zcm - 1
  let cmdb_{$c} = db(cm_{$c})
  let cmph_{$c} = 180/pi*cph(cm_{$c})
  let gain_{$c} = db((ac1.v(xp_{$c}) - ac1.v(xn_{$c}))/(ac1.v(sump_{$c}) - ac1.v(sumn_{$c})))
  let beta_{$c} = mag((ac1.v(sump_{$c}) - ac1.v(sumn_{$c}))/(ac1.v(yp_{$c}) - ac1.v(yn_{$c})))
  let swing_{$c} = db((ac5.v(xp_{$c}) - ac5.v(xn_{$c}))/(ac5.v(sump_{$c}) - ac5.v(sumn_{$c})))
end

* figures
foreach c $cases
  meas ac fc when loopdb_{$c} = 0
  meas ac ph find loopph_{$c} at = fc
  let pm = 180 + ph
  let fc_mhz = fc/1e6
  let tau_ns = 1e9/(2*pi*fc)
  meas ac fcm when cmdb_{$c} = 0
  meas ac phcm find cmph_{$c} at = fcm
  let cm_pm = 180 + phcm
  let fcm_mhz = fcm/1e6
  meas ac a0 find gain_{$c} at = 100
  * gate leakage upsets the capacitive divider at 100 Hz, so beta is read at 1 MHz
  meas ac beta find beta_{$c} at = 1e6
  let gbw_mhz = fc_mhz/beta
  meas ac asw find swing_{$c} at = 100
  echo "phase_margin_deg = $&pm"
  echo "cm_phase_margin_deg = $&cm_pm"
  echo "phase_margin_{$c}_deg = $&pm"
  echo "cm_phase_margin_{$c}_deg = $&cm_pm"
  echo "loop_crossover_{$c}_mhz = $&fc_mhz"
  echo "tau_{$c}_ns = $&tau_ns"
  echo "cm_crossover_{$c}_mhz = $&fcm_mhz"
  echo "feedback_factor_{$c} = $&beta"
  echo "gain_{$c}_db = $&a0"
  echo "gain_swing_db = $&asw"
  echo "gain_swing_{$c}_db = $&asw"
  echo "gbw_{$c}_mhz = $&gbw_mhz"
end
.endc
.end
