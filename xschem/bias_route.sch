v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -140 0 0 {name=p1 lab=vb}
C {iopin.sym} 40 -100 0 0 {name=p2 lab=vss}
