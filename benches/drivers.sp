drivers: rise-to-fall skew and crossing level of the switch drive, array as the load
.include ../build/xschem/fts_drivers.spice
.csparam vdd_value = {vdd}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vtrimhi trimhi 0 {vdd}
rtrim5 0 trim5 1k
rtrim4 trimhi trim4 1k
rtrim3 trimhi trim3 1k
rtrim2 trimhi trim2 1k
rtrim1 trimhi trim1 1k
rtrim0 trimhi trim0 1k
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
xbias vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 settle vbp vbc ibtia fts_bias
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
