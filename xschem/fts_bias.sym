v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=in}
L 7 -100 40 -80 40 {}
T {iref} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim_on[62:0] dir=in}
L 7 -100 60 -80 60 {}
T {trim_on[62:0]} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=settle dir=in}
L 7 -100 80 -80 80 {}
T {settle} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
L 7 100 0 80 0 {}
T {vbp} 35 -6 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vbc dir=out}
L 7 100 20 80 20 {}
T {vbc} 35 14 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ibtia dir=inout}
L 7 100 40 80 40 {}
T {ibtia} 35 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=ibrz dir=inout}
L 7 100 60 80 60 {}
T {ibrz} 35 54 0 0 0.15 0.15 {}
T {@symname} -40 -50 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
