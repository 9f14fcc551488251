v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pnp_05v5.sym} 40 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 60 -30 0 1 {name=l3 lab=e1}
C {sky130_fd_pr/pnp_05v5.sym} 240 0 0 0 {name=Q8_0 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 260 -30 0 1 {name=l6 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 440 0 0 0 {name=Q8_1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 640 0 0 0 {name=Q8_2 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l12 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 840 0 0 0 {name=Q8_3 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 860 -30 0 1 {name=l15 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 1040 0 0 0 {name=Q8_4 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 1240 0 0 0 {name=Q8_5 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1260 -30 0 1 {name=l21 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 1440 0 0 0 {name=Q8_6 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1460 -30 0 1 {name=l24 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 1640 0 0 0 {name=Q8_7 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1660 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1660 -30 0 1 {name=l27 lab=e8}
C {iopin.sym} 1840 -140 0 0 {name=p1 lab=e1}
C {iopin.sym} 1840 -100 0 0 {name=p2 lab=e8}
C {iopin.sym} 1840 -60 0 0 {name=p3 lab=vss}
