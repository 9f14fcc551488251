v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -70 {lab=dn}
N 20 -110 20 -70 {lab=dn}
N 20 -70 40 -70 {lab=dn}
C {lab_pin.sym} 40 -70 0 1 {name=l1 lab=dn}
N 20 30 20 50 {lab=vss}
N 20 50 40 50 {lab=vss}
C {lab_pin.sym} 40 50 0 1 {name=l2 lab=vss}
N -20 0 -60 0 {lab=d}
N -20 -140 -60 -140 {lab=d}
N -60 -140 -60 -70 {lab=d}
N -60 -70 -60 0 {lab=d}
N -60 -70 -80 -70 {lab=d}
C {lab_pin.sym} -80 -70 0 0 {name=l3 lab=d}
N 20 -170 20 -190 {lab=vddd}
N 20 -190 40 -190 {lab=vddd}
C {lab_pin.sym} 40 -190 0 1 {name=l4 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 280 0 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -140 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 300 -30 300 -70 {lab=q}
N 300 -110 300 -70 {lab=q}
N 300 -70 320 -70 {lab=q}
C {lab_pin.sym} 320 -70 0 1 {name=l5 lab=q}
N 300 30 300 50 {lab=vss}
N 300 50 320 50 {lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l6 lab=vss}
N 260 0 220 0 {lab=qn}
N 260 -140 220 -140 {lab=qn}
N 220 -140 220 -70 {lab=qn}
N 220 -70 220 0 {lab=qn}
N 220 -70 200 -70 {lab=qn}
C {lab_pin.sym} 200 -70 0 0 {name=l7 lab=qn}
N 300 -170 300 -190 {lab=vddd}
N 300 -190 320 -190 {lab=vddd}
C {lab_pin.sym} 320 -190 0 1 {name=l8 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 560 0 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -140 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 580 -30 580 -70 {lab=qn}
N 580 -110 580 -70 {lab=qn}
N 580 -70 600 -70 {lab=qn}
C {lab_pin.sym} 600 -70 0 1 {name=l9 lab=qn}
N 580 30 580 50 {lab=vss}
N 580 50 600 50 {lab=vss}
C {lab_pin.sym} 600 50 0 1 {name=l10 lab=vss}
N 540 0 500 0 {lab=q}
N 540 -140 500 -140 {lab=q}
N 500 -140 500 -70 {lab=q}
N 500 -70 500 0 {lab=q}
N 500 -70 480 -70 {lab=q}
C {lab_pin.sym} 480 -70 0 0 {name=l11 lab=q}
N 580 -170 580 -190 {lab=vddd}
N 580 -190 600 -190 {lab=vddd}
C {lab_pin.sym} 600 -190 0 1 {name=l12 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 840 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 860 -30 860 -50 {lab=q}
N 860 -50 880 -50 {lab=q}
C {lab_pin.sym} 880 -50 0 1 {name=l13 lab=q}
N 860 30 860 50 {lab=d}
N 860 50 880 50 {lab=d}
C {lab_pin.sym} 880 50 0 1 {name=l14 lab=d}
C {lab_pin.sym} 820 0 0 0 {name=l15 lab=clk}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1140 -30 1140 -50 {lab=qn}
N 1140 -50 1160 -50 {lab=qn}
C {lab_pin.sym} 1160 -50 0 1 {name=l16 lab=qn}
N 1140 30 1140 50 {lab=dn}
N 1140 50 1160 50 {lab=dn}
C {lab_pin.sym} 1160 50 0 1 {name=l17 lab=dn}
C {lab_pin.sym} 1100 0 0 0 {name=l18 lab=clk}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=d}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=clk}
C {opin.sym} 1440 -140 0 0 {name=p3 lab=q}
C {opin.sym} 1440 -100 0 0 {name=p4 lab=qn}
C {iopin.sym} 1440 -60 0 0 {name=p5 lab=vddd}
C {iopin.sym} 1440 -20 0 0 {name=p6 lab=vss}
