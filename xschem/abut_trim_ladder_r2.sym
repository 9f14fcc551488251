v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
L 4 80 -70 60 -70 {}
L 4 80 -50 60 -50 {}
L 4 -80 -150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 80 50 60 50 {}
L 4 80 70 60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
L 4 -80 150 -60 150 {}
L 4 0 200 0 180 {}
B 5 77.5 -72.5 82.5 -67.5 {name=top_0 dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=bottom_0 dir=inout}
B 5 -82.5 -152.5 -77.5 -147.5 {name=trim_n0_0 dir=in}
B 5 -82.5 -132.5 -77.5 -127.5 {name=trim_n1_0 dir=in}
B 5 -82.5 -112.5 -77.5 -107.5 {name=trim_n2_0 dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=trim_n3_0 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=top_1 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=bottom_1 dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=trim_n0_1 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=trim_n1_1 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trim_n2_1 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trim_n3_1 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=top_2 dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=bottom_2 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=trim_n0_2 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=trim_n1_2 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=trim_n2_2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=trim_n3_2 dir=in}
B 5 77.5 47.5 82.5 52.5 {name=top_3 dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=bottom_3 dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=trim_n0_3 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=trim_n1_3 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=trim_n2_3 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=trim_n3_3 dir=in}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {top_0} 55 -76 0 1 0.2 0.2 {}
T {bottom_0} 55 -56 0 1 0.2 0.2 {}
T {trim_n0_0} -55 -156 0 0 0.2 0.2 {}
T {trim_n1_0} -55 -136 0 0 0.2 0.2 {}
T {trim_n2_0} -55 -116 0 0 0.2 0.2 {}
T {trim_n3_0} -55 -96 0 0 0.2 0.2 {}
T {top_1} 55 -36 0 1 0.2 0.2 {}
T {bottom_1} 55 -16 0 1 0.2 0.2 {}
T {trim_n0_1} -55 -76 0 0 0.2 0.2 {}
T {trim_n1_1} -55 -56 0 0 0.2 0.2 {}
T {trim_n2_1} -55 -36 0 0 0.2 0.2 {}
T {trim_n3_1} -55 -16 0 0 0.2 0.2 {}
T {top_2} 55 4 0 1 0.2 0.2 {}
T {bottom_2} 55 24 0 1 0.2 0.2 {}
T {trim_n0_2} -55 4 0 0 0.2 0.2 {}
T {trim_n1_2} -55 24 0 0 0.2 0.2 {}
T {trim_n2_2} -55 44 0 0 0.2 0.2 {}
T {trim_n3_2} -55 64 0 0 0.2 0.2 {}
T {top_3} 55 44 0 1 0.2 0.2 {}
T {bottom_3} 55 64 0 1 0.2 0.2 {}
T {trim_n0_3} -55 84 0 0 0.2 0.2 {}
T {trim_n1_3} -55 104 0 0 0.2 0.2 {}
T {trim_n2_3} -55 124 0 0 0.2 0.2 {}
T {trim_n3_3} -55 144 0 0 0.2 0.2 {}
T {vss} 0 164 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -205 0 0 0.25 0.25 {}
T {@name} -60 205 0 0 0.25 0.25 {}
