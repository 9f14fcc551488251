v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -120 -150 -100 -150 {}
L 4 -120 -130 -100 -130 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 120 -70 100 -70 {}
L 4 120 -50 100 -50 {}
L 4 -60 -200 -60 -180 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 120 -30 100 -30 {}
L 4 120 -10 100 -10 {}
L 4 -20 -200 -20 -180 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 120 10 100 10 {}
L 4 120 30 100 30 {}
L 4 20 -200 20 -180 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 -120 130 -100 130 {}
L 4 -120 150 -100 150 {}
L 4 120 50 100 50 {}
L 4 120 70 100 70 {}
L 4 60 -200 60 -180 {}
L 4 0 200 0 180 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=trim0_0 dir=in}
B 5 -122.5 -132.5 -117.5 -127.5 {name=trim1_0 dir=in}
B 5 -122.5 -112.5 -117.5 -107.5 {name=trim2_0 dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=trim3_0 dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=iout_0 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=ibias_0 dir=out}
B 5 -62.5 -202.5 -57.5 -197.5 {name=vdda_0 dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=trim0_1 dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=trim1_1 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=trim2_1 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim3_1 dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=iout_1 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=ibias_1 dir=out}
B 5 -22.5 -202.5 -17.5 -197.5 {name=vdda_1 dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=trim0_2 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=trim1_2 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=trim2_2 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=trim3_2 dir=in}
B 5 117.5 7.5 122.5 12.5 {name=iout_2 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=ibias_2 dir=out}
B 5 17.5 -202.5 22.5 -197.5 {name=vdda_2 dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=trim0_3 dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=trim1_3 dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=trim2_3 dir=in}
B 5 -122.5 147.5 -117.5 152.5 {name=trim3_3 dir=in}
B 5 117.5 47.5 122.5 52.5 {name=iout_3 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=ibias_3 dir=out}
B 5 57.5 -202.5 62.5 -197.5 {name=vdda_3 dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {trim0_0} -95 -156 0 0 0.2 0.2 {}
T {trim1_0} -95 -136 0 0 0.2 0.2 {}
T {trim2_0} -95 -116 0 0 0.2 0.2 {}
T {trim3_0} -95 -96 0 0 0.2 0.2 {}
T {iout_0} 95 -76 0 1 0.2 0.2 {}
T {ibias_0} 95 -56 0 1 0.2 0.2 {}
T {vdda_0} -60 -176 0 0 0.2 0.2 {hcenter=true}
T {trim0_1} -95 -76 0 0 0.2 0.2 {}
T {trim1_1} -95 -56 0 0 0.2 0.2 {}
T {trim2_1} -95 -36 0 0 0.2 0.2 {}
T {trim3_1} -95 -16 0 0 0.2 0.2 {}
T {iout_1} 95 -36 0 1 0.2 0.2 {}
T {ibias_1} 95 -16 0 1 0.2 0.2 {}
T {vdda_1} -20 -176 0 0 0.2 0.2 {hcenter=true}
T {trim0_2} -95 4 0 0 0.2 0.2 {}
T {trim1_2} -95 24 0 0 0.2 0.2 {}
T {trim2_2} -95 44 0 0 0.2 0.2 {}
T {trim3_2} -95 64 0 0 0.2 0.2 {}
T {iout_2} 95 4 0 1 0.2 0.2 {}
T {ibias_2} 95 24 0 1 0.2 0.2 {}
T {vdda_2} 20 -176 0 0 0.2 0.2 {hcenter=true}
T {trim0_3} -95 84 0 0 0.2 0.2 {}
T {trim1_3} -95 104 0 0 0.2 0.2 {}
T {trim2_3} -95 124 0 0 0.2 0.2 {}
T {trim3_3} -95 144 0 0 0.2 0.2 {}
T {iout_3} 95 44 0 1 0.2 0.2 {}
T {ibias_3} 95 64 0 1 0.2 0.2 {}
T {vdda_3} 60 -176 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 164 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 -205 0 0 0.25 0.25 {}
T {@name} -100 205 0 0 0.25 0.25 {}
