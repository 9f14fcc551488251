v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 200 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 120.0 0 0 0 {name=M1 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120.0 -140 0 0 {name=M2 W=1 L=1 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0.0 -280 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240.0 -280 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 140 -30 140 -70 {lab=src}
N 140 -110 140 -70 {lab=src}
C {lab_wire.sym} 140 -70 0 1 {name=l1 lab=src}
N 140 30 140 50 {lab=vss}
N 140 50 160 50 {lab=vss}
C {lab_pin.sym} 160 50 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 100 0 0 0 {name=l3 lab=vb1}
N 140 -170 140 -210 {lab=tail}
N 20 -250 20 -210 {lab=tail}
N 260 -250 260 -210 {lab=tail}
N 20 -210 260 -210 {lab=tail}
C {lab_wire.sym} 260 -210 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 100 -140 0 0 {name=l5 lab=vb2}
N 20 -310 20 -330 {lab=outp}
N 20 -330 40 -330 {lab=outp}
C {lab_pin.sym} 40 -330 0 1 {name=l6 lab=outp}
C {lab_pin.sym} -20 -280 0 0 {name=l7 lab=inp}
N 260 -310 260 -330 {lab=outn}
N 260 -330 280 -330 {lab=outn}
C {lab_pin.sym} 280 -330 0 1 {name=l8 lab=outn}
C {lab_pin.sym} 220 -280 0 0 {name=l9 lab=inn}
C {opin.sym} 560 -140 0 0 {name=p1 lab=outp}
C {opin.sym} 560 -100 0 0 {name=p2 lab=outn}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 -100 0 0 {name=p4 lab=inn}
C {ipin.sym} -160 -60 0 0 {name=p5 lab=vb1}
C {ipin.sym} -160 -20 0 0 {name=p6 lab=vb2}
C {iopin.sym} 560 -60 0 0 {name=p7 lab=vss}
