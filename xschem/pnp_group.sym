v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 0 60 0 40 {}
B 5 77.5 -12.5 82.5 -7.5 {name=e1 dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=e8 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {e1} 55 -16 0 1 0.2 0.2 {}
T {e8} 55 4 0 1 0.2 0.2 {}
T {vss} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -65 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
