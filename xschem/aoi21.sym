v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 80 0 60 0 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=a2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vddd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {a1} -55 -26 0 0 0.2 0.2 {}
T {a2} -55 -6 0 0 0.2 0.2 {}
T {b} -55 14 0 0 0.2 0.2 {}
T {y} 55 -6 0 1 0.2 0.2 {}
T {vddd} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -75 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.25 0.25 {}
