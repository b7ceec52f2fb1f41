cap_array_s1 Cs/Cf of each side from the charge into the summing nodes

* each copy drives one port with 1 V of ac while every other port sits at ac ground, so the
* current through a summing node's source is its transcapacitance to the driven port
.param vcm=0.9

vdrive drive 0 dc {vcm} ac 1
vquiet quiet 0 dc {vcm} ac 0

* Cs and Cf of the p side, then of the n side
xbsp xp1 xn1 drive quiet quiet quiet 0 cap_array_s1
vxp1 quiet xp1 0
vxn1 quiet xn1 0
xbfp xp2 xn2 quiet drive quiet quiet 0 cap_array_s1
vxp2 quiet xp2 0
vxn2 quiet xn2 0
xbsn xp3 xn3 quiet quiet drive quiet 0 cap_array_s1
vxp3 quiet xp3 0
vxn3 quiet xn3 0
xbfn xp4 xn4 quiet quiet quiet drive 0 cap_array_s1
vxp4 quiet xp4 0
vxn4 quiet xn4 0

* whole summing node of each side
xtopp xp5 quiet quiet quiet quiet quiet 0 cap_array_s1
vxp5 drive xp5 0
xtopn quiet xn6 quiet quiet quiet quiet 0 cap_array_s1
vxn6 drive xn6 0

.ac lin 1 1meg 1meg

.control
run
let omega = 2 * pi * 1e6
let cs_p = 1e15 * abs(imag(i(vxp1))) / omega
let cf_p = 1e15 * abs(imag(i(vxp2))) / omega
let cs_n = 1e15 * abs(imag(i(vxn3))) / omega
let cf_n = 1e15 * abs(imag(i(vxn4))) / omega
let cross = 1e15 * (abs(imag(i(vxn1))) + abs(imag(i(vxn2)))) / omega
let top_p = 1e15 * abs(imag(i(vxp5))) / omega - cs_p - cf_p
let top_n = 1e15 * abs(imag(i(vxn6))) / omega - cs_n - cf_n
echo "cs_p_ff = $&cs_p"
echo "cf_p_ff = $&cf_p"
echo "cs_n_ff = $&cs_n"
echo "cf_n_ff = $&cf_n"
echo "cross_ff = $&cross"

let ratio_p = cs_p / cf_p
let ratio_n = cs_n / cf_n
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
let error_p = 100 * abs(ratio_p / 0.9 - 1)
let error_n = 100 * abs(ratio_n / 0.9 - 1)
let ratio_error = error_p
if error_n > error_p
  let ratio_error = error_n
end
echo "ratio_error_pct = $&ratio_error"
let side = 100 * abs(ratio_p / ratio_n - 1)
echo "side_mismatch_pct = $&side"

* xp and xn to everything but their own bottom plates, for the feedback factor
let top = top_p
if top_n > top_p
  let top = top_n
end
echo "top_parasitic_p_ff = $&top_p"
echo "top_parasitic_n_ff = $&top_n"
echo "top_parasitic_ff = $&top"
.endc
.end
