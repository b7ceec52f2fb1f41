cmfb output common mode of ota_s1, ota_s2 and ota_unit with the switched-capacitor cmfb clocked

* mim side for a target capacitance, about 2 fF/um2 plus 0.16 fF/um of edge
.func mimside(c) {(-0.656 + sqrt(0.43 + 8e15*c))/4}

* flip-around loop at zero input: the summing nodes are reset to vcm with the outputs while
* sampling, then cf closes the differential loop and cs and cl load it as in the stage
.subckt clocked_network outp outn sump sumn vcm phs vdd vss cf=526f cs=473f cl=500f
xcfp outp sumn sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcfn outn sump sky130_fd_pr__cap_mim_m3_1 W={mimside(cf)} L={mimside(cf)} MF=1 m=1
xcsp sumn vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
xcsn sump vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cs)} L={mimside(cs)} MF=1 m=1
xclp outp vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cl)} L={mimside(cl)} MF=1 m=1
xcln outn vcm sky130_fd_pr__cap_mim_m3_1 W={mimside(cl)} L={mimside(cl)} MF=1 m=1
xrp sump phs vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xrn sumn phs vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
cwp outp vss 20f
cwn outn vss 20f
.ends

* supplies, references and phases: sampling 48 ns, amplifying 48 ns, 2 ns gaps
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 2
vphs phs_src 0 pulse({vdd} 0 49n 0.2n 0.2n 47.6n 100n)
rphs phs_src phs 50
vpha pha_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 45.6n 100n)
rpha pha_src pha 50
xbias vdd 0 ib_s1 ib_s2 ib_unit ib_spare1 ib_spare2 ib_spare3 ib_spare4 ib_spare5 ib_spare6 ib_spare7 ib_spare8 ib_spare9 bias

xota_s1 sump_s1 sumn_s1 outp_s1 outn_s1 vcm phs pha ib_s1 vdd 0 ota_s1
xnet_s1 outp_s1 outn_s1 sump_s1 sumn_s1 vcm phs vdd 0 clocked_network cf=526f cs=473f cl=500f

xota_s2 sump_s2 sumn_s2 outp_s2 outn_s2 vcm phs pha ib_s2 vdd 0 ota_s2
xnet_s2 outp_s2 outn_s2 sump_s2 sumn_s2 vcm phs vdd 0 clocked_network cf=263f cs=236.7f cl=250f

xota_unit sump_unit sumn_unit outp_unit outn_unit vcm phs pha ib_unit vdd 0 ota_unit
xnet_unit outp_unit outn_unit sump_unit sumn_unit vcm phs vdd 0 clocked_network cf=131.6f cs=118.4f cl=250f

* cmfb gates near their switched steady state; the start-up bench covers the loop from either rail
.ic v(xota_s1.cmfb)=0.65 v(xota_s2.cmfb)=0.65 v(xota_unit.cmfb)=0.65

.control
set num_threads=1
save v(vcm) v(outp_s1) v(outn_s1) v(outp_s2) v(outn_s2) v(outp_unit) v(outn_unit)
option klu
tran 0.5n 495n
set kinds = ( s1 s2 unit )
foreach kind $kinds
  let common = 1e3*((v(outp_{$kind}) + v(outn_{$kind}))/2 - v(vcm))
  meas tran read4 find common at=390n
  meas tran read5 find common at=490n
  let drift = abs(read5 - read4)
  let common_mode_error = read5
  echo "cm_error_{$kind}_mv = $&common_mode_error"
  echo "cm_drift_{$kind}_mv = $&drift"
  let read4 = 1e6
  let read5 = 1e6
end
.endc
.end
