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
B 5 77.5 -72.5 82.5 -67.5 {name=outp_0 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=outn_0 dir=out}
B 5 -82.5 -152.5 -77.5 -147.5 {name=inp_0 dir=in}
B 5 -82.5 -132.5 -77.5 -127.5 {name=inn_0 dir=in}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vb1_0 dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vb2_0 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp_1 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=outn_1 dir=out}
B 5 -82.5 -72.5 -77.5 -67.5 {name=inp_1 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inn_1 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vb1_1 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vb2_1 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=outp_2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=outn_2 dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=inp_2 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn_2 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=vb1_2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=vb2_2 dir=in}
B 5 77.5 47.5 82.5 52.5 {name=outp_3 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=outn_3 dir=out}
B 5 -82.5 87.5 -77.5 92.5 {name=inp_3 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=inn_3 dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=vb1_3 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=vb2_3 dir=in}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {outp_0} 55 -76 0 1 0.2 0.2 {}
T {outn_0} 55 -56 0 1 0.2 0.2 {}
T {inp_0} -55 -156 0 0 0.2 0.2 {}
T {inn_0} -55 -136 0 0 0.2 0.2 {}
T {vb1_0} -55 -116 0 0 0.2 0.2 {}
T {vb2_0} -55 -96 0 0 0.2 0.2 {}
T {outp_1} 55 -36 0 1 0.2 0.2 {}
T {outn_1} 55 -16 0 1 0.2 0.2 {}
T {inp_1} -55 -76 0 0 0.2 0.2 {}
T {inn_1} -55 -56 0 0 0.2 0.2 {}
T {vb1_1} -55 -36 0 0 0.2 0.2 {}
T {vb2_1} -55 -16 0 0 0.2 0.2 {}
T {outp_2} 55 4 0 1 0.2 0.2 {}
T {outn_2} 55 24 0 1 0.2 0.2 {}
T {inp_2} -55 4 0 0 0.2 0.2 {}
T {inn_2} -55 24 0 0 0.2 0.2 {}
T {vb1_2} -55 44 0 0 0.2 0.2 {}
T {vb2_2} -55 64 0 0 0.2 0.2 {}
T {outp_3} 55 44 0 1 0.2 0.2 {}
T {outn_3} 55 64 0 1 0.2 0.2 {}
T {inp_3} -55 84 0 0 0.2 0.2 {}
T {inn_3} -55 104 0 0 0.2 0.2 {}
T {vb1_3} -55 124 0 0 0.2 0.2 {}
T {vb2_3} -55 144 0 0 0.2 0.2 {}
T {vss} 0 164 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -205 0 0 0.25 0.25 {}
T {@name} -60 205 0 0 0.25 0.25 {}
