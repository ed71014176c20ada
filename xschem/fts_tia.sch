v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=sump}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=sumn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=ibtia}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=outn}
T {BIAS} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPB0 W=32 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l9 lab=ibtia}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l12 lab=ibtia}
T {ibtia diode, 10 uA from the bias block} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MPB1 W=32 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l13 lab=ibtia}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l16 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNB0 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l19 lab=nb}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l20 lab=vss}
T {FIRST STAGE} 500 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=MPT W=2560 L=1 nf=320 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l21 lab=ibtia}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l24 lab=tail}
T {low Vdsat, saturated up to v_icm = 0.8 V at slow} 540 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=MP1 W=768 L=1 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l25 lab=gp}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l28 lab=xp}
T {lvt pair, 345 uA and gm 3.7 mS each at tt, 100 C: its width and current, and the loads', halve the first stage's noise power} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=MP2 W=768 L=1 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l29 lab=gn}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l32 lab=xn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MN1P W=320 L=2 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l33 lab=xcm}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l35 lab=xp}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l36 lab=vss}
T {loads 320/2, gm 4.1 mS at tt, 100 C: the gate area keeps their flicker low, and the second stage mirrors them} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MN1N W=320 L=2 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l37 lab=xcm}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l39 lab=xn}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=R1P W=0.5 L=368 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l41 lab=xp}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l42 lab=xcm}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l43 lab=vss}
T {sets the first-stage common mode} 430 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -150 0 0 {name=R1N W=0.5 L=368 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l44 lab=xn}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l45 lab=xcm}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1P model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l47 lab=xp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l48 lab=xcm}
T {keeps the first stage a diode for common mode} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1N model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l49 lab=xn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l50 lab=xcm}
C {sky130_fd_pr/res_generic_m1.sym} 300 -600 0 0 {name=RBP W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l51 lab=sump}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l52 lab=gp}
T {metal links, opened by the stability bench for its loop probes} 330 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 300 -450 0 0 {name=RBN W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l53 lab=sumn}
C {devices/lab_pin.sym} 300 -420 0 0 {name=l54 lab=gn}
T {SECOND STAGE} 1000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=MP3P W=192 L=1 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l55 lab=pg}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l58 lab=outp}
T {CMFB can turn these fully off} 1040 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MP3N W=192 L=1 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l59 lab=pg}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l62 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -450 0 0 {name=MN2P W=96 L=1 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l63 lab=xp}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -450 0 0 {name=MN2N W=96 L=1 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l67 lab=xn}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CCP model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l71 lab=outp}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l72 lab=zp}
T {Miller, 20 pF for 2 x 3.7 mS of first-stage gm} 1030 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CCN model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l74 lab=zn}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 0 0 {name=RZP W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l75 lab=zp}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l76 lab=xp}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l77 lab=vss}
T {nulling resistor} 1030 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -150 0 0 {name=RZN W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l78 lab=zn}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l79 lab=xn}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l80 lab=vss}
T {CMFB} 1600 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=RSP W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l82 lab=cms}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l83 lab=vss}
T {output common-mode sense} 1630 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 0 0 {name=RSN W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l84 lab=outn}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l85 lab=cms}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -450 0 0 {name=MPC1 W=12 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l87 lab=cd}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l90 lab=cd}
T {mirror of the output loads} 1640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -450 0 0 {name=MPC2 W=12 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l91 lab=cd}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1820 -480 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1820 -420 0 0 {name=l94 lab=cmo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=MNC1 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l95 lab=cms}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l97 lab=cd}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l98 lab=ct}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -300 0 0 {name=MNC2 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l101 lab=cmo}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l102 lab=ct}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=MNCT W=20 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l103 lab=nb}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l105 lab=ct}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -450 0 0 {name=CMP model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -480 0 0 {name=l107 lab=cmo}
C {devices/lab_pin.sym} 2000 -420 0 0 {name=l108 lab=outp}
T {Miller for the common-mode loop} 2030 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=CMN model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l109 lab=cmo}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l110 lab=outn}
C {sky130_fd_pr/res_generic_m1.sym} 2000 -150 0 0 {name=RBC W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l111 lab=cmo}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=l112 lab=pg}
T {FEEDBACK} 2400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -600 0 0 {name=RFP W=2 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -630 0 0 {name=l113 lab=sump}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l114 lab=outn}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l115 lab=vss}
T {R_f 2.5 kohm} 2430 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -600 0 0 {name=RFN W=2 L=14.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=l116 lab=sumn}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=l117 lab=outp}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -450 0 0 {name=CFP model=cap_mim_m3_1 W=102.4 L=102.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -480 0 0 {name=l119 lab=sump}
C {devices/lab_pin.sym} 2400 -420 0 0 {name=l120 lab=outn}
T {C_f 21 pF, pole near 3 MHz} 2430 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -450 0 0 {name=CFN model=cap_mim_m3_1 W=102.4 L=102.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -480 0 0 {name=l121 lab=sumn}
C {devices/lab_pin.sym} 2600 -420 0 0 {name=l122 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=RCP W=2 L=9.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l123 lab=sump}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l125 lab=vss}
T {R_c = 0.68 R_f} 2430 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -300 0 0 {name=RCN W=2 L=9.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l126 lab=sumn}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 2900 -600 0 0 {name=Cw_outp m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 -630 0 0 {name=l129 lab=outp}
C {devices/lab_pin.sym} 2900 -570 0 0 {name=l130 lab=vss}
T {est. wire} 2920 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3050 -600 0 0 {name=Cw_outn m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3050 -630 0 0 {name=l131 lab=outn}
C {devices/lab_pin.sym} 3050 -570 0 0 {name=l132 lab=vss}
T {est. wire} 3070 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -600 0 0 {name=Cw_sump m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3200 -630 0 0 {name=l133 lab=sump}
C {devices/lab_pin.sym} 3200 -570 0 0 {name=l134 lab=vss}
T {est. wire} 3220 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3350 -600 0 0 {name=Cw_sumn m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3350 -630 0 0 {name=l135 lab=sumn}
C {devices/lab_pin.sym} 3350 -570 0 0 {name=l136 lab=vss}
T {est. wire} 3370 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 -400 0 0 {name=Cw_xp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 -430 0 0 {name=l137 lab=xp}
C {devices/lab_pin.sym} 2900 -370 0 0 {name=l138 lab=vss}
T {est. wire} 2920 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 3050 -400 0 0 {name=Cw_xn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3050 -430 0 0 {name=l139 lab=xn}
C {devices/lab_pin.sym} 3050 -370 0 0 {name=l140 lab=vss}
T {est. wire} 3070 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -400 0 0 {name=Cw_pg m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3200 -430 0 0 {name=l141 lab=pg}
C {devices/lab_pin.sym} 3200 -370 0 0 {name=l142 lab=vss}
T {est. wire} 3220 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 3350 -400 0 0 {name=Cw_cmo m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3350 -430 0 0 {name=l143 lab=cmo}
C {devices/lab_pin.sym} 3350 -370 0 0 {name=l144 lab=vss}
T {est. wire} 3370 -410 0 0 0.2 0.2 {}
