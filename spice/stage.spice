* arapipecal stages: one subcircuit a stage kind

* mdac_s1 holds the drawn capacitor array, so it is included here rather than listed as a cell,
* which would hide the array's layout
.include ../build/xschem/mdac_s1.spice

* The comparator reads a copy of the input that comparator_hold takes just after the top plates
* open, so that it decides on the MDAC's sample; it strobes when ps falls, after the top plates
* are isolated, so that its kickback cannot reach the sampled charge.

.subckt stage_s1 vinp vinn voutp voutn bit qs qse qa qae rm swin rst swap
+ zero ref frc fval ib vcm vrefp vrefn vdd vss
xphase qs qse qa qae rm swin rst swap ps psb pse pseb pa pab vdd vss phase_sel
xbootp vinp bsp bfp sin sinb vdd vss bootstrap_switch
xbootn vinn bsn bfn sin sinb vdd vss bootstrap_switch
xmdac bsp bfp bsn bfn voutp voutn xp xn ps psb pse pseb pa pab bit frc fval zero ref
+ vcm vrefp vrefn vdd vss sin sinb mdac_s1
xota xn xp voutp voutn vcm ps pa ib vdd vss ota_s1
xhold vinp vinn hp hn pse vdd vss comparator_hold
xcomp hp hn psb bit bitb vdd vss comparator

* wire load estimates between the cells; the drawn OTA, array and comparator carry their own
* extracted wiring, and mdac_s1 holds the estimate for the route from the array to the OTA
cw_outp voutp vss 30f
cw_outn voutn vss 30f
cw_bit bit vss 5f
cw_ps ps vss 20f
cw_pa pa vss 20f
.ends

* Stage 2 samples the converter input in bypass through its own bootstrapped switches, a
* half-size copy of stage 1's, while inmux selects only its comparator input, held as in stage 1.

.subckt stage_s2 vinp vinn vbypp vbypn voutp voutn bit qs qse qa qae rm swin rst swap
+ byp zero ref frc fval ib vcm vrefp vrefn vdd vss
xphase qs qse qa qae rm swin rst swap ps psb pse pseb pa pab vdd vss phase_sel
xmux vinp vinn vbypp vbypn selp seln byp vdd vss inmux
xbypp vbypp bsp bfp bin binb vdd vss bootstrap_bypass
xbypn vbypn bsn bfn bin binb vdd vss bootstrap_bypass
xmdac vinp vinn voutp voutn xp xn ps psb pse pseb pa pab bit frc fval zero ref
+ vcm vrefp vrefn vdd vss byp bsp bfp bsn bfn bin binb mdac_s2
xota xn xp voutp voutn vcm ps pa ib vdd vss ota_s2
xhold selp seln hp hn pse vdd vss comparator_hold
xcomp hp hn psb bit bitb vdd vss comparator

* wire load estimates
cw_outp voutp vss 20f
cw_outn voutn vss 20f
cw_selp selp vss 5f
cw_seln seln vss 5f
cw_xp xp vss 5f
cw_xn xn vss 5f
cw_bit bit vss 5f
cw_ps ps vss 15f
cw_pa pa vss 15f
.ends

.subckt stage_unit vinp vinn vbypp vbypn voutp voutn bit qs qse qa qae rm swin rst swap
+ byp zero ref frc fval ib vcm vrefp vrefn vdd vss
xphase qs qse qa qae rm swin rst swap ps psb pse pseb pa pab vdd vss phase_sel
xmux vinp vinn vbypp vbypn selp seln byp vdd vss inmux
xmdac selp seln voutp voutn xp xn ps psb pse pseb pa pab bit frc fval zero ref
+ vcm vrefp vrefn vdd vss mdac_unit
xota xn xp voutp voutn vcm ps pa ib vdd vss ota_unit
xcomp selp seln psb bit bitb vdd vss comparator

* wire load estimates
cw_outp voutp vss 15f
cw_outn voutn vss 15f
cw_selp selp vss 8f
cw_seln seln vss 8f
cw_xp xp vss 4f
cw_xn xn vss 4f
cw_bit bit vss 5f
cw_ps ps vss 10f
cw_pa pa vss 10f
.ends
