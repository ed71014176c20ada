v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTER} -600 -420 0 0 0.3 0.3 {}
T {one inverter drives the 32 latch clock gates} -600 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MCKP W=4 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l4 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} -500 -180 0 0 {name=MCKN W=2 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -180 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} -480 -210 0 1 {name=l6 lab=clkb}
C {devices/lab_pin.sym} -480 -180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -480 -150 0 1 {name=l8 lab=vss}
T {balanced edges, 32 gates of 0.5 um} -440 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 -120 0 0 {name=Cw_clkb value=20f}
C {devices/lab_pin.sym} -400 -150 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} -400 -90 0 0 {name=l10 lab=vss}
T {est. wire, clock spine over 16 taps} -380 -120 0 0 0.2 0.2 {}

T {DATA INVERTER} -100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MDP[15:0] W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=tap[15:0]}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l14 lab=tapb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MDN[15:0] W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l15 lab=tap[15:0]}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l16 lab=tapb[15:0]}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l18 lab=vss}
T {settles while the latch is shut} 40 -240 0 0 0.2 0.2 {}

T {LATCH, TRANSPARENT WHILE CLK IS LOW} 300 -420 0 0 0.3 0.3 {}
T {set and reset stacks beat the keeper 4 to 1} 300 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MSD[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=tap[15:0]}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l22 lab=qb[15:0]}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l24 lab=ns[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MSC[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l25 lab=clkb}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l26 lab=ns[15:0]}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MRD[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l31 lab=tapb[15:0]}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l32 lab=q[15:0]}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l34 lab=nr[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MRC[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l35 lab=clkb}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l36 lab=nr[15:0]}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l38 lab=vss}

T {KEEPER} 300 -60 0 0 0.3 0.3 {}
T {weak, so a set or reset flips it within 40 ps} 300 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MKP1[15:0] W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l41 lab=q[15:0]}
C {devices/lab_pin.sym} 420 30 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 420 60 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 90 0 1 {name=l44 lab=qb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MKN1[15:0] W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l45 lab=q[15:0]}
C {devices/lab_pin.sym} 420 150 0 1 {name=l46 lab=qb[15:0]}
C {devices/lab_pin.sym} 420 180 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 210 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MKP2[15:0] W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=l51 lab=qb[15:0]}
C {devices/lab_pin.sym} 620 30 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 620 60 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 620 90 0 1 {name=l54 lab=q[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MKN2[15:0] W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 180 0 0 {name=l55 lab=qb[15:0]}
C {devices/lab_pin.sym} 620 150 0 1 {name=l56 lab=q[15:0]}
C {devices/lab_pin.sym} 620 180 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 210 0 1 {name=l58 lab=vss}

T {OUTPUT BUFFERS} 800 -420 0 0 0.3 0.3 {}
T {dp follows qb and dn follows q, so the side being switched on falls first} 800 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MAP1[15:0] W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l61 lab=qb[15:0]}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l64 lab=pb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MAN1[15:0] W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l65 lab=qb[15:0]}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l66 lab=pb[15:0]}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MAP2[15:0] W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l71 lab=pb[15:0]}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l74 lab=dp[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MAN2[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l75 lab=pb[15:0]}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l76 lab=dp[15:0]}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l78 lab=vss}
T {pull-down 2.5x the pull-up, so dp and dn cross low} 1140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=MBP1[15:0] W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l81 lab=q[15:0]}
C {devices/lab_pin.sym} 920 30 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 920 60 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 920 90 0 1 {name=l84 lab=nb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MBN1[15:0] W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 0 {name=l85 lab=q[15:0]}
C {devices/lab_pin.sym} 920 150 0 1 {name=l86 lab=nb[15:0]}
C {devices/lab_pin.sym} 920 180 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 210 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=MBP2[15:0] W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l91 lab=nb[15:0]}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l94 lab=dn[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=MBN2[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l95 lab=nb[15:0]}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l96 lab=dn[15:0]}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l98 lab=vss}

C {devices/capa.sym} 1300 -300 0 0 {name=Cw_dp[15:0] value=5f}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l101 lab=dp[15:0]}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 1300 60 0 0 {name=Cw_dn[15:0] value=5f}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l103 lab=dn[15:0]}
C {devices/lab_pin.sym} 1300 90 0 0 {name=l104 lab=vss}
T {est. wire to the switch pair} 1320 -300 0 0 0.2 0.2 {}

C {devices/iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -540 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -700 -510 0 0 {name=p4 lab=tap[15:0]}
C {devices/opin.sym} -600 -540 0 0 {name=p5 lab=dp[15:0]}
C {devices/opin.sym} -600 -510 0 0 {name=p6 lab=dn[15:0]}
