array_dc: fts_bias and fts_array at DC, summing nodes held at 0.5 V
.include ../build/xschem/fts_bias.spice
.include ../build/xschem/fts_array.spice
.param vdd=1.8

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}  $ bias block alone, for its power
iref vddb irefin 10u
rref vddb irefin 10meg
rirf irefin iref 1k
vsettle settlein 0 {vdd}
rsettle settlein settle 1k

* TRIM CODE
vcode code 0 31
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

* EVEN TAPS TO SUMP, ODD TAPS TO SUMN
vtaplo taplo 0 0
vtaphi taphi 0 {vdd}
rdp0 taplo dp0 1k
rdn0 taphi dn0 1k
rdp1 taphi dp1 1k
rdn1 taplo dn1 1k
rdp2 taplo dp2 1k
rdn2 taphi dn2 1k
rdp3 taphi dp3 1k
rdn3 taplo dn3 1k
rdp4 taplo dp4 1k
rdn4 taphi dn4 1k
rdp5 taphi dp5 1k
rdn5 taplo dn5 1k
rdp6 taplo dp6 1k
rdn6 taphi dn6 1k
rdp7 taphi dp7 1k
rdn7 taplo dn7 1k
rdp8 taplo dp8 1k
rdn8 taphi dn8 1k
rdp9 taphi dp9 1k
rdn9 taplo dn9 1k
rdp10 taplo dp10 1k
rdn10 taphi dn10 1k
rdp11 taphi dp11 1k
rdn11 taplo dn11 1k
rdp12 taplo dp12 1k
rdn12 taphi dn12 1k
rdp13 taphi dp13 1k
rdn13 taplo dn13 1k
rdp14 taplo dp14 1k
rdn14 taphi dn14 1k
rdp15 taphi dp15 1k
rdn15 taplo dn15 1k

* SUMMING NODES HELD BY THE BENCH IN PLACE OF THE TIA
vsump sump 0 0.5
vsumn sumn 0 0.5

xbias vddb 0 iref trim5 trim4 trim3 trim2 trim1 trim0 settle vbp vbc ibtia fts_bias
* TIA BIAS INPUT AS A DIODE-CONNECTED PMOS
xtia ibtia ibtia vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xarr vdd vbp vbc dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sump sumn fts_array

.control
* TAP RATIOS AT CODE 31
op
let itot31 = i(vsump) + i(vsumn)
set itot31 = "$&itot31"
let ids = vector(16)
let ids[0] = abs(@m.xarr.xms0.msky130_fd_pr__pfet_01v8[id])
let ids[1] = abs(@m.xarr.xms1.msky130_fd_pr__pfet_01v8[id])
let ids[2] = abs(@m.xarr.xms2.msky130_fd_pr__pfet_01v8[id])
let ids[3] = abs(@m.xarr.xms3.msky130_fd_pr__pfet_01v8[id])
let ids[4] = abs(@m.xarr.xms4.msky130_fd_pr__pfet_01v8[id])
let ids[5] = abs(@m.xarr.xms5.msky130_fd_pr__pfet_01v8[id])
let ids[6] = abs(@m.xarr.xms6.msky130_fd_pr__pfet_01v8[id])
let ids[7] = abs(@m.xarr.xms7.msky130_fd_pr__pfet_01v8[id])
let ids[8] = abs(@m.xarr.xms8.msky130_fd_pr__pfet_01v8[id])
let ids[9] = abs(@m.xarr.xms9.msky130_fd_pr__pfet_01v8[id])
let ids[10] = abs(@m.xarr.xms10.msky130_fd_pr__pfet_01v8[id])
let ids[11] = abs(@m.xarr.xms11.msky130_fd_pr__pfet_01v8[id])
let ids[12] = abs(@m.xarr.xms12.msky130_fd_pr__pfet_01v8[id])
let ids[13] = abs(@m.xarr.xms13.msky130_fd_pr__pfet_01v8[id])
let ids[14] = abs(@m.xarr.xms14.msky130_fd_pr__pfet_01v8[id])
let ids[15] = abs(@m.xarr.xms15.msky130_fd_pr__pfet_01v8[id])
let weights = vector(16)
let weights[0] = 1
let weights[1] = 3
let weights[2] = 7
let weights[3] = 13
let weights[4] = 20
let weights[5] = 27
let weights[6] = 32
let weights[7] = 35
let weights[8] = 35
let weights[9] = 32
let weights[10] = 27
let weights[11] = 20
let weights[12] = 13
let weights[13] = 7
let weights[14] = 3
let weights[15] = 1
let tap_err = 100 * ((ids / mean(ids)) / (weights / mean(weights)) - 1)
let tap_err_max_pct = vecmax(abs(tap_err))
echo "tap_err_max_pct = $&tap_err_max_pct"

* TOTAL CURRENT AT THE MIDDLE CODE, MEAN OF 31 AND 32
alter vcode dc = 32
op
let itot_ua = 0.5e6 * ($itot31 + i(vsump) + i(vsumn))
echo "itot_ua = $&itot_ua"
let bias_power_mw = 1e3 * v(vddb) * (-i(vddb))
echo "bias_power_mw = $&bias_power_mw"
let ibtia_ua = 1e6 * abs(@m.xtia.msky130_fd_pr__pfet_01v8_lvt[id])
echo "ibtia_ua = $&ibtia_ua"

* HEADROOM AT CODE 63 WITH THE SUMMING NODES AT 0.53 V
alter vcode dc = 63
alter vsump dc = 0.53
alter vsumn dc = 0.53
op
let margin = vector(32)
let margin[0] = abs(@m.xarr.xms0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms0.msky130_fd_pr__pfet_01v8[vdsat])
let margin[1] = abs(@m.xarr.xms1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms1.msky130_fd_pr__pfet_01v8[vdsat])
let margin[2] = abs(@m.xarr.xms2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms2.msky130_fd_pr__pfet_01v8[vdsat])
let margin[3] = abs(@m.xarr.xms3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms3.msky130_fd_pr__pfet_01v8[vdsat])
let margin[4] = abs(@m.xarr.xms4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms4.msky130_fd_pr__pfet_01v8[vdsat])
let margin[5] = abs(@m.xarr.xms5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms5.msky130_fd_pr__pfet_01v8[vdsat])
let margin[6] = abs(@m.xarr.xms6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms6.msky130_fd_pr__pfet_01v8[vdsat])
let margin[7] = abs(@m.xarr.xms7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms7.msky130_fd_pr__pfet_01v8[vdsat])
let margin[8] = abs(@m.xarr.xms8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms8.msky130_fd_pr__pfet_01v8[vdsat])
let margin[9] = abs(@m.xarr.xms9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms9.msky130_fd_pr__pfet_01v8[vdsat])
let margin[10] = abs(@m.xarr.xms10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms10.msky130_fd_pr__pfet_01v8[vdsat])
let margin[11] = abs(@m.xarr.xms11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms11.msky130_fd_pr__pfet_01v8[vdsat])
let margin[12] = abs(@m.xarr.xms12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms12.msky130_fd_pr__pfet_01v8[vdsat])
let margin[13] = abs(@m.xarr.xms13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms13.msky130_fd_pr__pfet_01v8[vdsat])
let margin[14] = abs(@m.xarr.xms14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms14.msky130_fd_pr__pfet_01v8[vdsat])
let margin[15] = abs(@m.xarr.xms15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xarr.xms15.msky130_fd_pr__pfet_01v8[vdsat])
let margin[16] = abs(@m.xarr.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[17] = abs(@m.xarr.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[18] = abs(@m.xarr.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[19] = abs(@m.xarr.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[20] = abs(@m.xarr.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[21] = abs(@m.xarr.xmc5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[22] = abs(@m.xarr.xmc6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[23] = abs(@m.xarr.xmc7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[24] = abs(@m.xarr.xmc8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[25] = abs(@m.xarr.xmc9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[26] = abs(@m.xarr.xmc10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[27] = abs(@m.xarr.xmc11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[28] = abs(@m.xarr.xmc12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[29] = abs(@m.xarr.xmc13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[30] = abs(@m.xarr.xmc14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[31] = abs(@m.xarr.xmc15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmc15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_mv = 1e3 * vecmin(margin[0,15])
let cascode_mv = 1e3 * vecmin(margin[16,31])
let vdsat_margin_mv = 1e3 * vecmin(margin)
echo "source_margin_mv = $&source_mv"
echo "cascode_margin_mv = $&cascode_mv"
echo "vdsat_margin_mv = $&vdsat_margin_mv"
* the cascode isolates the switches, so their margin is printed for information only
let switch = vector(16)
let switch[0] = abs(@m.xarr.xmp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[1] = abs(@m.xarr.xmn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[2] = abs(@m.xarr.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[3] = abs(@m.xarr.xmn3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[4] = abs(@m.xarr.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[5] = abs(@m.xarr.xmn5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[6] = abs(@m.xarr.xmp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[7] = abs(@m.xarr.xmn7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[8] = abs(@m.xarr.xmp8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[9] = abs(@m.xarr.xmn9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[10] = abs(@m.xarr.xmp10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[11] = abs(@m.xarr.xmn11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[12] = abs(@m.xarr.xmp12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[13] = abs(@m.xarr.xmn13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[14] = abs(@m.xarr.xmp14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmp14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch[15] = abs(@m.xarr.xmn15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xarr.xmn15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch_margin_mv = 1e3 * vecmin(switch)
echo "switch_margin_mv = $&switch_margin_mv"
.endc
.end
