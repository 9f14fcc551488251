v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 0 0 0 {name=C1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 40 -30 0 1 {name=l1 lab=vb}
C {lab_pin.sym} 40 30 0 1 {name=l2 lab=vss}
C {iopin.sym} 240 -140 0 0 {name=p1 lab=vb}
C {iopin.sym} 240 -100 0 0 {name=p2 lab=vss}
