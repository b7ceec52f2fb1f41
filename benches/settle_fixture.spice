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

* clock with the fourth amplify phase held 300 ns, so its end is the settled value, then five
* regular periods for the forced-bit cases
vclk_src clk_s 0 pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 105n 0 106n {vdd} 155n {vdd} 156n 0
+ 205n 0 206n {vdd} 255n {vdd} 256n 0 305n 0 306n {vdd} 355n {vdd} 356n 0 655n 0 656n {vdd} 705n {vdd} 706n 0
+ 755n 0 756n {vdd} 805n {vdd} 806n 0 855n 0 856n {vdd} 905n {vdd} 906n 0 955n 0 956n {vdd} 1005n {vdd} 1006n 0
+ 1055n 0 1056n {vdd} 1105n {vdd} 1106n 0 1155n 0 1156n {vdd})
rclk clk_s clk 50

* clock and phases, with the wire load of the whole core
xclock clk p1 p1e p2 p2e vdd 0 clock_gen
cwire1 p1 0 130f
cwire1e p1e 0 130f
cwire2 p2 0 130f
cwire2e p2e 0 130f
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 bias

* forced-bit cases after the held phase: zero input under s = +1 and s = -1, then the reference
* input under each
vfrc frc 0 pwl(0 0 759n 0 760n {vdd})
vzero zero 0 pwl(0 0 759n 0 760n {vdd} 959n {vdd} 960n 0)
vref refin 0 pwl(0 0 959n 0 960n {vdd})
vfval fval 0 pwl(0 0 759n 0 760n {vdd} 859n {vdd} 860n 0 959n 0 960n {vdd} 1059n {vdd} 1060n 0)

* input near full scale through 50 ohm: residue about 0.6 V differential
vin_p in_ps 0 1.195
vin_n in_ns 0 0.605
rinp in_ps inp 50
rinn in_ns inn 50
