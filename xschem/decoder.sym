v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -290 60 -290 {}
L 4 60 -290 60 290 {}
L 4 60 290 -60 290 {}
L 4 -60 290 -60 -290 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 80 -260 60 -260 {}
L 4 80 -240 60 -240 {}
L 4 80 -220 60 -220 {}
L 4 80 -200 60 -200 {}
L 4 80 -180 60 -180 {}
L 4 80 -160 60 -160 {}
L 4 80 -140 60 -140 {}
L 4 80 -120 60 -120 {}
L 4 80 -100 60 -100 {}
L 4 80 -80 60 -80 {}
L 4 80 -60 60 -60 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
L 4 80 60 60 60 {}
L 4 80 80 60 80 {}
L 4 80 100 60 100 {}
L 4 80 120 60 120 {}
L 4 80 140 60 140 {}
L 4 80 160 60 160 {}
L 4 80 180 60 180 {}
L 4 80 200 60 200 {}
L 4 80 220 60 220 {}
L 4 80 240 60 240 {}
L 4 80 260 60 260 {}
L 4 0 -310 0 -290 {}
L 4 0 310 0 290 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=d9 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=d8 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=d7 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d6 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d5 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=d4 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=d3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=d2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=d1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=d0 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=clk dir=in}
B 5 77.5 -262.5 82.5 -257.5 {name=row0 dir=out}
B 5 77.5 -242.5 82.5 -237.5 {name=row1 dir=out}
B 5 77.5 -222.5 82.5 -217.5 {name=row2 dir=out}
B 5 77.5 -202.5 82.5 -197.5 {name=row3 dir=out}
B 5 77.5 -182.5 82.5 -177.5 {name=row4 dir=out}
B 5 77.5 -162.5 82.5 -157.5 {name=row5 dir=out}
B 5 77.5 -142.5 82.5 -137.5 {name=row6 dir=out}
B 5 77.5 -122.5 82.5 -117.5 {name=col0 dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=col1 dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=col2 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=col3 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=col4 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=col5 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=col6 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=bit0 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=bit1 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=bit2 dir=out}
B 5 77.5 77.5 82.5 82.5 {name=bit3 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=clk0 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=clk1 dir=out}
B 5 77.5 137.5 82.5 142.5 {name=clk2 dir=out}
B 5 77.5 157.5 82.5 162.5 {name=clk3 dir=out}
B 5 77.5 177.5 82.5 182.5 {name=clk4 dir=out}
B 5 77.5 197.5 82.5 202.5 {name=clk5 dir=out}
B 5 77.5 217.5 82.5 222.5 {name=clk6 dir=out}
B 5 77.5 237.5 82.5 242.5 {name=clk7 dir=out}
B 5 77.5 257.5 82.5 262.5 {name=clkb dir=out}
B 5 -2.5 -312.5 2.5 -307.5 {name=vddd dir=inout}
B 5 -2.5 307.5 2.5 312.5 {name=vss dir=inout}
T {d9} -55 -106 0 0 0.2 0.2 {}
T {d8} -55 -86 0 0 0.2 0.2 {}
T {d7} -55 -66 0 0 0.2 0.2 {}
T {d6} -55 -46 0 0 0.2 0.2 {}
T {d5} -55 -26 0 0 0.2 0.2 {}
T {d4} -55 -6 0 0 0.2 0.2 {}
T {d3} -55 14 0 0 0.2 0.2 {}
T {d2} -55 34 0 0 0.2 0.2 {}
T {d1} -55 54 0 0 0.2 0.2 {}
T {d0} -55 74 0 0 0.2 0.2 {}
T {clk} -55 94 0 0 0.2 0.2 {}
T {row0} 55 -266 0 1 0.2 0.2 {}
T {row1} 55 -246 0 1 0.2 0.2 {}
T {row2} 55 -226 0 1 0.2 0.2 {}
T {row3} 55 -206 0 1 0.2 0.2 {}
T {row4} 55 -186 0 1 0.2 0.2 {}
T {row5} 55 -166 0 1 0.2 0.2 {}
T {row6} 55 -146 0 1 0.2 0.2 {}
T {col0} 55 -126 0 1 0.2 0.2 {}
T {col1} 55 -106 0 1 0.2 0.2 {}
T {col2} 55 -86 0 1 0.2 0.2 {}
T {col3} 55 -66 0 1 0.2 0.2 {}
T {col4} 55 -46 0 1 0.2 0.2 {}
T {col5} 55 -26 0 1 0.2 0.2 {}
T {col6} 55 -6 0 1 0.2 0.2 {}
T {bit0} 55 14 0 1 0.2 0.2 {}
T {bit1} 55 34 0 1 0.2 0.2 {}
T {bit2} 55 54 0 1 0.2 0.2 {}
T {bit3} 55 74 0 1 0.2 0.2 {}
T {clk0} 55 94 0 1 0.2 0.2 {}
T {clk1} 55 114 0 1 0.2 0.2 {}
T {clk2} 55 134 0 1 0.2 0.2 {}
T {clk3} 55 154 0 1 0.2 0.2 {}
T {clk4} 55 174 0 1 0.2 0.2 {}
T {clk5} 55 194 0 1 0.2 0.2 {}
T {clk6} 55 214 0 1 0.2 0.2 {}
T {clk7} 55 234 0 1 0.2 0.2 {}
T {clkb} 55 254 0 1 0.2 0.2 {}
T {vddd} 0 -286 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 274 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -315 0 0 0.25 0.25 {}
T {@name} -60 315 0 0 0.25 0.25 {}
