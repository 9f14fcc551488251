v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
L 4 -60 -40 60 -40 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a dir=in}
B 5 77.5 -12.5 82.5 -7.5 {dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {@symname} -60 -65 0 0 0.25 0.25 {}
