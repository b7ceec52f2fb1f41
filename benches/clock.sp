clock generator and phase select with a swap request

vsupply vdd 0 {vdd}
vground vss 0 0

vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclock clock_src clk 50

* reset, then one removal request on the odd stage that the even stage follows
vreset reset_src 0 pwl(0 {vdd} 30n {vdd} 31n 0)
rreset reset_src rst 100
vremove remove_src 0 pwl(0 0 215n 0 216n {vdd} 615n {vdd} 616n 0)
rremove remove_src rm 100

xgen clk p1 p1e p2 p2e vdd vss clock_gen

* estimated: 100 fF wire plus ten more phase_sel inputs
cwire1 p1 0 130f
cwire1e p1e 0 130f
cwire2 p2 0 130f
cwire2e p2e 0 130f

xodd p1 p1e p2 p2e rm vss rst swap_odd ps_odd psb_odd pse_odd pseb_odd pa_odd pab_odd vdd vss phase_sel
xeven p2 p2e p1 p1e vss swap_odd rst swap_even ps_even psb_even pse_even pseb_even pa_even pab_even vdd vss phase_sel

* estimated switch gate loads of one stage
cps_odd ps_odd 0 150f
cpsb_odd psb_odd 0 150f
cpa_odd pa_odd 0 150f
cpab_odd pab_odd 0 150f
cpse_odd pse_odd 0 50f
cpseb_odd pseb_odd 0 50f
cps_even ps_even 0 150f
cpsb_even psb_even 0 150f
cpa_even pa_even 0 150f
cpab_even pab_even 0 150f
cpse_even pse_even 0 50f
cpseb_even pseb_even 0 50f
cswap_even swap_even 0 10f

* lead_only=1 stops after the first edges that the lead is read on, for the mismatch rows
.param lead_only=0
.csparam lead_only={lead_only}

.control
if lead_only > 0.5
  * steps of up to 0.5 ns between the edges, with trtol tightened so that the truncation error
  * still holds them to a few ps at each edge; this read the lead within 0.2 ps of a 50 ps step
  save v(p1) v(p1e) v(p2) v(p2e)
  option trtol=0.5
  tran 50p 118n 0 0.5n
  meas tran fall1 when v(p1)=0.9 fall=1 td=40n
  meas tran fall2 when v(p2)=0.9 fall=1 td=90n
  meas tran fall1e when v(p1e)=0.9 fall=1 td=40n
  meas tran fall2e when v(p2e)=0.9 fall=1 td=90n
  let lead1 = (fall1 - fall1e) * 1e9
  let lead2 = (fall2 - fall2e) * 1e9
  let early_lead = min(lead1, lead2)
  let early_lead_max = max(lead1, lead2)
  echo "early_lead_ns = $&early_lead"
  echo "early_lead_max_ns = $&early_lead_max"
  quit
end
save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(ps_odd) v(psb_odd) v(pse_odd) v(pa_odd) v(pab_odd) v(swap_odd)
+ v(ps_even) v(pse_even) v(pa_even) v(swap_even) v(xodd.swapb) v(xeven.swapb)
tran 50p 1000n

* while rst is high each stage holds its sampling phase, whatever the clock does
let reset_errors = 0
foreach instant 8n 28n
  foreach node ps_odd pse_odd ps_even pse_even
    meas tran level find v($node) at=$instant
    let reset_errors = reset_errors + (level lt 0.9)
  end
  foreach node pa_odd pa_even
    meas tran level find v($node) at=$instant
    let reset_errors = reset_errors + (level gt 0.9)
  end
end
echo "reset_state_errors = $&reset_errors"

* non-overlap and width of the generator's phases
meas tran fall1 when v(p1)=0.9 fall=1 td=300n
meas tran rise2 when v(p2)=0.9 rise=1 td=300n
meas tran fall2 when v(p2)=0.9 fall=1 td=400n
meas tran rise1 when v(p1)=0.9 rise=1 td=400n
meas tran fall1e when v(p1e)=0.9 fall=1 td=300n
meas tran fall2e when v(p2e)=0.9 fall=1 td=400n
meas tran rise1e when v(p1e)=0.9 rise=1 td=400n
meas tran rise2e when v(p2e)=0.9 rise=1 td=300n
let gap12 = (rise2 - fall1) * 1e9
let gap21 = (rise1 - fall2) * 1e9
let lead1 = (fall1 - fall1e) * 1e9
let lead2 = (fall2 - fall2e) * 1e9
let skew1 = abs(rise1e - rise1) * 1e9
let skew2 = abs(rise2e - rise2) * 1e9
meas tran width1 trig v(p1) val=0.9 rise=1 td=400n targ v(p1) val=0.9 fall=1 td=400n
let nonoverlap = min(gap12, gap21)
let nonoverlap_max = max(gap12, gap21)
let early_lead = min(lead1, lead2)
let early_lead_max = max(lead1, lead2)
let early_rise_skew = max(skew1, skew2)
let width = width1 * 1e9
echo "nonoverlap_ns = $&nonoverlap"
echo "nonoverlap_max_ns = $&nonoverlap_max"
echo "early_lead_ns = $&early_lead"
echo "early_lead_max_ns = $&early_lead_max"
echo "early_rise_skew_ns = $&early_rise_skew"
echo "phase_width_ns = $&width"

* the same gap at the stage's own switches
meas tran stage_fall_s when v(ps_odd)=0.9 fall=1 td=100n
meas tran stage_rise_a when v(pa_odd)=0.9 rise=1 td=100n
let stage_gap = (stage_rise_a - stage_fall_s) * 1e9
echo "stage_nonoverlap_ns = $&stage_gap"

* 10 to 90 % edges at the stage outputs
let vlow = 0.1 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
set lo = "$&vlow"
set hi = "$&vhigh"
meas tran ps_rise trig v(ps_odd) val=$lo rise=1 td=300n targ v(ps_odd) val=$hi rise=1 td=300n
meas tran ps_fall trig v(ps_odd) val=$hi fall=1 td=300n targ v(ps_odd) val=$lo fall=1 td=300n
meas tran psb_rise trig v(psb_odd) val=$lo rise=1 td=300n targ v(psb_odd) val=$hi rise=1 td=300n
meas tran psb_fall trig v(psb_odd) val=$hi fall=1 td=300n targ v(psb_odd) val=$lo fall=1 td=300n
meas tran pa_rise trig v(pa_odd) val=$lo rise=1 td=300n targ v(pa_odd) val=$hi rise=1 td=300n
meas tran pab_fall trig v(pab_odd) val=$hi fall=1 td=300n targ v(pab_odd) val=$lo fall=1 td=300n
meas tran pse_rise trig v(pse_odd) val=$lo rise=1 td=300n targ v(pse_odd) val=$hi rise=1 td=300n
let edge = max(max(max(ps_rise, ps_fall), max(psb_rise, psb_fall)), max(max(pa_rise, pab_fall), pse_rise)) * 1e9
echo "edge_ns = $&edge"

* select settled before the next phase rises, at each of the four swaps
meas tran select_odd_on when v(xodd.swapb)=0.9 fall=1
meas tran next_odd_on when v(p1)=0.9 rise=1 td=300n
meas tran select_even_on when v(xeven.swapb)=0.9 fall=1
meas tran next_even_on when v(p2)=0.9 rise=1 td=350n
meas tran select_odd_off when v(xodd.swapb)=0.9 rise=1 td=100n
meas tran next_odd_off when v(p2)=0.9 rise=1 td=650n
meas tran select_even_off when v(xeven.swapb)=0.9 rise=1 td=100n
meas tran next_even_off when v(p1)=0.9 rise=1 td=700n
let margin_on = min(next_odd_on - select_odd_on, next_even_on - select_even_on)
let margin_off = min(next_odd_off - select_odd_off, next_even_off - select_even_off)
let swap_margin = min(margin_on, margin_off) * 1e9
echo "swap_margin_ns = $&swap_margin"

* state in each half period, as a binary word, against the expected sequence
let weight = 1
let k = 0
let word_ps_odd = 0
let word_pse_odd = 0
let word_pa_odd = 0
let word_ps_even = 0
let word_pse_even = 0
let word_pa_even = 0
while k < 20
  let instant = 35e-9 + 50e-9 * k
  set at = "$&instant"
  meas tran level find v(ps_odd) at=$at
  let word_ps_odd = word_ps_odd + (level gt 0.9) * weight
  meas tran level find v(pse_odd) at=$at
  let word_pse_odd = word_pse_odd + (level gt 0.9) * weight
  meas tran level find v(pa_odd) at=$at
  let word_pa_odd = word_pa_odd + (level gt 0.9) * weight
  meas tran level find v(ps_even) at=$at
  let word_ps_even = word_ps_even + (level gt 0.9) * weight
  meas tran level find v(pse_even) at=$at
  let word_pse_even = word_pse_even + (level gt 0.9) * weight
  meas tran level find v(pa_even) at=$at
  let word_pa_even = word_pa_even + (level gt 0.9) * weight
  let weight = weight * 2
  let k = k + 1
end
print word_ps_odd word_pse_odd word_pa_odd word_ps_even word_pse_even word_pa_even
* rst falls in the even stage's amplify phase, so that stage stays in sampling until its own
* sampling phase comes round
let errors = (word_ps_odd ne 346773) + (word_pse_odd ne 346773) + (word_pa_odd ne 701802)
let errors = errors + (word_ps_even ne 693547) + (word_pse_even ne 693547) + (word_pa_even ne 355028)

* a glitch shows as an extra rising crossing, at 20 % or at 80 % of the supply
let count = length(v(ps_odd))
let last = count - 1
let edges_low = 0
let edges_high = 0
foreach node ps_odd pse_odd pa_odd ps_even pse_even pa_even
  let above = v($node) gt 0.36
  let step = above[1,$&last] - above[0,$&last - 1]
  let rises = mean(step gt 0.5) * last
  let edges_low = edges_low + rises
  let above = v($node) gt 1.44
  let step = above[1,$&last] - above[0,$&last - 1]
  let rises = mean(step gt 0.5) * last
  let edges_high = edges_high + rises
end
print edges_low edges_high
* 53 rises, since the hold from power-up takes the first rise of ps and pse in both stages and of
* pa in the even stage
let errors = errors + abs(edges_low - 53) + abs(edges_high - 53)
echo "swap_errors = $&errors"
.endc
.end
