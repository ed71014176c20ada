fts_tia headroom and common-mode recovery

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/fts_tia.spice

.param start = {vdd}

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

.ic v(outp)={start} v(outn)={start}

.control
save vdd outp outn sump sumn vsup#branch

* BALANCED STATE
op
let margin = 1
let margin = min(margin, abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmnct.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnct.msky130_fd_pr__nfet_01v8[vdsat]))
let vdsat_margin = 1000*margin
let power = -1e3*vsup#branch*v(vdd)
let vout_cm = (v(outp) + v(outn))/2
let vicm = (v(sump) + v(sumn))/2
echo "vdsat_margin_mv = $&vdsat_margin"
echo "power_tia_mw = $&power"
echo "vout_cm_v = $&vout_cm"
echo "vicm_v = $&vicm"

* FULL SCALE, u = 0.75
alter iap dc = 238u
alter ian dc = 34u
op
let margin = 1
let margin = min(margin, abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp3p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmp3n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp3n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.x1.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmn2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let fs_margin = 1000*margin
let vdiff = v(outp) - v(outn)
echo "vdsat_margin_fs_mv = $&fs_margin"
echo "vdiff_fs_v = $&vdiff"
alter iap dc = 136u
alter ian dc = 136u

* RECOVERY FROM BOTH OUTPUTS AT VDD
save outp outn sump sumn @m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 2u
let cm_error = 1000*abs((v(outp) + v(outn))/2 - 0.9)
let tail = 1000*(abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran cm_error_vdd_mv find cm_error at=2u
meas tran settle_vdd when cm_error=20 fall=last
meas tran tail_margin_min_mv min tail
let vicm = (v(sump) + v(sumn))/2
meas tran vicm_max_v max vicm
let settle_vdd_ns = settle_vdd*1e9
let start_vdd_v = v(outp)[0]
echo "start_vdd_v = $&start_vdd_v"
echo "settle_vdd_ns = $&settle_vdd_ns"

* RECOVERY FROM ZERO
alterparam start = 0
reset
save outp outn
tran 2n 2u
let cm_error = 1000*abs((v(outp) + v(outn))/2 - 0.9)
meas tran cm_error_zero_mv find cm_error at=2u
meas tran settle_zero when cm_error=20 fall=last
let settle_zero_ns = settle_zero*1e9
let start_zero_v = v(outp)[0]
echo "start_zero_v = $&start_zero_v"
echo "settle_zero_ns = $&settle_zero_ns"
.endc

.end
