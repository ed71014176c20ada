trim: full scale at every trim code, whole DAC at static taps
.include ../spice/fts_dac.spice
.csparam vdd_value = {vdd}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vcm vcmin 0 0.9
rcm vcmin vcm 1k
vsettle settle 0 0

* TRIM CODE FROM ONE SWEPT SOURCE
vcode code 0 0
btrim5 t5 0 v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
btrim4 t4 0 v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
btrim3 t3 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
btrim2 t2 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
btrim1 t1 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
btrim0 t0 0 v = {vdd} * (floor(v(code) / 1) - 2 * floor(v(code) / 2))
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* STATIC TAPS THROUGH THE TRANSPARENT LATCHES
vclk clk 0 0
vtap tapin 0 {vdd}
rtap tapin tapall 100
xdut vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 settle clk
+ tapall tapall tapall tapall tapall tapall tapall tapall tapall tapall tapall tapall tapall tapall tapall tapall
+ vcm outp outn fts_dac
cloadp outp 0 10p
cloadn outn 0 10p

.control
save v(outp) v(outn)
dc vcode 0 63 1
let up = v(outp) - v(outn)
alter vtap dc = 0
dc vcode 0 63 1
let fs = (dc1.up - (v(outp) - v(outn))) / 2
let mid = (fs[31] + fs[32]) / 2
let down = 100 * (mid - fs[0]) / mid
let upper = 100 * (fs[63] - mid) / mid
let steps = 100 * abs(fs[1,63] - fs[0,62]) / mid
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
echo "down_pct = $&down"
echo "up_pct = $&upper"
echo "step_max_pct = $&stepmax"
echo "step_min_pct = $&stepmin"
let fsmid = 1.5 * mid
echo "mid_fullscale_vpp = $&fsmid"
.endc
.end
