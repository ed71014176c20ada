fts_tia stability: differential and common-mode loop gain, with the bias block and array at static taps
.include ../spice/fts_dac.spice

* SUPPLY, REFERENCE AND COMMON MODE
vsup vdd 0 {vdd}
iref vdd irefin 10u
rref vdd irefin 10meg
rirf irefin iref 1k
vref vcmref 0 0.9
rref2 vcmref vcm 10k

* TRIM AT MID CODE, SETTLE LOW AS IN SERVICE
vtrimhi trimhi 0 {vdd}
.param tcode = 31
.include trim_code.sp
rsettle 0 settle 1k

* STATIC TAPS, BALANCED
* The clock is held low, so the latches are transparent and each switch pair
* follows its tap. Even taps steer to sump, odd taps to sumn.
rclk 0 clk 1k
rtap15 trimhi tap15 1k
rtap14 0 tap14 1k
rtap13 trimhi tap13 1k
rtap12 0 tap12 1k
rtap11 trimhi tap11 1k
rtap10 0 tap10 1k
rtap9 trimhi tap9 1k
rtap8 0 tap8 1k
rtap7 trimhi tap7 1k
rtap6 0 tap6 1k
rtap5 trimhi tap5 1k
rtap4 0 tap4 1k
rtap3 trimhi tap3 1k
rtap2 0 tap2 1k
rtap1 trimhi tap1 1k
rtap0 0 tap0 1k

* LOADS
clp outp 0 10p
cln outn 0 10p

xdut vdd 0 iref settle clk
+ trim_on62 trim_on61 trim_on60 trim_on59 trim_on58 trim_on57 trim_on56 trim_on55 trim_on54 trim_on53 trim_on52 trim_on51 trim_on50 trim_on49 trim_on48 trim_on47 trim_on46 trim_on45 trim_on44 trim_on43 trim_on42
+ trim_on41 trim_on40 trim_on39 trim_on38 trim_on37 trim_on36 trim_on35 trim_on34 trim_on33 trim_on32 trim_on31 trim_on30 trim_on29 trim_on28 trim_on27 trim_on26 trim_on25 trim_on24 trim_on23 trim_on22 trim_on21
+ trim_on20 trim_on19 trim_on18 trim_on17 trim_on16 trim_on15 trim_on14 trim_on13 trim_on12 trim_on11 trim_on10 trim_on9 trim_on8 trim_on7 trim_on6 trim_on5 trim_on4 trim_on3 trim_on2 trim_on1 trim_on0
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vcm outp outn fts_dac

* LOOP PROBES
* Each probe sits across a metal link of the cell, which is opened below.
* The voltage source drives the amplifier side, the current source the return side.
vdmp xdut.xtia.gp xdut.sump dc 0 ac 1
vdmn xdut.xtia.gn xdut.sumn dc 0 ac -1
idmp 0 xdut.sump dc 0 ac 0
idmn 0 xdut.sumn dc 0 ac 0
vcmp xdut.xtia.pg xdut.xtia.cmo dc 0 ac 1
icmp 0 xdut.xtia.cmo dc 0 ac 0

.control
alter @r.xdut.xtia.rbp[resistance] = 1e12
alter @r.xdut.xtia.rbn[resistance] = 1e12
alter @r.xdut.xtia.rbc[resistance] = 1e12
save vdd outp outn xdut.sump xdut.sumn xdut.xtia.cmo vsup#branch vdmp#branch vdmn#branch vcmp#branch

* OPERATING POINT
op
let margin = 1
let margin = min(margin, abs(@m.xdut.xtia.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmp3n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmp3n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmn1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmn1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmn1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmn1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xtia.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xdut.xtia.xmnct.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtia.xmnct.msky130_fd_pr__nfet_01v8[vdsat]))
let vdsat_margin = 1000*margin
let power = -1e3*vsup#branch*v(vdd)
echo "vdsat_margin_mv = $&vdsat_margin"
echo "power_static_mw = $&power"
let vout_cm = (v(outp) + v(outn))/2
echo "vout_cm_v = $&vout_cm"
let vsum = v(xdut.sump)
echo "vsum_v = $&vsum"

* VOLTAGE INJECTION
ac dec 40 1k 1g

* CURRENT INJECTION
alter vdmp acmag = 0
alter vdmn acmag = 0
alter vcmp acmag = 0
alter idmp acmag = 1
alter idmn acmag = -1
alter icmp acmag = 1
ac dec 40 1k 1g

* TIAN LOOP GAIN, T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC for negative feedback
let v1 = (ac1.v(xdut.sump) - ac1.v(xdut.sumn))/2
let i1 = (ac1.vdmp#branch - ac1.vdmn#branch)/2
let v2 = (v(xdut.sump) - v(xdut.sumn))/2
let i2 = (vdmp#branch - vdmn#branch)/2
let tv = -v1/(v1 + 1)
let ti = -(i2 + 1)/i2
let tdm = (tv*ti - 1)/(tv + ti + 2)

let v1 = ac1.v(xdut.xtia.cmo)
let i1 = ac1.vcmp#branch
let v2 = v(xdut.xtia.cmo)
let i2 = vcmp#branch
let tv = -v1/(v1 + 1)
let ti = -(i2 + 1)/i2
let tcm = (tv*ti - 1)/(tv + ti + 2)

let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_dm when tdm_db=0 fall=1
meas ac ugf_cm when tcm_db=0 fall=1
meas ac ph_dm find tdm_ph at=$&ugf_dm
meas ac ph_cm find tcm_ph at=$&ugf_cm
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
let dc_dm = tdm_db[0]
let dc_cm = tcm_db[0]
let dc_dm_ph = tdm_ph[0]
let dc_cm_ph = tcm_ph[0]
let ugf_dm_mhz = ugf_dm/1e6
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "dc_gain_dm_db = $&dc_dm"
echo "dc_gain_cm_db = $&dc_cm"
echo "dc_phase_dm_deg = $&dc_dm_ph"
echo "dc_phase_cm_deg = $&dc_cm_ph"
.endc

.end
