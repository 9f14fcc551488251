v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 0.0 -140 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 0 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -420 0 0 {name=MP1 W=1.05 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -420 0 0 {name=MP2 W=1.05 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0.0 -280 0 0 {name=MP3 W=1.05 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 20 -170 20 -210 {lab=y}
N 260 -30 260 -210 {lab=y}
N 20 -250 20 -210 {lab=y}
N 20 -210 260 -210 {lab=y}
N 260 -210 280 -210 {lab=y}
C {lab_pin.sym} 280 -210 0 1 {name=l1 lab=y}
N 20 -110 20 -70 {lab=mid}
N 20 -30 20 -70 {lab=mid}
C {lab_wire.sym} 20 -70 0 1 {name=l2 lab=mid}
N -20 -140 -60 -140 {lab=a1}
N -20 -420 -60 -420 {lab=a1}
N -60 -420 -60 -280 {lab=a1}
N -60 -280 -60 -140 {lab=a1}
N -60 -280 -80 -280 {lab=a1}
C {lab_pin.sym} -80 -280 0 0 {name=l3 lab=a1}
N 20 30 20 50 {lab=vss}
N 260 30 260 50 {lab=vss}
N 20 50 260 50 {lab=vss}
N 260 50 280 50 {lab=vss}
C {lab_pin.sym} 280 50 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=a2}
C {lab_pin.sym} 220 -420 0 0 {name=l6 lab=a2}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=b}
C {lab_pin.sym} -20 -280 0 0 {name=l8 lab=b}
N 20 -450 20 -470 {lab=vddd}
N 260 -450 260 -470 {lab=vddd}
N 20 -470 260 -470 {lab=vddd}
N 260 -470 280 -470 {lab=vddd}
C {lab_pin.sym} 280 -470 0 1 {name=l9 lab=vddd}
N 20 -390 20 -350 {lab=pmid}
N 260 -390 260 -350 {lab=pmid}
N 20 -310 20 -350 {lab=pmid}
N 20 -350 260 -350 {lab=pmid}
C {lab_wire.sym} 260 -350 0 1 {name=l10 lab=pmid}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=a1}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=a2}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=b}
C {opin.sym} 560 -140 0 0 {name=p4 lab=y}
C {iopin.sym} 560 -100 0 0 {name=p5 lab=vddd}
C {iopin.sym} 560 -60 0 0 {name=p6 lab=vss}
