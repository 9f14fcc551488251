v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 920 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {trim_ladder_r2.sym} 200 0 0 0 {name=Xtrim_ladder_r2_r0}
C {lab_pin.sym} 280 -10 0 1 {name=l1 lab=top_0}
C {lab_pin.sym} 280 10 0 1 {name=l2 lab=bottom_0}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=trim_n0_0}
C {lab_pin.sym} 120 -10 0 0 {name=l4 lab=trim_n1_0}
C {lab_pin.sym} 120 10 0 0 {name=l5 lab=trim_n2_0}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=trim_n3_0}
C {lab_pin.sym} 200 80 3 0 {name=l7 lab=vss}
C {trim_ladder_r2.sym} 600 0 0 0 {name=Xtrim_ladder_r2_mirror_x}
C {lab_pin.sym} 680 -10 0 1 {name=l8 lab=top_1}
C {lab_pin.sym} 680 10 0 1 {name=l9 lab=bottom_1}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=trim_n0_1}
C {lab_pin.sym} 520 -10 0 0 {name=l11 lab=trim_n1_1}
C {lab_pin.sym} 520 10 0 0 {name=l12 lab=trim_n2_1}
C {lab_pin.sym} 520 30 0 0 {name=l13 lab=trim_n3_1}
C {lab_pin.sym} 600 80 3 0 {name=l14 lab=vss}
C {trim_ladder_r2.sym} 200 320 0 0 {name=Xtrim_ladder_r2_mirror_y}
C {lab_pin.sym} 280 310 0 1 {name=l15 lab=top_2}
C {lab_pin.sym} 280 330 0 1 {name=l16 lab=bottom_2}
C {lab_pin.sym} 120 290 0 0 {name=l17 lab=trim_n0_2}
C {lab_pin.sym} 120 310 0 0 {name=l18 lab=trim_n1_2}
C {lab_pin.sym} 120 330 0 0 {name=l19 lab=trim_n2_2}
C {lab_pin.sym} 120 350 0 0 {name=l20 lab=trim_n3_2}
C {lab_pin.sym} 200 400 3 0 {name=l21 lab=vss}
C {trim_ladder_r2.sym} 600 320 0 0 {name=Xtrim_ladder_r2_r180}
C {lab_pin.sym} 680 310 0 1 {name=l22 lab=top_3}
C {lab_pin.sym} 680 330 0 1 {name=l23 lab=bottom_3}
C {lab_pin.sym} 520 290 0 0 {name=l24 lab=trim_n0_3}
C {lab_pin.sym} 520 310 0 0 {name=l25 lab=trim_n1_3}
C {lab_pin.sym} 520 330 0 0 {name=l26 lab=trim_n2_3}
C {lab_pin.sym} 520 350 0 0 {name=l27 lab=trim_n3_3}
C {lab_pin.sym} 600 400 3 0 {name=l28 lab=vss}
C {iopin.sym} 840 -140 0 0 {name=p1 lab=top_0}
C {iopin.sym} 840 -100 0 0 {name=p2 lab=bottom_0}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=trim_n0_0}
C {ipin.sym} -160 -100 0 0 {name=p4 lab=trim_n1_0}
C {ipin.sym} -160 -60 0 0 {name=p5 lab=trim_n2_0}
C {ipin.sym} -160 -20 0 0 {name=p6 lab=trim_n3_0}
C {iopin.sym} 840 -60 0 0 {name=p7 lab=top_1}
C {iopin.sym} 840 -20 0 0 {name=p8 lab=bottom_1}
C {ipin.sym} -160 20 0 0 {name=p9 lab=trim_n0_1}
C {ipin.sym} -160 60 0 0 {name=p10 lab=trim_n1_1}
C {ipin.sym} -160 100 0 0 {name=p11 lab=trim_n2_1}
C {ipin.sym} -160 140 0 0 {name=p12 lab=trim_n3_1}
C {iopin.sym} 840 20 0 0 {name=p13 lab=top_2}
C {iopin.sym} 840 60 0 0 {name=p14 lab=bottom_2}
C {ipin.sym} -160 180 0 0 {name=p15 lab=trim_n0_2}
C {ipin.sym} -160 220 0 0 {name=p16 lab=trim_n1_2}
C {ipin.sym} -160 260 0 0 {name=p17 lab=trim_n2_2}
C {ipin.sym} -160 300 0 0 {name=p18 lab=trim_n3_2}
C {iopin.sym} 840 100 0 0 {name=p19 lab=top_3}
C {iopin.sym} 840 140 0 0 {name=p20 lab=bottom_3}
C {ipin.sym} -160 340 0 0 {name=p21 lab=trim_n0_3}
C {ipin.sym} -160 380 0 0 {name=p22 lab=trim_n1_3}
C {ipin.sym} -160 420 0 0 {name=p23 lab=trim_n2_3}
C {ipin.sym} -160 460 0 0 {name=p24 lab=trim_n3_3}
C {iopin.sym} 840 180 0 0 {name=p25 lab=vss}
