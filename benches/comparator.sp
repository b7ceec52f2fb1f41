comparator offset, decision delay and output hold near metastability
.include $ROOT/benches/comparator_fixture.spice
.csparam mismatch = {MC_MM_SWITCH}

.control
save v(q) v(qb) v(clk) v(vdd)

* Bisect the trip point to 0.15 uV for the hold case below. A mismatch sample feeds only the
* offset row, so it stops at 10 uV and skips the rest.
let halvings = 18
if mismatch > 0
  let halvings = 12
end
set lo = -20e-3
set hi = 20e-3
let count = 0
while count < halvings
  let middle = ($lo + $hi) / 2
  set mid = "$&middle"
  alterparam vdiff = $mid
  reset
  tran 20p 34n
  meas tran qend find v(q) at=33n
  if qend > 0.9
    set hi = $mid
  else
    set lo = $mid
  end
  destroy tran1
  setplot const
  let threshold = ($lo + $hi) / 2
  let count = count + 1
end
let offset = threshold * 1000
echo "offset_mv = $&offset"

if mismatch = 0

* again with the last decision high, for the hold case that repeats it
alterparam vfirst = 20m
set lo = -20e-3
set hi = 20e-3
let count = 0
while count < halvings
  let middle = ($lo + $hi) / 2
  set mid = "$&middle"
  alterparam vdiff = $mid
  reset
  tran 20p 34n
  meas tran qend find v(q) at=33n
  if qend > 0.9
    set hi = $mid
  else
    set lo = $mid
  end
  destroy tran1
  setplot const
  let threshold_high = ($lo + $hi) / 2
  let count = count + 1
end
let hysteresis = (threshold_high - threshold) * 1e6
echo "hysteresis_uv = $&hysteresis"

* 1 mV above the trip point, q rises; 1 mV below, qb rises
let vtest = threshold + 1e-3
set vt = "$&vtest"
alterparam vdiff = $vt
alterparam vfirst = -20m
reset
tran 10p 34n
meas tran tstrobe when v(clk)=0.9 rise=2
meas tran tq when v(q)=0.9 rise=1 td=20n
let up = (tq - tstrobe) * 1e9
set delay_up = "$&up"
destroy all
setplot const

let vtest = threshold - 1e-3
set vt = "$&vtest"
alterparam vdiff = $vt
alterparam vfirst = 20m
reset
tran 10p 34n
meas tran tstrobe when v(clk)=0.9 rise=2
meas tran tqb when v(qb)=0.9 rise=1 td=20n
let delay = (tqb - tstrobe) * 1e9
if $delay_up > delay
  let delay = $delay_up
end
echo "delay_ns = $&delay"
destroy all
setplot const

* 10 uV past the trip point found after the same decision: q and qb must hold through the
* second strobe and the reset after it. The step matches the bisection's, since a different
* one moves the simulated trip point by more than 10 uV.
let glitch = 0
let vtest = threshold_high + 10e-6
set vt = "$&vtest"
alterparam vdiff = $vt
alterparam vfirst = 20m
reset
tran 20p 40n
meas tran qdip min v(q) from=20n to=40n
meas tran qbpeak max v(qb) from=20n to=40n
let excursion = max(v(vdd)[0] - qdip, qbpeak)
if excursion > glitch
  let glitch = excursion
end
destroy all
setplot const

let vtest = threshold - 10e-6
set vt = "$&vtest"
alterparam vdiff = $vt
alterparam vfirst = -20m
reset
tran 20p 40n
meas tran qpeak max v(q) from=20n to=40n
meas tran qbdip min v(qb) from=20n to=40n
let excursion = max(qpeak, v(vdd)[0] - qbdip)
if excursion > glitch
  let glitch = excursion
end
echo "glitch_v = $&glitch"

end
.endc
.end
