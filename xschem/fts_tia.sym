v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 7 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
L 7 -100 -40 -80 -40 {}
T {vss} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sump dir=in}
L 7 -100 -20 -80 -20 {}
T {sump} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sumn dir=in}
L 7 -100 0 -80 0 {}
T {sumn} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
L 7 -100 20 -80 20 {}
T {vcm} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibtia dir=inout}
L 7 -100 40 -80 40 {}
T {ibtia} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 7 100 -20 80 -20 {}
T {outp} 40 -26 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 7 100 20 80 20 {}
T {outn} 40 14 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
