v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -400 -160 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=outp}
C {opin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vb1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vb2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=src}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vb2}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=src}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
