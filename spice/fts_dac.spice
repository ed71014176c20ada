.subckt fts_dac vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 settle clk
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vcm outp outn

xbias vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 settle vbp vbc ibtia fts_bias

xdrivers vdd vss clk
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

.ends
