bias start-up from supply ramps and reference current

.param t_on=1u ramp_fast=1u ramp_slow=100u t_stop=141u

* one ota bias input: diode-connected pmos, wire and pin
.subckt ota_ib pin top
vsense top_drain pin 0
xdiode top_drain top_drain top top sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire pin 0 50f
.ends

* supplies
vfast sup_fast 0 pwl(0 0 {t_on} 0 {t_on+ramp_fast} {vdd})
rfast sup_fast vdd_fast 1
vslow sup_slow 0 pwl(0 0 {t_on} 0 {t_on+ramp_slow} {vdd})
rslow sup_slow vdd_slow 1
vcore vdd_core 0 {vdd}
vload vdd_load 0 {vdd}

* 1 us ramp
xfast vdd_fast 0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 fa fb bias
xfl1 f1 vdd_fast ota_ib
xfl2 f2 vdd_fast ota_ib
xfl3 f3 vdd_fast ota_ib
xfl4 f4 vdd_fast ota_ib
xfl5 f5 vdd_fast ota_ib
xfl6 f6 vdd_fast ota_ib
xfl7 f7 vdd_fast ota_ib
xfl8 f8 vdd_fast ota_ib
xfl9 f9 vdd_fast ota_ib
xfl10 f10 vdd_fast ota_ib
xfla fa vdd_fast ota_ib
xflb fb vdd_fast ota_ib

* 100 us ramp
xslow vdd_slow 0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 sa sb bias
xsl1 s1 vdd_slow ota_ib
xsl2 s2 vdd_slow ota_ib
xsl3 s3 vdd_slow ota_ib
xsl4 s4 vdd_slow ota_ib
xsl5 s5 vdd_slow ota_ib
xsl6 s6 vdd_slow ota_ib
xsl7 s7 vdd_slow ota_ib
xsl8 s8 vdd_slow ota_ib
xsl9 s9 vdd_slow ota_ib
xsl10 s10 vdd_slow ota_ib
xsla sa vdd_slow ota_ib
xslb sb vdd_slow ota_ib

* supply already up, started in the conducting state
xref vdd_core 0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 ra rb bias
xrl1 r1 vdd_load ota_ib
xrl2 r2 vdd_load ota_ib
xrl3 r3 vdd_load ota_ib
xrl4 r4 vdd_load ota_ib
xrl5 r5 vdd_load ota_ib
xrl6 r6 vdd_load ota_ib
xrl7 r7 vdd_load ota_ib
xrl8 r8 vdd_load ota_ib
xrl9 r9 vdd_load ota_ib
xrl10 r10 vdd_load ota_ib
xrla ra vdd_load ota_ib
xrlb rb vdd_load ota_ib
.nodeset v(xref.nbias)=0.75 v(xref.pbias)={vdd-0.8}

.tran 20n {t_stop} 0 50n
.save v(vdd_core) i(vcore) v.xfl1.vsense#branch v.xsl1.vsense#branch v.xrl1.vsense#branch

.control
run
let i_fast = v.xfl1.vsense#branch
let i_slow = v.xsl1.vsense#branch
let i_ref = v.xrl1.vsense#branch
let n = length(time)
let i_ref_end = i_ref[n-1]
let t_on = 1e-6
let ramp_end = vector(2)
let ramp_end[0] = t_on + 1e-6
let ramp_end[1] = t_on + 100e-6

* start time: last moment outside 2 % of the final value, from the end of the ramp
let k = 0
foreach name i_fast i_slow
  let i_run = $name
  let i_end = i_run[n-1]
  let outside = abs(i_run/i_end - 1) gt 0.02
  let t_last = vecmax(outside * time)
  let start = (t_last - ramp_end[k]) / 1e-6
  if start lt 0
    let start = 0
  end
  if i_end lt 0.5*i_ref_end
    let start = 999
  end
  let error_pct = abs(i_end/i_ref_end - 1) * 100
  echo "start_us = $&start"
  echo "current_error_pct = $&error_pct"
  let k = k + 1
end

let current = i_ref_end * 1e6
let i_core = i(vcore)
let v_core = v(vdd_core)
let power = -i_core[n-1] * v_core[n-1] * 1e6
echo "current_ua = $&current"
echo "power_uw = $&power"
.endc

.end
