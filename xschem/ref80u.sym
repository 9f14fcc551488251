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
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trim0 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trim1 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=trim2 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=trim3 dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=iout dir=out}
B 5 77.5 7.5 82.5 12.5 {name=ibias dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {trim0} -55 -36 0 0 0.2 0.2 {}
T {trim1} -55 -16 0 0 0.2 0.2 {}
T {trim2} -55 4 0 0 0.2 0.2 {}
T {trim3} -55 24 0 0 0.2 0.2 {}
T {iout} 55 -16 0 1 0.2 0.2 {}
T {ibias} 55 4 0 1 0.2 0.2 {}
T {vdda} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.25 0.25 {}
