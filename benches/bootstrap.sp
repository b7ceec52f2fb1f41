bootstrap switch on resistance and device voltages

.param vin=0.9

vsupply vdd 0 {vdd}
vground vss 0 0

* phases through kit inverters, like the phase select drivers
vphase phase_src 0 pulse(0 {vdd} 10n 1n 1n 46n 100n)
rphase phase_src phase_in 50
xdrvbp phib_xdut phase_in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvbn phib_xdut phase_in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp phi_xdut phib_xdut vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvn phi_xdut phib_xdut vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypdrvbp phib_xbyp phase_in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypdrvbn phib_xbyp phase_in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypdrvp phi_xbyp phib_xbyp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypdrvn phi_xbyp phib_xbyp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated: the other switch gates of the stage on the same phase lines
cphase phi_xdut 0 150f
cphaseb phib_xdut 0 150f
cbypphase phi_xbyp 0 75f
cbypphaseb phib_xbyp 0 75f

vinput input_src 0 {vin}
rinput input_src in_xdut 50
rbypinput input_src in_xbyp 50

* stage 1's switch and stage 2's bypass, each with its stage's bottom plates and test
* currents late in the third on phase
xdut in_xdut outs_xdut outf_xdut phi_xdut phib_xdut vdd vss bootstrap_switch
xcs outs_xdut vss sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4 m=1
xcf outf_xdut vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 m=1
itests outs_xdut 0 pulse(0 100u 225n 1n 1n 25n 200n)
itestf outf_xdut 0 pulse(0 100u 225n 1n 1n 25n 200n)
xbyp in_xbyp outs_xbyp outf_xbyp phi_xbyp phib_xbyp vdd vss bootstrap_bypass
xbypcs outs_xbyp vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=1
xbypcf outf_xbyp vss sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45 m=1
ibyptests outs_xbyp 0 pulse(0 50u 225n 1n 1n 25n 200n)
ibyptestf outf_xbyp 0 pulse(0 50u 225n 1n 1n 25n 200n)

.control
save v(vdd) v(in_xdut) v(outs_xdut) v(outf_xdut) v(phi_xdut) v(phib_xdut)
+ v(xdut.boost) v(xdut.boostbottom) v(xdut.boosttop) v(xdut.control) v(xdut.pulldown) v(xdut.release) v(xdut.releaselow)
+ v(in_xbyp) v(outs_xbyp) v(outf_xbyp) v(phi_xbyp) v(phib_xbyp)
+ v(xbyp.boost) v(xbyp.boostbottom) v(xbyp.boosttop) v(xbyp.control) v(xbyp.pulldown) v(xbyp.release) v(xbyp.releaselow)
let ron_max = 0
let bypass_ron_max = 0
let vgs_max = 0
let stress = 0
let turnoff = 0
foreach level 0.6 0.9 1.2
  alterparam vin = $level
  reset
  tran 5p 270n
  meas tran input_s find v(in_xdut) at=250n
  meas tran sampled_s find v(outs_xdut) at=250n
  meas tran sampled_f find v(outf_xdut) at=250n
  let ron_s = (input_s - sampled_s) / 100e-6
  let ron_f = (input_s - sampled_f) / 100e-6
  echo "ron at $level V: $&ron_s $&ron_f ohm"
  let ron_max = max(ron_max, max(ron_s, ron_f))
  meas tran bypass_input find v(in_xbyp) at=250n
  meas tran bypass_s find v(outs_xbyp) at=250n
  meas tran bypass_f find v(outf_xbyp) at=250n
  let bypass_ron_s = (bypass_input - bypass_s) / 50e-6
  let bypass_ron_f = (bypass_input - bypass_f) / 50e-6
  echo "bypass ron at $level V: $&bypass_ron_s $&bypass_ron_f ohm"
  let bypass_ron_max = max(bypass_ron_max, max(bypass_ron_s, bypass_ron_f))
  let vgs_max = max(vgs_max, vecmax(v(xdut.boost) - v(in_xdut)))
  let off_level = $level + 0.5
  set off_at = "$&off_level"
  meas tran phase_fall when v(phi_xdut)=0.9 fall=1 td=200n
  meas tran gate_fall when v(xdut.boost)=$off_at fall=1 td=200n
  let turnoff = max(turnoff, (gate_fall - phase_fall) * 1e9)
  foreach dut xdut xbyp
    let pair = vecmax(abs(v({$dut}.boost) - min(v(outs_{$dut}), v(in_{$dut}))))
    if pair > stress
      let stress = pair
      set worst = "$dut mains gate-source at $level V"
    end
    let pair = vecmax(abs(v(outs_{$dut}) - v(in_{$dut})))
    if pair > stress
      let stress = pair
      set worst = "$dut mains drain-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boost) - min(v(outf_{$dut}), v(in_{$dut}))))
    if pair > stress
      let stress = pair
      set worst = "$dut mainf gate-source at $level V"
    end
    let pair = vecmax(abs(v(outf_{$dut}) - v(in_{$dut})))
    if pair > stress
      let stress = pair
      set worst = "$dut mainf drain-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.release) - 0))
    if pair > stress
      let stress = pair
      set worst = "$dut chargen gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boostbottom) - 0))
    if pair > stress
      let stress = pair
      set worst = "$dut chargen drain-source at $level V"
    end
    let pair = vecmax(abs(v(phi_{$dut}) - max(v({$dut}.release), v(vdd))))
    if pair > stress
      let stress = pair
      set worst = "$dut releasep gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.release) - v(vdd)))
    if pair > stress
      let stress = pair
      set worst = "$dut releasep drain-source at $level V"
    end
    let pair = vecmax(abs(v(phi_{$dut}) - 0))
    if pair > stress
      let stress = pair
      set worst = "$dut releasen gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.releaselow) - 0))
    if pair > stress
      let stress = pair
      set worst = "$dut releasen drain-source at $level V"
    end
    let pair = vecmax(abs(v(vdd) - min(v({$dut}.release), v({$dut}.releaselow))))
    if pair > stress
      let stress = pair
      set worst = "$dut releaseslow gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.release) - v({$dut}.releaselow)))
    if pair > stress
      let stress = pair
      set worst = "$dut releaseslow drain-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boost) - max(v({$dut}.boosttop), v(vdd))))
    if pair > stress
      let stress = pair
      set worst = "$dut chargep gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boosttop) - v(vdd)))
    if pair > stress
      let stress = pair
      set worst = "$dut chargep drain-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boost) - min(v({$dut}.boostbottom), v(in_{$dut}))))
    if pair > stress
      let stress = pair
      set worst = "$dut input gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boostbottom) - v(in_{$dut})))
    if pair > stress
      let stress = pair
      set worst = "$dut input drain-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.control) - max(v({$dut}.boost), v({$dut}.boosttop))))
    if pair > stress
      let stress = pair
      set worst = "$dut top gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boost) - v({$dut}.boosttop)))
    if pair > stress
      let stress = pair
      set worst = "$dut top drain-source at $level V"
    end
    let pair = vecmax(abs(v(phi_{$dut}) - max(v({$dut}.control), v(vdd))))
    if pair > stress
      let stress = pair
      set worst = "$dut controlp gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.control) - v(vdd)))
    if pair > stress
      let stress = pair
      set worst = "$dut controlp drain-source at $level V"
    end
    let pair = vecmax(abs(v(phi_{$dut}) - min(v({$dut}.control), v({$dut}.boostbottom))))
    if pair > stress
      let stress = pair
      set worst = "$dut controlstart gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.control) - v({$dut}.boostbottom)))
    if pair > stress
      let stress = pair
      set worst = "$dut controlstart drain-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boost) - min(v({$dut}.control), v({$dut}.boostbottom))))
    if pair > stress
      let stress = pair
      set worst = "$dut controlhold gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.control) - v({$dut}.boostbottom)))
    if pair > stress
      let stress = pair
      set worst = "$dut controlhold drain-source at $level V"
    end
    let pair = vecmax(abs(v(vdd) - min(v({$dut}.boost), v({$dut}.pulldown))))
    if pair > stress
      let stress = pair
      set worst = "$dut protect gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.boost) - v({$dut}.pulldown)))
    if pair > stress
      let stress = pair
      set worst = "$dut protect drain-source at $level V"
    end
    let pair = vecmax(abs(v(phib_{$dut}) - 0))
    if pair > stress
      let stress = pair
      set worst = "$dut discharge gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.pulldown) - 0))
    if pair > stress
      let stress = pair
      set worst = "$dut discharge drain-source at $level V"
    end
    let pair = vecmax(abs(v(phib_{$dut}) - max(v({$dut}.pulldown), v(vdd))))
    if pair > stress
      let stress = pair
      set worst = "$dut cascodeset gate-source at $level V"
    end
    let pair = vecmax(abs(v({$dut}.pulldown) - v(vdd)))
    if pair > stress
      let stress = pair
      set worst = "$dut cascodeset drain-source at $level V"
    end
  end
  setplot const
end
echo "ron_max_ohm = $&ron_max"
echo "bypass_ron_max_ohm = $&bypass_ron_max"
echo "vgs_max_v = $&vgs_max"
echo "turnoff_ns = $&turnoff"
echo "largest terminal voltage: $worst"
echo "stress_max_v = $&stress"
.endc
.end
