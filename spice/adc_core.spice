* arapipecal converter core

.subckt adc_core vinp vinn clk rst vcm vrefp vrefn
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 ba bb
+ rm1 rm2 rm3 rm4 rm5 rm6 rm7 rm8 rm9 rm10
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ zero1 zero2 zero3 zero4 zero5 zero6 zero7 zero8 zero9 zero10
+ ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10
+ frc1 frc2 frc3 frc4 frc5 frc6 frc7 frc8 frc9 frc10
+ fval1 fval2 fval3 fval4 fval5 fval6 fval7 fval8 fval9 fval10
+ ringpar ringld zeroa refa frca fvala zerob refb frcb fvalb vdd vss

* shared blocks
xclock clk p1 p1e p2 p2e vdd vss clock_gen
xbias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iba ibb bias

* conversion stages
* Stage k+1 takes stage k-1's residue through its bypass while stage k is out, and its
* phase request comes from stage k.
xs1 vinp vinn o1p o1n b1 p1 p1e p2 p2e vss vss rst sw1
+ zero1 ref1 frc1 fval1 ib1 vcm vrefp vrefn vdd vss stage_s1
xs2 o1p o1n vinp vinn o2p o2n b2 p2 p2e p1 p1e rm1 sw1 rst sw2
+ rm1 zero2 ref2 frc2 fval2 ib2 vcm vrefp vrefn vdd vss stage_s2
xs3 o2p o2n o1p o1n o3p o3n b3 p1 p1e p2 p2e rm2 sw2 rst sw3
+ rm2 zero3 ref3 frc3 fval3 ib3 vcm vrefp vrefn vdd vss stage_unit
xs4 o3p o3n o2p o2n o4p o4n b4 p2 p2e p1 p1e rm3 sw3 rst sw4
+ rm3 zero4 ref4 frc4 fval4 ib4 vcm vrefp vrefn vdd vss stage_unit
xs5 o4p o4n o3p o3n o5p o5n b5 p1 p1e p2 p2e rm4 sw4 rst sw5
+ rm4 zero5 ref5 frc5 fval5 ib5 vcm vrefp vrefn vdd vss stage_unit
xs6 o5p o5n o4p o4n o6p o6n b6 p2 p2e p1 p1e rm5 sw5 rst sw6
+ rm5 zero6 ref6 frc6 fval6 ib6 vcm vrefp vrefn vdd vss stage_unit
xs7 o6p o6n o5p o5n o7p o7n b7 p1 p1e p2 p2e rm6 sw6 rst sw7
+ rm6 zero7 ref7 frc7 fval7 ib7 vcm vrefp vrefn vdd vss stage_unit
xs8 o7p o7n o6p o6n o8p o8n b8 p2 p2e p1 p1e rm7 sw7 rst sw8
+ rm7 zero8 ref8 frc8 fval8 ib8 vcm vrefp vrefn vdd vss stage_unit
xs9 o8p o8n o7p o7n o9p o9n b9 p1 p1e p2 p2e rm8 sw8 rst sw9
+ rm8 zero9 ref9 frc9 fval9 ib9 vcm vrefp vrefn vdd vss stage_unit
xs10 o9p o9n o8p o8n o10p o10n b10 p2 p2e p1 p1e rm9 sw9 rst sw10
+ rm9 zero10 ref10 frc10 fval10 ib10 vcm vrefp vrefn vdd vss stage_unit

* ring bus taps
xtap1 o1p o1n ringp ringn tap1 vdd vss tgate2
xtap2 o2p o2n ringp ringn tap2 vdd vss tgate2
xtap3 o3p o3n ringp ringn tap3 vdd vss tgate2
xtap4 o4p o4n ringp ringn tap4 vdd vss tgate2
xtap5 o5p o5n ringp ringn tap5 vdd vss tgate2
xtap6 o6p o6n ringp ringn tap6 vdd vss tgate2
xtap7 o7p o7n ringp ringn tap7 vdd vss tgate2
xtap8 o8p o8n ringp ringn tap8 vdd vss tgate2
xtap9 o9p o9n ringp ringn tap9 vdd vss tgate2
xtap10 o10p o10n ringp ringn tap10 vdd vss tgate2

* ring: spare A loads from the bus on ringld, otherwise takes spare B's residue
xsa obp obn ringp ringn oap oan ba p1 p1e p2 p2e ringpar vss rst swa
+ ringld zeroa refa frca fvala iba vcm vrefp vrefn vdd vss stage_unit
xsb oap oan vcm vcm obp obn bb p2 p2e p1 p1e ringpar vss rst swb
+ vss zerob refb frcb fvalb ibb vcm vrefp vrefn vdd vss stage_unit

* stage 10 drives only its comparator: a 10 fF differential mim keeps its OTA's phase margin
xcld10 o10p o10n sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* wire load estimates
cw_ringp ringp vss 60f
cw_ringn ringn vss 60f
cw_p1 p1 vss 100f
cw_p2 p2 vss 100f
cw_p1e p1e vss 100f
cw_p2e p2e vss 100f
.ends
