noise: whole DAC at static taps, balanced and near full scale, .noise estimate
.include ../spice/fts_dac.spice
.csparam vdd_value = {vdd}

* SUPPLY, REFERENCE AND COMMON MODE
vdd vdd 0 {vdd}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vcm vcmin 0 dc 0.9 ac 1
rcm vcmin vcm 1k

* TRIM AT MID CODE, SETTLE LOW AS IN SERVICE
.param tcode = 31
.include trim_code.sp
rsettle 0 settle 1k

* STATIC TAPS THROUGH THE TRANSPARENT LATCHES
* Balanced: taps 0 to 7 carry 138 of the 276 units. Near full scale: all but
* taps 6 and 1 (35 units off), so u = 0.746.
vclk clk 0 0
vtap15 tapsrc15 0 {vdd * 0}
rtap15 tapsrc15 tap15 100
vtap14 tapsrc14 0 {vdd * 0}
rtap14 tapsrc14 tap14 100
vtap13 tapsrc13 0 {vdd * 0}
rtap13 tapsrc13 tap13 100
vtap12 tapsrc12 0 {vdd * 0}
rtap12 tapsrc12 tap12 100
vtap11 tapsrc11 0 {vdd * 0}
rtap11 tapsrc11 tap11 100
vtap10 tapsrc10 0 {vdd * 0}
rtap10 tapsrc10 tap10 100
vtap9 tapsrc9 0 {vdd * 0}
rtap9 tapsrc9 tap9 100
vtap8 tapsrc8 0 {vdd * 0}
rtap8 tapsrc8 tap8 100
vtap7 tapsrc7 0 {vdd * 1}
rtap7 tapsrc7 tap7 100
vtap6 tapsrc6 0 {vdd * 1}
rtap6 tapsrc6 tap6 100
vtap5 tapsrc5 0 {vdd * 1}
rtap5 tapsrc5 tap5 100
vtap4 tapsrc4 0 {vdd * 1}
rtap4 tapsrc4 tap4 100
vtap3 tapsrc3 0 {vdd * 1}
rtap3 tapsrc3 tap3 100
vtap2 tapsrc2 0 {vdd * 1}
rtap2 tapsrc2 tap2 100
vtap1 tapsrc1 0 {vdd * 1}
rtap1 tapsrc1 tap1 100
vtap0 tapsrc0 0 {vdd * 1}
rtap0 tapsrc0 tap0 100

xdut vdd 0 iref settle clk
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vcm outp outn fts_dac
cloadp outp 0 10p
cloadn outn 0 10p

.control
noise v(outp,outn) vcm lin 390 1k 390k 1
setplot noise2
let out_uv = onoise_total * 1e6
echo "out_uv = $&out_uv"
print all > noise_balanced.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_balanced_spectrum.txt onoise_spectrum
setplot noise2
alter vtap1 dc = 0
alter vtap6 dc = 0
alter vtap8 dc = $&vdd_value
alter vtap9 dc = $&vdd_value
alter vtap10 dc = $&vdd_value
alter vtap11 dc = $&vdd_value
alter vtap12 dc = $&vdd_value
alter vtap13 dc = $&vdd_value
alter vtap14 dc = $&vdd_value
alter vtap15 dc = $&vdd_value
noise v(outp,outn) vcm lin 390 1k 390k 1
setplot noise4
let out_uv = onoise_total * 1e6
echo "out_uv = $&out_uv"
print all > noise_full.txt
.endc
.end
