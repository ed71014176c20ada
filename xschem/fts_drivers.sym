v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibrz dir=in}
L 7 -100 0 -80 0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=tap[15:0] dir=in}
L 7 -100 20 -80 20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=dp[15:0] dir=out}
L 7 80 -20 100 -20 {}
B 5 97.5 17.5 102.5 22.5 {name=dn[15:0] dir=out}
L 7 80 20 100 20 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
T {clk} -75 -27 0 0 0.15 0.15 {}
T {ibrz} -75 -7 0 0 0.15 0.15 {}
T {tap[15:0]} -75 13 0 0 0.15 0.15 {}
T {dp[15:0]} 35 -27 0 0 0.15 0.15 {}
T {dn[15:0]} 35 13 0 0 0.15 0.15 {}
