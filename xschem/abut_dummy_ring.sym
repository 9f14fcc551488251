v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=drain_0 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=drain_1 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=drain_2 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=drain_3 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {drain_0} 55 -46 0 1 0.2 0.2 {}
T {drain_1} 55 -26 0 1 0.2 0.2 {}
T {drain_2} 55 -6 0 1 0.2 0.2 {}
T {drain_3} 55 14 0 1 0.2 0.2 {}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
