.subckt fts_dac vdd vss iref settle clk
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vcm outp outn

xbias vdd vss iref
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
+ settle vbp vbc ibtia ibrz fts_bias

xdrivers vdd vss clk ibrz
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 fts_drivers

xarray vdd vbp vbc
+ dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sump sumn fts_array

xtia vdd vss sump sumn vcm ibtia outp outn fts_tia

* BLOCK-TO-BLOCK WIRING, ESTIMATED
cw_vbp vbp vss 30f
cw_vbc vbc vss 30f
cw_sump sump vss 40f
cw_sumn sumn vss 40f
cw_ibtia ibtia vss 20f
cw_ibrz ibrz vss 20f

.ends
