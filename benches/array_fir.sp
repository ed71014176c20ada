array_fir: tap currents of fts_array one tap at a time, summing nodes held at 0.5 V
.param vdd=1.8

vdd vdd 0 {vdd}

* BIAS REFERENCE
* A cascoded unit carries 1 uA and sets vbp, and a unit diode at 1 uA sets vbc,
* so each unit sees its own Vsg minus the cascode's as drain headroom.
ibp vbp 0 1u
ibc vbc 0 1u
xrefu refs vbp vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrefc vbp vbc refs vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrefb vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* TAP SELECTION: sel = 1 steers the tap to sump, 0 to sumn
vsel0 sel0 0 0
bdp0 dpx0 0 v = {vdd} * (1 - v(sel0))
bdn0 dnx0 0 v = {vdd} * v(sel0)
rdp0 dpx0 dp0 1k
rdn0 dnx0 dn0 1k
vsel1 sel1 0 0
bdp1 dpx1 0 v = {vdd} * (1 - v(sel1))
bdn1 dnx1 0 v = {vdd} * v(sel1)
rdp1 dpx1 dp1 1k
rdn1 dnx1 dn1 1k
vsel2 sel2 0 0
bdp2 dpx2 0 v = {vdd} * (1 - v(sel2))
bdn2 dnx2 0 v = {vdd} * v(sel2)
rdp2 dpx2 dp2 1k
rdn2 dnx2 dn2 1k
vsel3 sel3 0 0
bdp3 dpx3 0 v = {vdd} * (1 - v(sel3))
bdn3 dnx3 0 v = {vdd} * v(sel3)
rdp3 dpx3 dp3 1k
rdn3 dnx3 dn3 1k
vsel4 sel4 0 0
bdp4 dpx4 0 v = {vdd} * (1 - v(sel4))
bdn4 dnx4 0 v = {vdd} * v(sel4)
rdp4 dpx4 dp4 1k
rdn4 dnx4 dn4 1k
vsel5 sel5 0 0
bdp5 dpx5 0 v = {vdd} * (1 - v(sel5))
bdn5 dnx5 0 v = {vdd} * v(sel5)
rdp5 dpx5 dp5 1k
rdn5 dnx5 dn5 1k
vsel6 sel6 0 0
bdp6 dpx6 0 v = {vdd} * (1 - v(sel6))
bdn6 dnx6 0 v = {vdd} * v(sel6)
rdp6 dpx6 dp6 1k
rdn6 dnx6 dn6 1k
vsel7 sel7 0 0
bdp7 dpx7 0 v = {vdd} * (1 - v(sel7))
bdn7 dnx7 0 v = {vdd} * v(sel7)
rdp7 dpx7 dp7 1k
rdn7 dnx7 dn7 1k
vsel8 sel8 0 0
bdp8 dpx8 0 v = {vdd} * (1 - v(sel8))
bdn8 dnx8 0 v = {vdd} * v(sel8)
rdp8 dpx8 dp8 1k
rdn8 dnx8 dn8 1k
vsel9 sel9 0 0
bdp9 dpx9 0 v = {vdd} * (1 - v(sel9))
bdn9 dnx9 0 v = {vdd} * v(sel9)
rdp9 dpx9 dp9 1k
rdn9 dnx9 dn9 1k
vsel10 sel10 0 0
bdp10 dpx10 0 v = {vdd} * (1 - v(sel10))
bdn10 dnx10 0 v = {vdd} * v(sel10)
rdp10 dpx10 dp10 1k
rdn10 dnx10 dn10 1k
vsel11 sel11 0 0
bdp11 dpx11 0 v = {vdd} * (1 - v(sel11))
bdn11 dnx11 0 v = {vdd} * v(sel11)
rdp11 dpx11 dp11 1k
rdn11 dnx11 dn11 1k
vsel12 sel12 0 0
bdp12 dpx12 0 v = {vdd} * (1 - v(sel12))
bdn12 dnx12 0 v = {vdd} * v(sel12)
rdp12 dpx12 dp12 1k
rdn12 dnx12 dn12 1k
vsel13 sel13 0 0
bdp13 dpx13 0 v = {vdd} * (1 - v(sel13))
bdn13 dnx13 0 v = {vdd} * v(sel13)
rdp13 dpx13 dp13 1k
rdn13 dnx13 dn13 1k
vsel14 sel14 0 0
bdp14 dpx14 0 v = {vdd} * (1 - v(sel14))
bdn14 dnx14 0 v = {vdd} * v(sel14)
rdp14 dpx14 dp14 1k
rdn14 dnx14 dn14 1k
vsel15 sel15 0 0
bdp15 dpx15 0 v = {vdd} * (1 - v(sel15))
bdn15 dnx15 0 v = {vdd} * v(sel15)
rdp15 dpx15 dp15 1k
rdn15 dnx15 dn15 1k

* SUMMING NODES HELD BY THE BENCH IN PLACE OF THE TIA
vsump sump 0 0.5
vsumn sumn 0 0.5

xdut vdd vbp vbc dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sump sumn fts_array

.control
* one tap at a time to sump, the rest to sumn
alter vsel0 dc = 1
op
let current = 1e6 * i(vsump)
set tap0 = "$&current"
alter vsel0 dc = 0
alter vsel1 dc = 1
op
let current = 1e6 * i(vsump)
set tap1 = "$&current"
alter vsel1 dc = 0
alter vsel2 dc = 1
op
let current = 1e6 * i(vsump)
set tap2 = "$&current"
alter vsel2 dc = 0
alter vsel3 dc = 1
op
let current = 1e6 * i(vsump)
set tap3 = "$&current"
alter vsel3 dc = 0
alter vsel4 dc = 1
op
let current = 1e6 * i(vsump)
set tap4 = "$&current"
alter vsel4 dc = 0
alter vsel5 dc = 1
op
let current = 1e6 * i(vsump)
set tap5 = "$&current"
alter vsel5 dc = 0
alter vsel6 dc = 1
op
let current = 1e6 * i(vsump)
set tap6 = "$&current"
alter vsel6 dc = 0
alter vsel7 dc = 1
op
let current = 1e6 * i(vsump)
set tap7 = "$&current"
alter vsel7 dc = 0
alter vsel8 dc = 1
op
let current = 1e6 * i(vsump)
set tap8 = "$&current"
alter vsel8 dc = 0
alter vsel9 dc = 1
op
let current = 1e6 * i(vsump)
set tap9 = "$&current"
alter vsel9 dc = 0
alter vsel10 dc = 1
op
let current = 1e6 * i(vsump)
set tap10 = "$&current"
alter vsel10 dc = 0
alter vsel11 dc = 1
op
let current = 1e6 * i(vsump)
set tap11 = "$&current"
alter vsel11 dc = 0
alter vsel12 dc = 1
op
let current = 1e6 * i(vsump)
set tap12 = "$&current"
alter vsel12 dc = 0
alter vsel13 dc = 1
op
let current = 1e6 * i(vsump)
set tap13 = "$&current"
alter vsel13 dc = 0
alter vsel14 dc = 1
op
let current = 1e6 * i(vsump)
set tap14 = "$&current"
alter vsel14 dc = 0
alter vsel15 dc = 1
op
let current = 1e6 * i(vsump)
set tap15 = "$&current"
alter vsel15 dc = 0
let vbp_v = v(vbp)
let vbc_v = v(vbc)
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
let tap_ua_0 = $tap0
let tap_ua_1 = $tap1
let tap_ua_2 = $tap2
let tap_ua_3 = $tap3
let tap_ua_4 = $tap4
let tap_ua_5 = $tap5
let tap_ua_6 = $tap6
let tap_ua_7 = $tap7
let tap_ua_8 = $tap8
let tap_ua_9 = $tap9
let tap_ua_10 = $tap10
let tap_ua_11 = $tap11
let tap_ua_12 = $tap12
let tap_ua_13 = $tap13
let tap_ua_14 = $tap14
let tap_ua_15 = $tap15
print tap_ua_0 tap_ua_1 tap_ua_2 tap_ua_3 tap_ua_4 tap_ua_5 tap_ua_6 tap_ua_7 tap_ua_8 tap_ua_9 tap_ua_10 tap_ua_11 tap_ua_12 tap_ua_13 tap_ua_14 tap_ua_15 > taps.txt
.endc
.end
