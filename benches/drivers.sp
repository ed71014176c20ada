drivers: rise-to-fall skew and crossing level of the switch drive, array as the load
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
* Rising edges at 2.5 ns + k * 10 ns; tap[0] toggles every cycle 0.4 ns after
* a rising edge, the other taps hold half the units on each side.
vclk clksrc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
vtap0 tapsrc0 0 pulse(0 {vdd} 2.9n 100p 100p 9.9n 20n)
rtap0 tapsrc0 tap0 100
vteven tapeven 0 {vdd}
vtodd tapodd 0 0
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

xdrivers vdd 0 clk tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 fts_drivers
xbias vdd 0 iref
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
+ settle vbp vbc ibtia fts_bias
xarray vdd vbp vbc dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sump sumn fts_array

.option klu
.control
save v(clk) v(dp0) v(dn0)
* A 10 ps step reads the skew within 0.02 ps of a 2 ps step in a quarter of the time.
tran 10p 62.5n
let half = vdd_value / 2
meas tran clk_fall when v(clk)=$&half fall=5
meas tran clk_next when v(clk)=$&half fall=6
meas tran on_p when v(dp0)=$&half fall=LAST
meas tran on_n when v(dn0)=$&half fall=LAST
meas tran cross_p find v(dp0) when v(dp0)=v(dn0) cross=LAST
let delay_p = on_p - clk_fall
let delay_n = on_n - clk_next
let skew = 1e12 * abs(delay_p - delay_n)
echo "skew_ps = $&skew"
let delay = 1e12 * delay_p
echo "switch_delay_ps = $&delay"
let cross = 1e3 * cross_p
echo "cross_mv = $&cross"
.endc
.end
