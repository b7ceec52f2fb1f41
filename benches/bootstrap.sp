bootstrap switch on resistance and device voltages

.param vin=0.9

vsupply vdd 0 {vdd}
vground vss 0 0

* phases through kit inverters, like the phase select drivers
vphase phase_src 0 pulse(0 {vdd} 10n 1n 1n 46n 100n)
rphase phase_src phase_in 50
xdrvbp phib phase_in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvbn phib phase_in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp phi phib vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvn phi phib vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated: the other switch gates of stage 1 on the same phase lines
cphase phi 0 150f
cphaseb phib 0 150f

vinput input_src 0 {vin}
rinput input_src in 50

xdut in outs outf phi phib vdd vss bootstrap_switch

* stage 1 bottom plates, plus test currents late in the third on phase
xcs outs vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4 m=1
xcf outf vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 m=1
itests outs 0 pulse(0 100u 225n 1n 1n 25n 200n)
itestf outf 0 pulse(0 100u 225n 1n 1n 25n 200n)

.control
save v(in) v(outs) v(outf) v(phi) v(phib) v(vdd)
+ v(xdut.boost) v(xdut.boostbottom) v(xdut.boosttop) v(xdut.control) v(xdut.pulldown) v(xdut.release) v(xdut.releaselow)
let ron_max = 0
let vgs_max = 0
let stress = 0
let turnoff = 0
foreach level 0.6 0.9 1.2
  alterparam vin = $level
  reset
  tran 5p 270n
  meas tran input_s find v(in) at=250n
  meas tran sampled_s find v(outs) at=250n
  let drop_s = input_s - sampled_s
  meas tran sampled_f find v(outf) at=250n
  let drop_f = input_s - sampled_f
  let ron_s = drop_s / 100e-6
  let ron_f = drop_f / 100e-6
  echo "ron at $level V: $&ron_s $&ron_f ohm"
  let ron_max = max(ron_max, max(ron_s, ron_f))
  let vgs_max = max(vgs_max, vecmax(v(xdut.boost) - v(in)))
  let off_level = $level + 0.5
  set off_at = "$&off_level"
  meas tran phase_fall when v(phi)=0.9 fall=1 td=200n
  meas tran gate_fall when v(xdut.boost)=$off_at fall=1 td=200n
  let turnoff = max(turnoff, (gate_fall - phase_fall) * 1e9)
  let pair = vecmax(abs(v(xdut.boost) - min(v(outs), v(in))))
  if pair > stress
    let stress = pair
    set worst = "mains gate-source at $level V"
  end
  let pair = vecmax(abs(v(outs) - v(in)))
  if pair > stress
    let stress = pair
    set worst = "mains drain-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boost) - min(v(outf), v(in))))
  if pair > stress
    let stress = pair
    set worst = "mainf gate-source at $level V"
  end
  let pair = vecmax(abs(v(outf) - v(in)))
  if pair > stress
    let stress = pair
    set worst = "mainf drain-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.release) - 0))
  if pair > stress
    let stress = pair
    set worst = "chargen gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boostbottom) - 0))
  if pair > stress
    let stress = pair
    set worst = "chargen drain-source at $level V"
  end
  let pair = vecmax(abs(v(phi) - max(v(xdut.release), v(vdd))))
  if pair > stress
    let stress = pair
    set worst = "releasep gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.release) - v(vdd)))
  if pair > stress
    let stress = pair
    set worst = "releasep drain-source at $level V"
  end
  let pair = vecmax(abs(v(phi) - 0))
  if pair > stress
    let stress = pair
    set worst = "releasen gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.releaselow) - 0))
  if pair > stress
    let stress = pair
    set worst = "releasen drain-source at $level V"
  end
  let pair = vecmax(abs(v(vdd) - min(v(xdut.release), v(xdut.releaselow))))
  if pair > stress
    let stress = pair
    set worst = "releaseslow gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.release) - v(xdut.releaselow)))
  if pair > stress
    let stress = pair
    set worst = "releaseslow drain-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boost) - max(v(xdut.boosttop), v(vdd))))
  if pair > stress
    let stress = pair
    set worst = "chargep gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boosttop) - v(vdd)))
  if pair > stress
    let stress = pair
    set worst = "chargep drain-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boost) - min(v(xdut.boostbottom), v(in))))
  if pair > stress
    let stress = pair
    set worst = "input gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boostbottom) - v(in)))
  if pair > stress
    let stress = pair
    set worst = "input drain-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.control) - max(v(xdut.boost), v(xdut.boosttop))))
  if pair > stress
    let stress = pair
    set worst = "top gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boost) - v(xdut.boosttop)))
  if pair > stress
    let stress = pair
    set worst = "top drain-source at $level V"
  end
  let pair = vecmax(abs(v(phi) - max(v(xdut.control), v(vdd))))
  if pair > stress
    let stress = pair
    set worst = "controlp gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.control) - v(vdd)))
  if pair > stress
    let stress = pair
    set worst = "controlp drain-source at $level V"
  end
  let pair = vecmax(abs(v(phi) - min(v(xdut.control), v(xdut.boostbottom))))
  if pair > stress
    let stress = pair
    set worst = "controlstart gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.control) - v(xdut.boostbottom)))
  if pair > stress
    let stress = pair
    set worst = "controlstart drain-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boost) - min(v(xdut.control), v(xdut.boostbottom))))
  if pair > stress
    let stress = pair
    set worst = "controlhold gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.control) - v(xdut.boostbottom)))
  if pair > stress
    let stress = pair
    set worst = "controlhold drain-source at $level V"
  end
  let pair = vecmax(abs(v(vdd) - min(v(xdut.boost), v(xdut.pulldown))))
  if pair > stress
    let stress = pair
    set worst = "protect gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.boost) - v(xdut.pulldown)))
  if pair > stress
    let stress = pair
    set worst = "protect drain-source at $level V"
  end
  let pair = vecmax(abs(v(phib) - 0))
  if pair > stress
    let stress = pair
    set worst = "discharge gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.pulldown) - 0))
  if pair > stress
    let stress = pair
    set worst = "discharge drain-source at $level V"
  end
  let pair = vecmax(abs(v(phib) - max(v(xdut.pulldown), v(vdd))))
  if pair > stress
    let stress = pair
    set worst = "cascodeset gate-source at $level V"
  end
  let pair = vecmax(abs(v(xdut.pulldown) - v(vdd)))
  if pair > stress
    let stress = pair
    set worst = "cascodeset drain-source at $level V"
  end
  setplot const
end
echo "ron_max_ohm = $&ron_max"
echo "vgs_max_v = $&vgs_max"
echo "turnoff_ns = $&turnoff"
echo "largest terminal voltage: $worst"
echo "stress_max_v = $&stress"
.endc
.end
