v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 1080 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ref80u.sym} 200 0 0 0 {name=Xref80u_r0}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=trim0_0}
C {lab_pin.sym} 120 -10 0 0 {name=l2 lab=trim1_0}
C {lab_pin.sym} 120 10 0 0 {name=l3 lab=trim2_0}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=trim3_0}
C {lab_pin.sym} 280 -10 0 1 {name=l5 lab=iout_0}
C {lab_pin.sym} 280 10 0 1 {name=l6 lab=ibias_0}
C {lab_pin.sym} 200 -80 1 0 {name=l7 lab=vdda_0}
C {lab_pin.sym} 200 80 3 0 {name=l8 lab=vss}
C {ref80u.sym} 600 0 0 0 {name=Xref80u_mirror_x}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=trim0_1}
C {lab_pin.sym} 520 -10 0 0 {name=l10 lab=trim1_1}
C {lab_pin.sym} 520 10 0 0 {name=l11 lab=trim2_1}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=trim3_1}
C {lab_pin.sym} 680 -10 0 1 {name=l13 lab=iout_1}
C {lab_pin.sym} 680 10 0 1 {name=l14 lab=ibias_1}
C {lab_pin.sym} 600 -80 1 0 {name=l15 lab=vdda_1}
C {lab_pin.sym} 600 80 3 0 {name=l16 lab=vss}
C {ref80u.sym} 200 320 0 0 {name=Xref80u_mirror_y}
C {lab_pin.sym} 120 290 0 0 {name=l17 lab=trim0_2}
C {lab_pin.sym} 120 310 0 0 {name=l18 lab=trim1_2}
C {lab_pin.sym} 120 330 0 0 {name=l19 lab=trim2_2}
C {lab_pin.sym} 120 350 0 0 {name=l20 lab=trim3_2}
C {lab_pin.sym} 280 310 0 1 {name=l21 lab=iout_2}
C {lab_pin.sym} 280 330 0 1 {name=l22 lab=ibias_2}
C {lab_pin.sym} 200 240 1 0 {name=l23 lab=vdda_2}
C {lab_pin.sym} 200 400 3 0 {name=l24 lab=vss}
C {ref80u.sym} 600 320 0 0 {name=Xref80u_r180}
C {lab_pin.sym} 520 290 0 0 {name=l25 lab=trim0_3}
C {lab_pin.sym} 520 310 0 0 {name=l26 lab=trim1_3}
C {lab_pin.sym} 520 330 0 0 {name=l27 lab=trim2_3}
C {lab_pin.sym} 520 350 0 0 {name=l28 lab=trim3_3}
C {lab_pin.sym} 680 310 0 1 {name=l29 lab=iout_3}
C {lab_pin.sym} 680 330 0 1 {name=l30 lab=ibias_3}
C {lab_pin.sym} 600 240 1 0 {name=l31 lab=vdda_3}
C {lab_pin.sym} 600 400 3 0 {name=l32 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=trim0_0}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=trim1_0}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=trim2_0}
C {ipin.sym} -160 -20 0 0 {name=p4 lab=trim3_0}
C {opin.sym} 840 -140 0 0 {name=p5 lab=iout_0}
C {opin.sym} 840 -100 0 0 {name=p6 lab=ibias_0}
C {iopin.sym} 840 -60 0 0 {name=p7 lab=vdda_0}
C {ipin.sym} -160 20 0 0 {name=p8 lab=trim0_1}
C {ipin.sym} -160 60 0 0 {name=p9 lab=trim1_1}
C {ipin.sym} -160 100 0 0 {name=p10 lab=trim2_1}
C {ipin.sym} -160 140 0 0 {name=p11 lab=trim3_1}
C {opin.sym} 840 -20 0 0 {name=p12 lab=iout_1}
C {opin.sym} 840 20 0 0 {name=p13 lab=ibias_1}
C {iopin.sym} 840 60 0 0 {name=p14 lab=vdda_1}
C {ipin.sym} -160 180 0 0 {name=p15 lab=trim0_2}
C {ipin.sym} -160 220 0 0 {name=p16 lab=trim1_2}
C {ipin.sym} -160 260 0 0 {name=p17 lab=trim2_2}
C {ipin.sym} -160 300 0 0 {name=p18 lab=trim3_2}
C {opin.sym} 840 100 0 0 {name=p19 lab=iout_2}
C {opin.sym} 840 140 0 0 {name=p20 lab=ibias_2}
C {iopin.sym} 840 180 0 0 {name=p21 lab=vdda_2}
C {ipin.sym} -160 340 0 0 {name=p22 lab=trim0_3}
C {ipin.sym} -160 380 0 0 {name=p23 lab=trim1_3}
C {ipin.sym} -160 420 0 0 {name=p24 lab=trim2_3}
C {ipin.sym} -160 460 0 0 {name=p25 lab=trim3_3}
C {opin.sym} 840 220 0 0 {name=p26 lab=iout_3}
C {opin.sym} 840 260 0 0 {name=p27 lab=ibias_3}
C {iopin.sym} 840 300 0 0 {name=p28 lab=vdda_3}
C {iopin.sym} 840 340 0 0 {name=p29 lab=vss}
