v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 660.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 120.0 0 0 0 {name=M2 W=16 L=1 nf=4 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0.0 -140 0 0 {name=M3 W=32 L=0.15 nf=8 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240.0 -140 0 0 {name=M4 W=32 L=0.15 nf=8 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 140 -30 140 -70 {lab=tail}
N 20 -110 20 -70 {lab=tail}
N 260 -110 260 -70 {lab=tail}
N 20 -70 260 -70 {lab=tail}
C {lab_wire.sym} 260 -70 0 1 {name=l1 lab=tail}
N 140 30 140 50 {lab=src}
N 140 50 160 50 {lab=src}
C {lab_pin.sym} 160 50 0 1 {name=l2 lab=src}
C {lab_pin.sym} 100 0 0 0 {name=l3 lab=vb2}
N 20 -170 20 -190 {lab=outp}
N 20 -190 40 -190 {lab=outp}
C {lab_pin.sym} 40 -190 0 1 {name=l4 lab=outp}
C {lab_pin.sym} -20 -140 0 0 {name=l5 lab=inp}
N 260 -170 260 -190 {lab=outn}
N 260 -190 280 -190 {lab=outn}
C {lab_pin.sym} 280 -190 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 220 -140 0 0 {name=l7 lab=inn}
C {aoi21.sym} 720 0 0 0 {name=Xgate}
C {lab_pin.sym} 640 -20 0 0 {name=l8 lab=previous_row}
C {lab_pin.sym} 640 0 0 0 {name=l9 lab=column}
C {lab_pin.sym} 640 20 0 0 {name=l10 lab=row}
C {lab_pin.sym} 800 0 0 1 {name=l11 lab=off}
C {lab_pin.sym} 720 -70 1 0 {name=l12 lab=vddd}
C {lab_pin.sym} 720 70 3 0 {name=l13 lab=vss}
C {inverter.sym} 1120 0 0 0 {name=Xinvert_0}
C {lab_pin.sym} 1040 0 0 0 {name=l14 lab=off}
C {lab_pin.sym} 1200 0 0 1 {name=l15 lab=on}
C {lab_pin.sym} 1120 -50 1 0 {name=l16 lab=vddd}
C {lab_pin.sym} 1120 50 3 0 {name=l17 lab=vss}
C {inverter.sym} 720 300 0 0 {name=Xinvert_1}
C {lab_pin.sym} 640 300 0 0 {name=l18 lab=off}
C {lab_pin.sym} 800 300 0 1 {name=l19 lab=on}
C {lab_pin.sym} 720 250 1 0 {name=l20 lab=vddd}
C {lab_pin.sym} 720 350 3 0 {name=l21 lab=vss}
C {driver.sym} 1120 300 0 0 {name=Xdriver}
C {lab_pin.sym} 1040 290 0 0 {name=l22 lab=on}
C {lab_pin.sym} 1040 310 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 1200 290 0 1 {name=l24 lab=inp}
C {lab_pin.sym} 1200 310 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 1120 240 1 0 {name=l26 lab=vddd}
C {lab_pin.sym} 1120 360 3 0 {name=l27 lab=vss}
C {opin.sym} 1360 -140 0 0 {name=p1 lab=outp}
C {opin.sym} 1360 -100 0 0 {name=p2 lab=outn}
C {iopin.sym} 1360 -60 0 0 {name=p3 lab=src}
C {ipin.sym} -160 -140 0 0 {name=p4 lab=vb2}
C {ipin.sym} -160 -100 0 0 {name=p5 lab=row}
C {ipin.sym} -160 -60 0 0 {name=p6 lab=previous_row}
C {ipin.sym} -160 -20 0 0 {name=p7 lab=column}
C {ipin.sym} -160 20 0 0 {name=p8 lab=clk}
C {iopin.sym} 1360 -20 0 0 {name=p9 lab=vddd}
C {iopin.sym} 1360 20 0 0 {name=p10 lab=vss}
