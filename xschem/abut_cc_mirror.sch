v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -400 -160 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vb1_0}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vb2_0}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vb1_1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vb2_1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vb1_2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vb2_2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vb1_3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vb2_3}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {cc_mirror.sym} 0 60 0 0 {name=XX0}
C {lab_pin.sym} 80 40 0 1 {name=l1 lab=vb1_0}
C {lab_pin.sym} 80 60 0 1 {name=l2 lab=vb2_0}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=vss}
C {cc_mirror.sym} 400 60 0 0 {name=XX1}
C {lab_pin.sym} 480 40 0 1 {name=l4 lab=vb1_1}
C {lab_pin.sym} 480 60 0 1 {name=l5 lab=vb2_1}
C {lab_pin.sym} 480 80 0 1 {name=l6 lab=vss}
C {cc_mirror.sym} 800 60 0 0 {name=XX2}
C {lab_pin.sym} 880 40 0 1 {name=l7 lab=vb1_2}
C {lab_pin.sym} 880 60 0 1 {name=l8 lab=vb2_2}
C {lab_pin.sym} 880 80 0 1 {name=l9 lab=vss}
C {cc_mirror.sym} 1200 60 0 0 {name=XX3}
C {lab_pin.sym} 1280 40 0 1 {name=l10 lab=vb1_3}
C {lab_pin.sym} 1280 60 0 1 {name=l11 lab=vb2_3}
C {lab_pin.sym} 1280 80 0 1 {name=l12 lab=vss}
