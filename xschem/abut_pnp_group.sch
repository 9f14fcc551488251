v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 620.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {pnp_group.sym} 200 0 0 0 {name=Xpnp_group_r0}
C {lab_pin.sym} 280 -10 0 1 {name=l1 lab=e1_0}
C {lab_pin.sym} 280 10 0 1 {name=l2 lab=e8_0}
C {lab_pin.sym} 200 60 3 0 {name=l3 lab=vss}
C {pnp_group.sym} 600 0 0 0 {name=Xpnp_group_mirror_x}
C {lab_pin.sym} 680 -10 0 1 {name=l4 lab=e1_1}
C {lab_pin.sym} 680 10 0 1 {name=l5 lab=e8_1}
C {lab_pin.sym} 600 60 3 0 {name=l6 lab=vss}
C {pnp_group.sym} 200 280 0 0 {name=Xpnp_group_mirror_y}
C {lab_pin.sym} 280 270 0 1 {name=l7 lab=e1_2}
C {lab_pin.sym} 280 290 0 1 {name=l8 lab=e8_2}
C {lab_pin.sym} 200 340 3 0 {name=l9 lab=vss}
C {pnp_group.sym} 600 280 0 0 {name=Xpnp_group_r180}
C {lab_pin.sym} 680 270 0 1 {name=l10 lab=e1_3}
C {lab_pin.sym} 680 290 0 1 {name=l11 lab=e8_3}
C {lab_pin.sym} 600 340 3 0 {name=l12 lab=vss}
C {iopin.sym} 840 -140 0 0 {name=p1 lab=e1_0}
C {iopin.sym} 840 -100 0 0 {name=p2 lab=e8_0}
C {iopin.sym} 840 -60 0 0 {name=p3 lab=e1_1}
C {iopin.sym} 840 -20 0 0 {name=p4 lab=e8_1}
C {iopin.sym} 840 20 0 0 {name=p5 lab=e1_2}
C {iopin.sym} 840 60 0 0 {name=p6 lab=e8_2}
C {iopin.sym} 840 100 0 0 {name=p7 lab=e1_3}
C {iopin.sym} 840 140 0 0 {name=p8 lab=e8_3}
C {iopin.sym} 840 180 0 0 {name=p9 lab=vss}
