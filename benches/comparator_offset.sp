comparator offset alone, for mismatch samples at the corners that only need it
.include $ROOT/benches/comparator_fixture.spice

.control
save v(q) v(qb) v(clk) v(vdd)

* trip point by bisection, to 10 uV
set lo = -20e-3
set hi = 20e-3
let count = 0
while count < 12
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
.endc
.end
