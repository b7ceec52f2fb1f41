arapipecal front end: stage 1 and stage 2 in bypass sample one input
.include $ROOT/spice/stage.spice

* 23 cycles in 48 samples
.param fin=4.791666667meg amp=0.29 shift=0 halve=0 grid=600n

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
vclk_src clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clk_s clk 50
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
cwire1 p1 0 130f
cwire1e p1e 0 130f
cwire2 p2 0 130f
cwire2e p2e 0 130f
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 bias

* Corners every 0.2 ns from 0.5 to 5.1 ns after each falling clock edge of the recorded periods
* hold the step small at both top-plate openings and at stage 1's strobe; grid sets their
* start. halve=1 interleaves a second set, which halves that step.
vbreak1 break1 0 pwl(
+ 0 0
+ 60.5n 0 60.7n 1m 60.9n 0 61.1n 1m 61.3n 0 61.5n 1m
+ 61.7n 0 61.9n 1m 62.1n 0 62.3n 1m 62.5n 0 62.7n 1m
+ 62.9n 0 63.1n 1m 63.3n 0 63.5n 1m 63.7n 0 63.9n 1m
+ 64.1n 0 64.3n 1m 64.5n 0 64.7n 1m 64.9n 0 65.1n 1m
+ 100n 0 r=0 td={grid})
rbreak1 break1 0 1k
vbreak2 break2 0 pwl(
+ 0 0
+ 60.5n 0 60.7n 1m 60.9n 0 61.1n 1m 61.3n 0 61.5n 1m
+ 61.7n 0 61.9n 1m 62.1n 0 62.3n 1m 62.5n 0 62.7n 1m
+ 62.9n 0 63.1n 1m 63.3n 0 63.5n 1m 63.7n 0 63.9n 1m
+ 64.1n 0 64.3n 1m 64.5n 0 64.7n 1m 64.9n 0 65.1n 1m
+ 100n 0 r=0 td={grid + halve*0.1n})
rbreak2 break2 0 1k

* differential input through 50 ohm a side
vinp_src inp_s 0 sin(0.9 {amp} {fin} 0 0 {-360*fin*shift})
vinn_src inn_s 0 sin(0.9 {-amp} {fin} 0 0 {-360*fin*shift})
rinp inp_s vinp 50
rinn inn_s vinn 50

* stage 1 in the path, stage 2 on its bypass, stage 3 and the ring taps as loads
xs1 vinp vinn o1p o1n b1 p1 p1e p2 p2e 0 0 rst sw1
+ 0 0 0 0 ib1 vcm vrefp vrefn vdd 0 stage_s1
xs2 o1p o1n vinp vinn o2p o2n b2 p2 p2e p1 p1e vdd sw1 rst sw2
+ vdd 0 0 0 0 ib2 vcm vrefp vrefn vdd 0 stage_s2
xs3 o2p o2n o1p o1n o3p o3n b3 p1 p1e p2 p2e 0 sw2 rst sw3
+ 0 0 0 0 0 ib3 vcm vrefp vrefn vdd 0 stage_unit
xm4 vcm vcm o2p o2n m4p m4n 0 vdd 0 inmux
xtap1 o1p o1n ringp ringn 0 vdd 0 tgate2
xtap2 o2p o2n ringp ringn 0 vdd 0 tgate2
cwring ringp 0 60f
cwringn ringn 0 60f

* CMFB gates float at DC: start them near their switched steady state
.ic v(xs1.xota.cmfb)=0.7
.ic v(xs2.xota.cmfb)=0.7
.ic v(xs3.xota.cmfb)=0.7

.option klu

.control
let period = 100n
let warmup = 6
let samples = 48

* The sample each stage holds, from the charge on its top plates: both sides of Cs (9 units)
* and Cf (10 units) and the OTA input, read at the end of the amplify phase. Neither the
* OTA's gain nor the bit enters it.
save v(xs1.bsp) v(xs1.bsn) v(xs1.bfp) v(xs1.bfn) v(xs1.xp) v(xs1.xn) v(o1p) v(o1n)
+ v(xs2.bsp) v(xs2.bsn) v(xs2.bfp) v(xs2.bfn) v(xs2.xp) v(xs2.xn) v(o2p) v(o2n)
+ v(b1) v(xs1.pse) v(xs2.pse)
tran 2n 5.41u
let held1 = (9 * (v(xs1.bsp) - v(xs1.bsn)) + 10 * (v(xs1.bfp) - v(xs1.bfn))) / 19 - (v(xs1.xp) - v(xs1.xn))
let held2 = (9 * (v(xs2.bsp) - v(xs2.bsn)) + 10 * (v(xs2.bfp) - v(xs2.bfn))) / 19 - (v(xs2.xp) - v(xs2.xn))
let middle1 = (v(o1p) + v(o1n)) / 2 - 0.9
let middle2 = (v(o2p) + v(o2n)) / 2 - 0.9
let residue2 = v(o2p) - v(o2n)
let cm_error = 0
let residue_max = 0
let k = 0
while k < samples
  let tread = (warmup + k) * period + 108n
  meas tran h1 find held1 at=$&tread
  meas tran h2 find held2 at=$&tread
  meas tran c1 find middle1 at=$&tread
  meas tran c2 find middle2 at=$&tread
  echo "held $&k $&h1 $&h2"
  meas tran r2 find residue2 at=$&tread
  let cm_error = max(cm_error, max(abs(c1), abs(c2)))
  let residue_max = max(residue_max, abs(r2))
  let k = k + 1
end
let cm_error_mv = cm_error * 1e3
echo "cm_error_mv = $&cm_error_mv"

* stage 2's comparator follows its bypass, so its residue stays inside the reference
echo "residue_s2_max_v = $&residue_max"

* both stages open their top plates on the same edge
meas tran open1 when v(xs1.pse)=0.9 fall=1 td=1u
meas tran open2 when v(xs2.pse)=0.9 fall=1 td=1u
let edge_skew = (open2 - open1) * 1e9
echo "top-plate edge of stage 2 after stage 1: $&edge_skew ns"

* Stage 1's comparator against its MDAC: the input crosses zero near the second sample.
* Bisect the input delay at which the bit flips, and interpolate the one at which the held
* sample is zero; their difference is the strobe's lag behind the sampling instant.
let crossing = 1 / (2 * 4.791666667e6)
meas tran open_second when v(xs1.pse)=0.9 fall=1 td=150n
let first_low = open_second - crossing - 0.75n
let first_high = open_second - crossing + 0.75n
set low = "$&first_low"
set high = "$&first_high"
set first_low = "$&first_low"
set first_high = "$&first_high"

alterparam grid = 0
alterparam shift = $low
reset
tran 1n 210n
let held1 = (9 * (v(xs1.bsp) - v(xs1.bsn)) + 10 * (v(xs1.bfp) - v(xs1.bfn))) / 19 - (v(xs1.xp) - v(xs1.xn))
meas tran bit_low find v(b1) at=195n
meas tran held_low find held1 at=208n
let bit_low = bit_low gt 0.9
set bit_low = "$&bit_low"
set held_low = "$&held_low"

alterparam shift = $high
reset
tran 1n 210n
let held1 = (9 * (v(xs1.bsp) - v(xs1.bsn)) + 10 * (v(xs1.bfp) - v(xs1.bfn))) / 19 - (v(xs1.xp) - v(xs1.xn))
meas tran bit_high find v(b1) at=195n
meas tran held_high find held1 at=208n
let bit_high = bit_high gt 0.9
set bit_high = "$&bit_high"
set held_high = "$&held_high"

if $bit_low = $bit_high
  echo "the bit does not flip across the bracket"
else
  repeat 6
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam shift = $middle
    reset
    tran 1n 196n
    meas tran bit_middle find v(b1) at=195n
    let bit_middle = bit_middle gt 0.9
    if bit_middle = $bit_low
      set low = "$middle"
    else
      set high = "$middle"
    end
  end
  let flip = ($low + $high) / 2
  let zero = $first_low - $held_low * ($first_high - $first_low) / ($held_high - $held_low)
  let strobe_lag = (flip - zero) * 1e9
  let strobe_lag_ns = abs(strobe_lag)
  echo "strobe after sampling instant: $&strobe_lag ns"
  echo "strobe_lag_ns = $&strobe_lag_ns"
end
.endc
.end
