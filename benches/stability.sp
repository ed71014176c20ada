fts_tia stability: differential and common-mode loop gain

.include ../build/xschem/fts_tia.spice

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias ibtia 0 10u
rbias ibtia 0 10meg
vref vcmref 0 0.9
rref vcmref vcm 10k

* ARRAY STAND-IN
varray vdda 0 {vdd}
iap vdda sump 136u
ian vdda sumn 136u
cap sump 0 2p
can sumn 0 2p

* LOADS
clp outp 0 10p
cln outn 0 10p

x1 vdd 0 sump sumn vcm ibtia outp outn fts_tia

* LOOP PROBES
* Each probe sits across a metal link of the cell, which is opened below.
* The voltage source drives the amplifier side, the current source the return side.
vdmp x1.gp sump dc 0 ac 1
vdmn x1.gn sumn dc 0 ac -1
idmp 0 sump dc 0 ac 0
idmn 0 sumn dc 0 ac 0
vcmp x1.pg x1.cmo dc 0 ac 1
icmp 0 x1.cmo dc 0 ac 0

.control
alter @r.x1.rbp[resistance] = 1e12
alter @r.x1.rbn[resistance] = 1e12
alter @r.x1.rbc[resistance] = 1e12
save vdd outp outn sump sumn x1.cmo vsup#branch vdmp#branch vdmn#branch vcmp#branch

* OPERATING POINT
op
let margin = 1
let margin = min(margin, abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp3n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp3n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmnct.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnct.msky130_fd_pr__nfet_01v8[vdsat]))
let vdsat_margin = 1000*margin
let power = -1e3*vsup#branch*v(vdd)
echo "vdsat_margin_mv = $&vdsat_margin"
echo "power_tia_mw = $&power"
let vout_cm = (v(outp) + v(outn))/2
echo "vout_cm_v = $&vout_cm"
let vsum = v(sump)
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
let v1 = (ac1.v(sump) - ac1.v(sumn))/2
let i1 = (ac1.vdmp#branch - ac1.vdmn#branch)/2
let v2 = (v(sump) - v(sumn))/2
let i2 = (vdmp#branch - vdmn#branch)/2
let tv = -v1/(v1 + 1)
let ti = -(i2 + 1)/i2
let tdm = (tv*ti - 1)/(tv + ti + 2)

let v1 = ac1.v(x1.cmo)
let i1 = ac1.vcmp#branch
let v2 = v(x1.cmo)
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
