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
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
B 5 77.5 17.5 82.5 22.5 {name=src dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vb2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=data dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vddd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {outp} 55 -26 0 1 0.2 0.2 {}
T {outn} 55 -6 0 1 0.2 0.2 {}
T {src} 55 14 0 1 0.2 0.2 {}
T {vb2} -55 -26 0 0 0.2 0.2 {}
T {data} -55 -6 0 0 0.2 0.2 {}
T {clk} -55 14 0 0 0.2 0.2 {}
T {vddd} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -75 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.25 0.25 {}
