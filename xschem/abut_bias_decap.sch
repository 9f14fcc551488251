v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 580.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {bias_decap.sym} 200 0 0 0 {name=Xbias_decap_r0}
C {lab_pin.sym} 280 0 0 1 {name=l1 lab=vb_0}
C {lab_pin.sym} 200 50 3 0 {name=l2 lab=vss}
C {bias_decap.sym} 600 0 0 0 {name=Xbias_decap_mirror_x}
C {lab_pin.sym} 680 0 0 1 {name=l3 lab=vb_1}
C {lab_pin.sym} 600 50 3 0 {name=l4 lab=vss}
C {bias_decap.sym} 200 260 0 0 {name=Xbias_decap_mirror_y}
C {lab_pin.sym} 280 260 0 1 {name=l5 lab=vb_2}
C {lab_pin.sym} 200 310 3 0 {name=l6 lab=vss}
C {bias_decap.sym} 600 260 0 0 {name=Xbias_decap_r180}
C {lab_pin.sym} 680 260 0 1 {name=l7 lab=vb_3}
C {lab_pin.sym} 600 310 3 0 {name=l8 lab=vss}
C {iopin.sym} 840 -140 0 0 {name=p1 lab=vb_0}
C {iopin.sym} 840 -100 0 0 {name=p2 lab=vb_1}
C {iopin.sym} 840 -60 0 0 {name=p3 lab=vb_2}
C {iopin.sym} 840 -20 0 0 {name=p4 lab=vb_3}
C {iopin.sym} 840 20 0 0 {name=p5 lab=vss}
