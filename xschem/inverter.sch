v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -70 {lab=y}
N 20 -110 20 -70 {lab=y}
N 20 -70 40 -70 {lab=y}
C {lab_pin.sym} 40 -70 0 1 {name=l1 lab=y}
N 20 30 20 50 {lab=vss}
N 20 50 40 50 {lab=vss}
C {lab_pin.sym} 40 50 0 1 {name=l2 lab=vss}
N -20 0 -60 0 {lab=a}
N -20 -140 -60 -140 {lab=a}
N -60 -140 -60 -70 {lab=a}
N -60 -70 -60 0 {lab=a}
N -60 -70 -80 -70 {lab=a}
C {lab_pin.sym} -80 -70 0 0 {name=l3 lab=a}
N 20 -170 20 -190 {lab=vddd}
N 20 -190 40 -190 {lab=vddd}
C {lab_pin.sym} 40 -190 0 1 {name=l4 lab=vddd}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=a}
C {opin.sym} 320 -140 0 0 {name=p2 lab=y}
C {iopin.sym} 320 -100 0 0 {name=p3 lab=vddd}
C {iopin.sym} 320 -60 0 0 {name=p4 lab=vss}
