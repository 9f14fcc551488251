v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -400 -160 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=outp_0}
C {opin.sym} -400 40 0 0 {name=p2 lab=outn_0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp_0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn_0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vb1_0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vb2_0}
C {opin.sym} -400 240 0 0 {name=p7 lab=outp_1}
C {opin.sym} -400 280 0 0 {name=p8 lab=outn_1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=inp_1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=inn_1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vb1_1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vb2_1}
C {opin.sym} -400 480 0 0 {name=p13 lab=outp_2}
C {opin.sym} -400 520 0 0 {name=p14 lab=outn_2}
C {ipin.sym} -400 560 0 0 {name=p15 lab=inp_2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=inn_2}
C {ipin.sym} -400 640 0 0 {name=p17 lab=vb1_2}
C {ipin.sym} -400 680 0 0 {name=p18 lab=vb2_2}
C {opin.sym} -400 720 0 0 {name=p19 lab=outp_3}
C {opin.sym} -400 760 0 0 {name=p20 lab=outn_3}
C {ipin.sym} -400 800 0 0 {name=p21 lab=inp_3}
C {ipin.sym} -400 840 0 0 {name=p22 lab=inn_3}
C {ipin.sym} -400 880 0 0 {name=p23 lab=vb1_3}
C {ipin.sym} -400 920 0 0 {name=p24 lab=vb2_3}
C {iopin.sym} -400 960 0 0 {name=p25 lab=vss}
C {unit_cell.sym} 0 70 0 0 {name=XX0}
C {lab_pin.sym} 80 40 0 1 {name=l1 lab=outp_0}
C {lab_pin.sym} 80 60 0 1 {name=l2 lab=outn_0}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=inp_0}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=inn_0}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=vb1_0}
C {lab_pin.sym} -80 100 0 0 {name=l6 lab=vb2_0}
C {lab_pin.sym} 80 80 0 1 {name=l7 lab=vss}
C {unit_cell.sym} 400 70 0 0 {name=XX1}
C {lab_pin.sym} 480 40 0 1 {name=l8 lab=outp_1}
C {lab_pin.sym} 480 60 0 1 {name=l9 lab=outn_1}
C {lab_pin.sym} 320 40 0 0 {name=l10 lab=inp_1}
C {lab_pin.sym} 320 60 0 0 {name=l11 lab=inn_1}
C {lab_pin.sym} 320 80 0 0 {name=l12 lab=vb1_1}
C {lab_pin.sym} 320 100 0 0 {name=l13 lab=vb2_1}
C {lab_pin.sym} 480 80 0 1 {name=l14 lab=vss}
C {unit_cell.sym} 800 70 0 0 {name=XX2}
C {lab_pin.sym} 880 40 0 1 {name=l15 lab=outp_2}
C {lab_pin.sym} 880 60 0 1 {name=l16 lab=outn_2}
C {lab_pin.sym} 720 40 0 0 {name=l17 lab=inp_2}
C {lab_pin.sym} 720 60 0 0 {name=l18 lab=inn_2}
C {lab_pin.sym} 720 80 0 0 {name=l19 lab=vb1_2}
C {lab_pin.sym} 720 100 0 0 {name=l20 lab=vb2_2}
C {lab_pin.sym} 880 80 0 1 {name=l21 lab=vss}
C {unit_cell.sym} 1200 70 0 0 {name=XX3}
C {lab_pin.sym} 1280 40 0 1 {name=l22 lab=outp_3}
C {lab_pin.sym} 1280 60 0 1 {name=l23 lab=outn_3}
C {lab_pin.sym} 1120 40 0 0 {name=l24 lab=inp_3}
C {lab_pin.sym} 1120 60 0 0 {name=l25 lab=inn_3}
C {lab_pin.sym} 1120 80 0 0 {name=l26 lab=vb1_3}
C {lab_pin.sym} 1120 100 0 0 {name=l27 lab=vb2_3}
C {lab_pin.sym} 1280 80 0 1 {name=l28 lab=vss}
