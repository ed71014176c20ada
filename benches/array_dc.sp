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
.include trim_sweep.sp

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

xbias vddb 0 iref
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
+ settle vbp vbc ibtia ibrz fts_bias
xrzbias ibrz ibrz vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TIA BIAS INPUT AS A DIODE-CONNECTED PMOS
xtia ibtia ibtia vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* HEADROOM REPLICAS
* Once the array is drawn its devices are renumbered, so the bench reads the
* tightest unit source and cascode from node voltages and takes Vdsat from a
* replica of each at the same terminal voltages and current density.
xrepsrc repsrcd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vrepsrcd repsrcd 0 1
xrepcas repcasd vbc repcass vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vrepcass repcass 0 1.3
vrepcasd repcasd 0 1

xarr vdd vbp vbc dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sump sumn fts_array

.control
* TOTAL CURRENT AT THE MIDDLE CODE, MEAN OF 31 AND 32
op
let itot31 = i(vsump) + i(vsumn)
set itot31 = "$&itot31"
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
let source_node = vector(16)
let cascode_node = vector(16)
let source_node[0] = v(xarr.a0)
let cascode_node[0] = v(xarr.c0)
let source_node[1] = v(xarr.a1)
let cascode_node[1] = v(xarr.c1)
let source_node[2] = v(xarr.a2)
let cascode_node[2] = v(xarr.c2)
let source_node[3] = v(xarr.a3)
let cascode_node[3] = v(xarr.c3)
let source_node[4] = v(xarr.a4)
let cascode_node[4] = v(xarr.c4)
let source_node[5] = v(xarr.a5)
let cascode_node[5] = v(xarr.c5)
let source_node[6] = v(xarr.a6)
let cascode_node[6] = v(xarr.c6)
let source_node[7] = v(xarr.a7)
let cascode_node[7] = v(xarr.c7)
let source_node[8] = v(xarr.a8)
let cascode_node[8] = v(xarr.c8)
let source_node[9] = v(xarr.a9)
let cascode_node[9] = v(xarr.c9)
let source_node[10] = v(xarr.a10)
let cascode_node[10] = v(xarr.c10)
let source_node[11] = v(xarr.a11)
let cascode_node[11] = v(xarr.c11)
let source_node[12] = v(xarr.a12)
let cascode_node[12] = v(xarr.c12)
let source_node[13] = v(xarr.a13)
let cascode_node[13] = v(xarr.c13)
let source_node[14] = v(xarr.a14)
let cascode_node[14] = v(xarr.c14)
let source_node[15] = v(xarr.a15)
let cascode_node[15] = v(xarr.c15)
let source_vds = v(vdd) - source_node
let cascode_vds = source_node - cascode_node
let worst_source = vecmax(source_node)
let worst_cascode = 0
let tightest = 10
let k = 0
while k < 16
  if cascode_vds[k] < tightest
    let tightest = cascode_vds[k]
    let worst_cascode = k
  end
  let k = k + 1
end
let cascode_source = source_node[worst_cascode]
let cascode_drain = cascode_node[worst_cascode]
let source_least = vecmin(source_vds)
set source_least = "$&source_least"
set cascode_least = "$&tightest"
set cascode_tap = "$&worst_cascode"
alter vrepsrcd dc = $&worst_source
alter vrepcass dc = $&cascode_source
alter vrepcasd dc = $&cascode_drain

* the replicas' own point; every vector above belongs to the previous plot
op
let source_mv = 1e3 * ($source_least - abs(@m.xrepsrc.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_mv = 1e3 * ($cascode_least - abs(@m.xrepcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vdsat_margin_mv = min(source_mv, cascode_mv)
echo "source_margin_mv = $&source_mv"
echo "cascode_margin_mv = $&cascode_mv"
echo "cascode_tightest_tap = $cascode_tap"
echo "vdsat_margin_mv = $&vdsat_margin_mv"
.endc
.end
