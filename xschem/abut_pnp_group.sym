v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 80 -70 60 -70 {}
L 4 80 -50 60 -50 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
L 4 80 50 60 50 {}
L 4 80 70 60 70 {}
L 4 0 120 0 100 {}
B 5 77.5 -72.5 82.5 -67.5 {name=e1_0 dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=e8_0 dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=e1_1 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=e8_1 dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=e1_2 dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=e8_2 dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=e1_3 dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=e8_3 dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {e1_0} 55 -76 0 1 0.2 0.2 {}
T {e8_0} 55 -56 0 1 0.2 0.2 {}
T {e1_1} 55 -36 0 1 0.2 0.2 {}
T {e8_1} 55 -16 0 1 0.2 0.2 {}
T {e1_2} 55 4 0 1 0.2 0.2 {}
T {e8_2} 55 24 0 1 0.2 0.2 {}
T {e1_3} 55 44 0 1 0.2 0.2 {}
T {e8_3} 55 64 0 1 0.2 0.2 {}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.25 0.25 {}
