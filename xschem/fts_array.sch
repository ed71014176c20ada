v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vbc}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=dp[15:0]}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=dn[15:0]}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=sump}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=sumn}
T {16 taps, newest bit on tap 0, weights 1 3 7 13 20 27 32 35 35 32 27 20 13 7 3 1} -200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS0 W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MC0 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l12 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 120 0 0 {name=l13 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 20 180 0 0 {name=l14 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 150 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 300 0 0 {name=MP0 W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 300 0 0 {name=l16 sig_type=std_logic lab=dp[0]}
C {devices/lab_pin.sym} -40 270 0 0 {name=l17 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} -40 330 0 0 {name=l18 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 300 0 0 {name=MN0 W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 300 0 0 {name=l20 sig_type=std_logic lab=dn[0]}
C {devices/lab_pin.sym} 100 270 0 0 {name=l21 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 100 330 0 0 {name=l22 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 100 300 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {tap 0, 1 unit} -40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MS1 W=12 L=8 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l26 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=MC1 W=3 L=0.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 0 {name=l28 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 320 120 0 0 {name=l29 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l30 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 320 150 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 300 0 0 {name=MP1 W=1.5 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 300 0 0 {name=l32 sig_type=std_logic lab=dp[1]}
C {devices/lab_pin.sym} 260 270 0 0 {name=l33 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 260 330 0 0 {name=l34 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 260 300 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 300 0 0 {name=MN1 W=1.5 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 300 0 0 {name=l36 sig_type=std_logic lab=dn[1]}
C {devices/lab_pin.sym} 400 270 0 0 {name=l37 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 400 330 0 0 {name=l38 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 400 300 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {tap 1, 3 units} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MS2 W=28 L=8 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l42 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=MC2 W=7 L=0.5 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l44 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 620 120 0 0 {name=l45 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l46 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 620 150 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 300 0 0 {name=MP2 W=3.5 L=0.35 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 300 0 0 {name=l48 sig_type=std_logic lab=dp[2]}
C {devices/lab_pin.sym} 560 270 0 0 {name=l49 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 560 330 0 0 {name=l50 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 560 300 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 300 0 0 {name=MN2 W=3.5 L=0.35 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 300 0 0 {name=l52 sig_type=std_logic lab=dn[2]}
C {devices/lab_pin.sym} 700 270 0 0 {name=l53 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 700 330 0 0 {name=l54 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 700 300 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {tap 2, 7 units} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MS3 W=52 L=8 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l58 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 920 0 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=MC3 W=13 L=0.5 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 150 0 0 {name=l60 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 920 120 0 0 {name=l61 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 920 180 0 0 {name=l62 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 920 150 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=MP3 W=6.5 L=0.35 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 300 0 0 {name=l64 sig_type=std_logic lab=dp[3]}
C {devices/lab_pin.sym} 860 270 0 0 {name=l65 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 860 330 0 0 {name=l66 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 860 300 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 300 0 0 {name=MN3 W=6.5 L=0.35 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 300 0 0 {name=l68 sig_type=std_logic lab=dn[3]}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l69 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l70 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {tap 3, 13 units} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MS4 W=80 L=8 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l74 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=MC4 W=20 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l76 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l77 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l78 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 300 0 0 {name=MP4 W=10 L=0.35 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l80 sig_type=std_logic lab=dp[4]}
C {devices/lab_pin.sym} 1160 270 0 0 {name=l81 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l82 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 300 0 0 {name=MN4 W=10 L=0.35 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l84 sig_type=std_logic lab=dn[4]}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l85 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l86 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {tap 4, 20 units} 1160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MS5 W=108 L=8 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l88 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l90 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 150 0 0 {name=MC5 W=27 L=0.5 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l92 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l93 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l94 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 300 0 0 {name=MP5 W=13.5 L=0.35 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l96 sig_type=std_logic lab=dp[5]}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l97 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l98 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 300 0 0 {name=MN5 W=13.5 L=0.35 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l100 sig_type=std_logic lab=dn[5]}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l101 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l102 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1600 300 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {tap 5, 27 units} 1460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MS6 W=128 L=8 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l106 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=MC6 W=32 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l108 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l109 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l110 sig_type=std_logic lab=c6}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 300 0 0 {name=MP6 W=16 L=0.35 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l112 sig_type=std_logic lab=dp[6]}
C {devices/lab_pin.sym} 1760 270 0 0 {name=l113 sig_type=std_logic lab=c6}
C {devices/lab_pin.sym} 1760 330 0 0 {name=l114 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1760 300 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 300 0 0 {name=MN6 W=16 L=0.35 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l116 sig_type=std_logic lab=dn[6]}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l117 sig_type=std_logic lab=c6}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l118 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {tap 6, 32 units} 1760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MS7 W=140 L=8 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l120 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l122 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MC7 W=35 L=0.5 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l124 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l125 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l126 sig_type=std_logic lab=c7}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 300 0 0 {name=MP7 W=17.5 L=0.35 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l128 sig_type=std_logic lab=dp[7]}
C {devices/lab_pin.sym} 2060 270 0 0 {name=l129 sig_type=std_logic lab=c7}
C {devices/lab_pin.sym} 2060 330 0 0 {name=l130 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 300 0 0 {name=MN7 W=17.5 L=0.35 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l132 sig_type=std_logic lab=dn[7]}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l133 sig_type=std_logic lab=c7}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l134 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 2200 300 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {tap 7, 35 units} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MS8 W=140 L=8 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l138 sig_type=std_logic lab=a8}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 150 0 0 {name=MC8 W=35 L=0.5 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l140 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l141 sig_type=std_logic lab=a8}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l142 sig_type=std_logic lab=c8}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 300 0 0 {name=MP8 W=17.5 L=0.35 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l144 sig_type=std_logic lab=dp[8]}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l145 sig_type=std_logic lab=c8}
C {devices/lab_pin.sym} 2360 330 0 0 {name=l146 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 300 0 0 {name=MN8 W=17.5 L=0.35 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l148 sig_type=std_logic lab=dn[8]}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l149 sig_type=std_logic lab=c8}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l150 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {tap 8, 35 units} 2360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MS9 W=128 L=8 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l152 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l154 sig_type=std_logic lab=a9}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 150 0 0 {name=MC9 W=32 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l156 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2720 120 0 0 {name=l157 sig_type=std_logic lab=a9}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l158 sig_type=std_logic lab=c9}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 300 0 0 {name=MP9 W=16 L=0.35 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l160 sig_type=std_logic lab=dp[9]}
C {devices/lab_pin.sym} 2660 270 0 0 {name=l161 sig_type=std_logic lab=c9}
C {devices/lab_pin.sym} 2660 330 0 0 {name=l162 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2660 300 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 300 0 0 {name=MN9 W=16 L=0.35 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 300 0 0 {name=l164 sig_type=std_logic lab=dn[9]}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l165 sig_type=std_logic lab=c9}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l166 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 2800 300 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {tap 9, 32 units} 2660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MS10 W=108 L=8 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l168 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l170 sig_type=std_logic lab=a10}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 150 0 0 {name=MC10 W=27 L=0.5 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l172 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l173 sig_type=std_logic lab=a10}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l174 sig_type=std_logic lab=c10}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 300 0 0 {name=MP10 W=13.5 L=0.35 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l176 sig_type=std_logic lab=dp[10]}
C {devices/lab_pin.sym} 2960 270 0 0 {name=l177 sig_type=std_logic lab=c10}
C {devices/lab_pin.sym} 2960 330 0 0 {name=l178 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 300 0 0 {name=MN10 W=13.5 L=0.35 nf=27 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3060 300 0 0 {name=l180 sig_type=std_logic lab=dn[10]}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l181 sig_type=std_logic lab=c10}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l182 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 3100 300 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {tap 10, 27 units} 2960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MS11 W=80 L=8 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l186 sig_type=std_logic lab=a11}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 150 0 0 {name=MC11 W=20 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l188 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 3320 120 0 0 {name=l189 sig_type=std_logic lab=a11}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l190 sig_type=std_logic lab=c11}
C {devices/lab_pin.sym} 3320 150 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 300 0 0 {name=MP11 W=10 L=0.35 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l192 sig_type=std_logic lab=dp[11]}
C {devices/lab_pin.sym} 3260 270 0 0 {name=l193 sig_type=std_logic lab=c11}
C {devices/lab_pin.sym} 3260 330 0 0 {name=l194 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 3260 300 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 300 0 0 {name=MN11 W=10 L=0.35 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 300 0 0 {name=l196 sig_type=std_logic lab=dn[11]}
C {devices/lab_pin.sym} 3400 270 0 0 {name=l197 sig_type=std_logic lab=c11}
C {devices/lab_pin.sym} 3400 330 0 0 {name=l198 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 3400 300 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {tap 11, 20 units} 3260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MS12 W=52 L=8 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l200 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l202 sig_type=std_logic lab=a12}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 150 0 0 {name=MC12 W=13 L=0.5 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l204 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l205 sig_type=std_logic lab=a12}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l206 sig_type=std_logic lab=c12}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3540 300 0 0 {name=MP12 W=6.5 L=0.35 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l208 sig_type=std_logic lab=dp[12]}
C {devices/lab_pin.sym} 3560 270 0 0 {name=l209 sig_type=std_logic lab=c12}
C {devices/lab_pin.sym} 3560 330 0 0 {name=l210 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 3560 300 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 300 0 0 {name=MN12 W=6.5 L=0.35 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3660 300 0 0 {name=l212 sig_type=std_logic lab=dn[12]}
C {devices/lab_pin.sym} 3700 270 0 0 {name=l213 sig_type=std_logic lab=c12}
C {devices/lab_pin.sym} 3700 330 0 0 {name=l214 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 3700 300 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {tap 12, 13 units} 3560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MS13 W=28 L=8 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l216 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l218 sig_type=std_logic lab=a13}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 150 0 0 {name=MC13 W=7 L=0.5 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l220 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 3920 120 0 0 {name=l221 sig_type=std_logic lab=a13}
C {devices/lab_pin.sym} 3920 180 0 0 {name=l222 sig_type=std_logic lab=c13}
C {devices/lab_pin.sym} 3920 150 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 300 0 0 {name=MP13 W=3.5 L=0.35 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 300 0 0 {name=l224 sig_type=std_logic lab=dp[13]}
C {devices/lab_pin.sym} 3860 270 0 0 {name=l225 sig_type=std_logic lab=c13}
C {devices/lab_pin.sym} 3860 330 0 0 {name=l226 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 3860 300 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3980 300 0 0 {name=MN13 W=3.5 L=0.35 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3960 300 0 0 {name=l228 sig_type=std_logic lab=dn[13]}
C {devices/lab_pin.sym} 4000 270 0 0 {name=l229 sig_type=std_logic lab=c13}
C {devices/lab_pin.sym} 4000 330 0 0 {name=l230 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 4000 300 0 0 {name=l231 sig_type=std_logic lab=vdd}
T {tap 13, 7 units} 3860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MS14 W=12 L=8 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l232 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l234 sig_type=std_logic lab=a14}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 150 0 0 {name=MC14 W=3 L=0.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4180 150 0 0 {name=l236 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 4220 120 0 0 {name=l237 sig_type=std_logic lab=a14}
C {devices/lab_pin.sym} 4220 180 0 0 {name=l238 sig_type=std_logic lab=c14}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4140 300 0 0 {name=MP14 W=1.5 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 300 0 0 {name=l240 sig_type=std_logic lab=dp[14]}
C {devices/lab_pin.sym} 4160 270 0 0 {name=l241 sig_type=std_logic lab=c14}
C {devices/lab_pin.sym} 4160 330 0 0 {name=l242 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 4160 300 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4280 300 0 0 {name=MN14 W=1.5 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4260 300 0 0 {name=l244 sig_type=std_logic lab=dn[14]}
C {devices/lab_pin.sym} 4300 270 0 0 {name=l245 sig_type=std_logic lab=c14}
C {devices/lab_pin.sym} 4300 330 0 0 {name=l246 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 4300 300 0 0 {name=l247 sig_type=std_logic lab=vdd}
T {tap 14, 3 units} 4160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MS15 W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l248 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4520 -30 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l250 sig_type=std_logic lab=a15}
C {devices/lab_pin.sym} 4520 0 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 150 0 0 {name=MC15 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4480 150 0 0 {name=l252 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 4520 120 0 0 {name=l253 sig_type=std_logic lab=a15}
C {devices/lab_pin.sym} 4520 180 0 0 {name=l254 sig_type=std_logic lab=c15}
C {devices/lab_pin.sym} 4520 150 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 300 0 0 {name=MP15 W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 300 0 0 {name=l256 sig_type=std_logic lab=dp[15]}
C {devices/lab_pin.sym} 4460 270 0 0 {name=l257 sig_type=std_logic lab=c15}
C {devices/lab_pin.sym} 4460 330 0 0 {name=l258 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 4460 300 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4580 300 0 0 {name=MN15 W=0.5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4560 300 0 0 {name=l260 sig_type=std_logic lab=dn[15]}
C {devices/lab_pin.sym} 4600 270 0 0 {name=l261 sig_type=std_logic lab=c15}
C {devices/lab_pin.sym} 4600 330 0 0 {name=l262 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 4600 300 0 0 {name=l263 sig_type=std_logic lab=vdd}
T {tap 15, 1 unit} 4460 -70 0 0 0.2 0.2 {}
T {unit source: one 4/8 finger per unit, about 0.8% sigma per unit} -360 -20 0 0 0.2 0.2 {}
T {lvt cascode: standard pfet leaves no gate voltage at slow} -360 130 0 0 0.2 0.2 {}
T {lvt switches: standard pfet needs 0.25 V more above the summing node} -360 280 0 0 0.2 0.2 {}
