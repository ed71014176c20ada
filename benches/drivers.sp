drivers: return-to-both-on pulse, its margins to the latches and the skew of the switch drive, array as the load
.include ../build/xschem/fts_drivers.spice
.csparam vdd_value = {vdd}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vtrimhi trimhi 0 {vdd}
.param tcode = 31
.include trim_code.sp
rsettle trimhi settle 1k
vtiab ibtia 0 1.2

* CLOCK AND DATA
* Falling clock edges at 7.55 ns + m * 10 ns. Every tap toggles every cycle
* 0.4 ns after a rising edge, even taps against odd, so half the units stay on
* each side.
vclk clksrc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
vteven tapeven 0 pulse(0 {vdd} 2.9n 100p 100p 9.9n 20n)
vtodd tapodd 0 pulse({vdd} 0 2.9n 100p 100p 9.9n 20n)
rtap0 tapeven tap0 100
rtap1 tapodd tap1 100
rtap2 tapeven tap2 100
rtap3 tapodd tap3 100
rtap4 tapeven tap4 100
rtap5 tapodd tap5 100
rtap6 tapeven tap6 100
rtap7 tapodd tap7 100
rtap8 tapeven tap8 100
rtap9 tapodd tap9 100
rtap10 tapeven tap10 100
rtap11 tapodd tap11 100
rtap12 tapeven tap12 100
rtap13 tapodd tap13 100
rtap14 tapeven tap14 100
rtap15 tapodd tap15 100

* SUMMING NODES HELD AT THE TIA INPUT LEVEL
vsump sump 0 0.5
vsumn sumn 0 0.5

xdrivers vdd 0 clk ibrz tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 fts_drivers
xbias vdd 0 iref
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
+ settle vbp vbc ibtia ibrz fts_bias
xarray vdd vbp vbc dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sump sumn fts_array

.option klu
.control
save v(clk) v(xdrivers.rz) v(xdrivers.clkl) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5)
+ v(dp6) v(dn6) v(dp7) v(dn7) v(dp8) v(dn8) v(dp9) v(dn9) v(dp10) v(dn10) v(dp11) v(dn11)
+ v(dp12) v(dn12) v(dp13) v(dn13) v(dp14) v(dn14) v(dp15) v(dn15)
save v(xdrivers.pb[0]) v(xdrivers.pb[1]) v(xdrivers.pb[2]) v(xdrivers.pb[3]) v(xdrivers.pb[4]) v(xdrivers.pb[5])
+ v(xdrivers.pb[6]) v(xdrivers.pb[7]) v(xdrivers.pb[8]) v(xdrivers.pb[9]) v(xdrivers.pb[10]) v(xdrivers.pb[11])
+ v(xdrivers.pb[12]) v(xdrivers.pb[13]) v(xdrivers.pb[14]) v(xdrivers.pb[15])
save v(xdrivers.nb[0]) v(xdrivers.nb[1]) v(xdrivers.nb[2]) v(xdrivers.nb[3]) v(xdrivers.nb[4]) v(xdrivers.nb[5])
+ v(xdrivers.nb[6]) v(xdrivers.nb[7]) v(xdrivers.nb[8]) v(xdrivers.nb[9]) v(xdrivers.nb[10]) v(xdrivers.nb[11])
+ v(xdrivers.nb[12]) v(xdrivers.nb[13]) v(xdrivers.nb[14]) v(xdrivers.nb[15])
* A 10 ps step reads the skew within 0.02 ps of a 2 ps step in a quarter of the time.
tran 10p 62.5n
let half = vdd_value / 2
let low = 0.1 * vdd_value
let high = 0.9 * vdd_value

* PULSE AT FALLING EDGES A AND B
let edge_a = 47.55n
let edge_b = 57.55n
let lead = 1n
let td_a = edge_a - lead
let td_b = edge_b - lead
meas tran rz_up_a when v(xdrivers.rz)=$&half rise=1 td=$&td_a
meas tran rz_down_a when v(xdrivers.rz)=$&half fall=1 td=$&td_a
meas tran rz_up_b when v(xdrivers.rz)=$&half rise=1 td=$&td_b
meas tran rz_down_b when v(xdrivers.rz)=$&half fall=1 td=$&td_b

let skew_worst = 0
let start_worst = 1
let end_worst = 1
let both_on_least = 1

* EVEN TAPS: P ON AT EDGE A, N ON AT EDGE B
* At edge a pb rises and nb falls, at edge b the reverse.
foreach k 0 2 4 6 8 10 12 14
meas tran on_p when v(dp$k)=$&half fall=1 td=$&td_a
meas tran off_n when v(dn$k)=$&half rise=1 td=$&td_a
meas tran on_n when v(dn$k)=$&half fall=1 td=$&td_b
meas tran off_p when v(dp$k)=$&half rise=1 td=$&td_b
meas tran move_a1 when v(xdrivers.pb[$k])=$&low rise=1 td=$&td_a
meas tran move_a2 when v(xdrivers.nb[$k])=$&high fall=1 td=$&td_a
meas tran set_a1 when v(xdrivers.pb[$k])=$&high rise=1 td=$&td_a
meas tran set_a2 when v(xdrivers.nb[$k])=$&low fall=1 td=$&td_a
meas tran move_b1 when v(xdrivers.nb[$k])=$&low rise=1 td=$&td_b
meas tran move_b2 when v(xdrivers.pb[$k])=$&high fall=1 td=$&td_b
meas tran set_b1 when v(xdrivers.nb[$k])=$&high rise=1 td=$&td_b
meas tran set_b2 when v(xdrivers.pb[$k])=$&low fall=1 td=$&td_b
let skew_fall = abs((on_p - edge_a) - (on_n - edge_b))
let skew_rise = abs((off_n - edge_a) - (off_p - edge_b))
let skew_worst = max(skew_worst, max(skew_fall, skew_rise))
let both_on_least = min(both_on_least, min(off_n - on_p, off_p - on_n))
let start_worst = min(start_worst, min(min(move_a1, move_a2) - rz_up_a, min(move_b1, move_b2) - rz_up_b))
let end_worst = min(end_worst, min(rz_down_a - max(set_a1, set_a2), rz_down_b - max(set_b1, set_b2)))
if $k = 0
  let delay = on_p - edge_a
end
end

* ODD TAPS: N ON AT EDGE A, P ON AT EDGE B
foreach k 1 3 5 7 9 11 13 15
meas tran on_n when v(dn$k)=$&half fall=1 td=$&td_a
meas tran off_p when v(dp$k)=$&half rise=1 td=$&td_a
meas tran on_p when v(dp$k)=$&half fall=1 td=$&td_b
meas tran off_n when v(dn$k)=$&half rise=1 td=$&td_b
meas tran move_a1 when v(xdrivers.nb[$k])=$&low rise=1 td=$&td_a
meas tran move_a2 when v(xdrivers.pb[$k])=$&high fall=1 td=$&td_a
meas tran set_a1 when v(xdrivers.nb[$k])=$&high rise=1 td=$&td_a
meas tran set_a2 when v(xdrivers.pb[$k])=$&low fall=1 td=$&td_a
meas tran move_b1 when v(xdrivers.pb[$k])=$&low rise=1 td=$&td_b
meas tran move_b2 when v(xdrivers.nb[$k])=$&high fall=1 td=$&td_b
meas tran set_b1 when v(xdrivers.pb[$k])=$&high rise=1 td=$&td_b
meas tran set_b2 when v(xdrivers.nb[$k])=$&low fall=1 td=$&td_b
let skew_fall = abs((on_n - edge_a) - (on_p - edge_b))
let skew_rise = abs((off_p - edge_a) - (off_n - edge_b))
let skew_worst = max(skew_worst, max(skew_fall, skew_rise))
let both_on_least = min(both_on_least, min(off_p - on_n, off_n - on_p))
let start_worst = min(start_worst, min(min(move_a1, move_a2) - rz_up_a, min(move_b1, move_b2) - rz_up_b))
let end_worst = min(end_worst, min(rz_down_a - max(set_a1, set_a2), rz_down_b - max(set_b1, set_b2)))
end

* LATCHES SHUT AFTER A RISING EDGE
* The tap register's outputs move after this edge, and must not reach an open latch.
let td_rise = 51.5n
meas tran clk_up when v(clk)=$&half rise=1 td=$&td_rise
meas tran latch_shut when v(xdrivers.clkl)=$&low fall=1 td=$&td_rise

* FIGURES
let t_rz = 1e9 * max(rz_down_a - rz_up_a, rz_down_b - rz_up_b)
let t_rz_least = 1e9 * min(rz_down_a - rz_up_a, rz_down_b - rz_up_b)
echo "t_rz_ns = $&t_rz"
echo "t_rz_least_ns = $&t_rz_least"
let both_on = 1e9 * both_on_least
echo "both_on_ns = $&both_on"
let start_margin = 1e12 * start_worst
echo "start_margin_ps = $&start_margin"
let end_margin = 1e12 * end_worst
echo "end_margin_ps = $&end_margin"
let skew = 1e12 * skew_worst
echo "skew_ps = $&skew"
let shut = 1e12 * (latch_shut - clk_up)
echo "latch_shut_ps = $&shut"
let delay_ps = 1e12 * delay
echo "switch_delay_ps = $&delay_ps"
.endc
.end
