trim: full scale at every trim code, bias and array into summing nodes held at the TIA input level
.include ../build/xschem/fts_bias.spice
.include ../build/xschem/fts_array.spice
.param vdd=1.8

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}  $ bias block alone, for its power
iref vddb irefin 10u
rref vddb irefin 10meg
rirf irefin iref 1k
vsettle settlein 0 0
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

* SUMMING NODES HELD AT THE TIA INPUT LEVEL
* The full scale is I_tot * R_f, and R_f does not change with the code, so the
* current ratio is the full-scale ratio. With the TIA in the loop every DC point
* converges only through gmin stepping, which costs two minutes a sweep.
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
xarr vdd vbp vbc dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sump sumn fts_array

.control
save i(vsump) i(vsumn)
dc vcode 0 63 1
let fs = i(vsump) + i(vsumn)
let mid = (fs[31] + fs[32]) / 2
let down_pct = 100 * (mid - fs[0]) / mid
let up_pct = 100 * (fs[63] - mid) / mid
let steps = 100 * (fs[1,63] - fs[0,62]) / mid
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
echo "down_pct = $&down_pct"
echo "up_pct = $&up_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"

* HEADROOM AT BOTH ENDS OF THE RANGE
alter vcode dc = 0
op
let margin = vector(4)
let margin[0] = abs(@m.xbias.xmbase.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmbase.msky130_fd_pr__nfet_01v8[vdsat])
let margin[1] = abs(@m.xbias.xmrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[2] = abs(@m.xbias.xmtia.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmtia.msky130_fd_pr__nfet_01v8[vdsat])
let margin[3] = abs(@m.xbias.xmvs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmvs.msky130_fd_pr__nfet_01v8[vdsat])
let worst = vecmin(margin)
set worst0 = "$&worst"
alter vcode dc = 63
op
let margin = vector(6)
let margin[0] = abs(@m.xbias.xmbase.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmbase.msky130_fd_pr__nfet_01v8[vdsat])
let margin[1] = abs(@m.xbias.xmrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[2] = abs(@m.xbias.xmtia.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmtia.msky130_fd_pr__nfet_01v8[vdsat])
let margin[3] = abs(@m.xbias.xmvs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmvs.msky130_fd_pr__nfet_01v8[vdsat])
let margin[4] = abs(@m.xbias.xmu0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmu0.msky130_fd_pr__nfet_01v8[vdsat])
let margin[5] = abs(@m.xbias.xmu62.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmu62.msky130_fd_pr__nfet_01v8[vdsat])
let worst = vecmin(margin)
set worst63 = "$&worst"
let both = vector(2)
let both[0] = $worst0
let both[1] = $worst63
let vdsat_margin_mv = 1e3 * vecmin(both)
echo "vdsat_margin_mv = $&vdsat_margin_mv"

* FILTER POLE WITH SETTLE LOW, CHANNEL CONDUCTANCE ONLY
alter vcode dc = 31
alter vsettle dc = 0
op
let gvbp = @m.xbias.xmfvbp.msky130_fd_pr__nfet_01v8[gds] + @m.xbias.xmbvbp.msky130_fd_pr__nfet_01v8[gds]
let cvbp = abs(@m.xbias.xmkvbp.msky130_fd_pr__pfet_01v8_lvt[cgg])
let pole_hz = gvbp / (2 * 3.14159265 * cvbp)
echo "filter_pole_hz = $&pole_hz"
let cap_pf = 1e12 * cvbp
echo "filter_cap_pf = $&cap_pf"
.endc
.end
