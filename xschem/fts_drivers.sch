v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RETURN-TO-BOTH-ON PULSE} -1400 -920 0 0 0.3 0.3 {}
T {rz is high from the falling clock edge until cz, charged by 6 x ibrz, reaches the trip of MTP/MTN} -1400 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -780 0 0 {name=MZD W=2 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1320 -780 0 0 {name=l1 lab=ibrz}
C {devices/lab_pin.sym} -1280 -810 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -1280 -780 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -1280 -750 0 1 {name=l4 lab=ibrz}
T {diode for the 10 uA that fts_bias sinks} -1360 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -780 0 0 {name=MZM W=16 L=0.5 nf=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -780 0 0 {name=l5 lab=ibrz}
C {devices/lab_pin.sym} -1080 -810 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -1080 -780 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -1080 -750 0 1 {name=l8 lab=x}
T {6 copies of MZD, about 60 uA, saturated up to x = 1.2 V at slow} -1160 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -620 0 0 {name=MZR W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -920 -620 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} -880 -650 0 1 {name=l10 lab=x}
C {devices/lab_pin.sym} -880 -620 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -880 -590 0 1 {name=l12 lab=vss}
T {holds cz empty while clk is high, against MZM} -960 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -700 0 0 {name=CZ model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -730 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} -700 -670 0 0 {name=l14 lab=vss}
T {about 35 fF: t_rz follows C/I times a trip that scales with vdd, which offsets the spread of C at slow and fast. 0.55 ns at tt leaves the transition term of the worst mismatch seed at slow under 1.5 fC} -760 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -780 0 0 {name=MTP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -780 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} -480 -810 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -480 -780 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -480 -750 0 1 {name=l18 lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} -500 -620 0 0 {name=MTN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -620 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} -480 -650 0 1 {name=l20 lab=xb}
C {devices/lab_pin.sym} -480 -620 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} -480 -590 0 1 {name=l22 lab=vss}
T {trip near vdd/2} -560 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -780 0 0 {name=MCKP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -780 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} -280 -810 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -280 -780 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -280 -750 0 1 {name=l26 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} -300 -620 0 0 {name=MCKN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -620 0 0 {name=l27 lab=clk}
C {devices/lab_pin.sym} -280 -650 0 1 {name=l28 lab=clkb}
C {devices/lab_pin.sym} -280 -620 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} -280 -590 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -780 0 0 {name=MNP1 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -780 0 0 {name=l31 lab=clkb}
C {devices/lab_pin.sym} -80 -810 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -80 -780 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -80 -750 0 1 {name=l34 lab=rzb}
C {sky130_fd_pr/pfet_01v8.sym} 100 -780 0 0 {name=MNP2 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -780 0 0 {name=l35 lab=xb}
C {devices/lab_pin.sym} 120 -810 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l38 lab=rzb}
C {sky130_fd_pr/nfet_01v8.sym} -100 -620 0 0 {name=MNN1 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -620 0 0 {name=l39 lab=clkb}
C {devices/lab_pin.sym} -80 -650 0 1 {name=l40 lab=rzb}
C {devices/lab_pin.sym} -80 -620 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} -80 -590 0 1 {name=l42 lab=nn}
C {sky130_fd_pr/nfet_01v8.sym} 100 -620 0 0 {name=MNN2 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -620 0 0 {name=l43 lab=xb}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l44 lab=nn}
C {devices/lab_pin.sym} 120 -620 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l46 lab=vss}
T {NAND: rzb is low while clk is low and x is below the trip} -160 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -780 0 0 {name=MRP W=8 L=0.15 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l47 lab=rzb}
C {devices/lab_pin.sym} 320 -810 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 320 -780 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l50 lab=rz}
C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=MRN W=4 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l51 lab=rzb}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l52 lab=rz}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l54 lab=vss}
T {rz drives 32 NOR inputs, about 200 fF} 240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -780 0 0 {name=MCDP W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l55 lab=clkb}
C {devices/lab_pin.sym} 520 -810 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 520 -780 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 520 -750 0 1 {name=l58 lab=clkd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -620 0 0 {name=MCDN W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -620 0 0 {name=l59 lab=clkb}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l60 lab=clkd}
C {devices/lab_pin.sym} 520 -620 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -860 0 0 {name=MLP1 W=16 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -860 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 720 -890 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 720 -860 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l66 lab=ln}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=MLP2 W=16 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l67 lab=clkd}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l68 lab=ln}
C {devices/lab_pin.sym} 720 -760 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l70 lab=clkl}
C {sky130_fd_pr/nfet_01v8.sym} 700 -620 0 0 {name=MLN1 W=6 L=0.15 nf=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l71 lab=clk}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l72 lab=clkl}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -620 0 0 {name=MLN2 W=3 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l75 lab=clkd}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l76 lab=clkl}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l78 lab=vss}
T {NOR: clkl opens the 16 latches two stages after clkb, like rz, so the pulse is up before a latch output moves, and shuts them straight from clk, before the tap register's outputs can arrive} 440 -540 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -700 0 0 {name=Cw_rz value=30f}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l79 lab=rz}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1000 -700 0 0 {name=Cw_clkl value=20f}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l81 lab=clkl}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1100 -700 0 0 {name=Cw_x value=5f}
C {devices/lab_pin.sym} 1100 -730 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 1100 -670 0 0 {name=l84 lab=vss}
T {est. wire: rz and clkl along 16 taps} 880 -620 0 0 0.2 0.2 {}
T {DATA INVERTER} -100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MDP[15:0] W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l85 lab=tap[15:0]}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l88 lab=tapb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MDN[15:0] W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l89 lab=tap[15:0]}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l90 lab=tapb[15:0]}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l92 lab=vss}
T {settles while the latch is shut} 40 -240 0 0 0.2 0.2 {}
T {LATCH, TRANSPARENT WHILE CLK IS LOW} 300 -420 0 0 0.3 0.3 {}
T {set and reset stacks beat the keeper 4 to 1, and the keeper pull-up sets how fast the other side rises} 300 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MSD[15:0] W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l93 lab=tap[15:0]}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l94 lab=qb[15:0]}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l96 lab=ns[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MSC[15:0] W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l97 lab=clkl}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l98 lab=ns[15:0]}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MRD[15:0] W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l101 lab=tapb[15:0]}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l102 lab=q[15:0]}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l104 lab=nr[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MRC[15:0] W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l105 lab=clkl}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l106 lab=nr[15:0]}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MKP1[15:0] W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l109 lab=q[15:0]}
C {devices/lab_pin.sym} 420 30 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 420 60 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 420 90 0 1 {name=l112 lab=qb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MKN1[15:0] W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 180 0 0 {name=l113 lab=q[15:0]}
C {devices/lab_pin.sym} 420 150 0 1 {name=l114 lab=qb[15:0]}
C {devices/lab_pin.sym} 420 180 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 420 210 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MKP2[15:0] W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=l117 lab=qb[15:0]}
C {devices/lab_pin.sym} 620 30 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 620 60 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 620 90 0 1 {name=l120 lab=q[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MKN2[15:0] W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 180 0 0 {name=l121 lab=qb[15:0]}
C {devices/lab_pin.sym} 620 150 0 1 {name=l122 lab=q[15:0]}
C {devices/lab_pin.sym} 620 180 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 620 210 0 1 {name=l124 lab=vss}
T {OUTPUT STAGES} 800 -420 0 0 0.3 0.3 {}
T {pb follows q and nb follows qb, each one inverter after the stack that pulls its input low} 800 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MAP1[15:0] W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l125 lab=qb[15:0]}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l128 lab=pb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MAN1[15:0] W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l129 lab=qb[15:0]}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l130 lab=pb[15:0]}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=MBP1[15:0] W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l133 lab=q[15:0]}
C {devices/lab_pin.sym} 920 30 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 920 60 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 920 90 0 1 {name=l136 lab=nb[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MBN1[15:0] W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 180 0 0 {name=l137 lab=q[15:0]}
C {devices/lab_pin.sym} 920 150 0 1 {name=l138 lab=nb[15:0]}
C {devices/lab_pin.sym} 920 180 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 920 210 0 1 {name=l140 lab=vss}
T {NOR: rz pulls both gates low, and the gate of the side that the bit turns off rises at its end} 1080 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -360 0 0 {name=MAP2[15:0] W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l141 lab=pb[15:0]}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l144 lab=pa[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -260 0 0 {name=MAP3[15:0] W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l145 lab=rz}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l146 lab=pa[15:0]}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l148 lab=dp[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=MAN2[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -140 0 0 {name=l149 lab=pb[15:0]}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l150 lab=dp[15:0]}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=MAN3[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -140 0 0 {name=l153 lab=rz}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l154 lab=dp[15:0]}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=MBP2[15:0] W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l157 lab=nb[15:0]}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l160 lab=na[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=MBP3[15:0] W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l161 lab=rz}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l162 lab=na[15:0]}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l164 lab=dn[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 280 0 0 {name=MBN2[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l165 lab=nb[15:0]}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l166 lab=dn[15:0]}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 280 0 0 {name=MBN3[15:0] W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l169 lab=rz}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l170 lab=dn[15:0]}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l172 lab=vss}
T {series pull-ups twice as wide, so a gate rises as fast as with one 1 um device} 1140 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -300 0 0 {name=Cw_dp[15:0] value=5f}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l173 lab=dp[15:0]}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 1500 60 0 0 {name=Cw_dn[15:0] value=5f}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l175 lab=dn[15:0]}
C {devices/lab_pin.sym} 1500 90 0 0 {name=l176 lab=vss}
T {est. wire to the switch pair} 1520 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1600 -540 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -1600 -510 0 0 {name=p4 lab=ibrz}
C {devices/ipin.sym} -1600 -480 0 0 {name=p5 lab=tap[15:0]}
C {devices/opin.sym} -1500 -540 0 0 {name=p6 lab=dp[15:0]}
C {devices/opin.sym} -1500 -510 0 0 {name=p7 lab=dn[15:0]}
