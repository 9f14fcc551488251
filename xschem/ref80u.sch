v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 1320 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=MPA W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 240 0 0 0 {name=MPB W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=pb}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 260 -30 0 1 {name=l6 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 480 0 0 0 {name=MPN W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=pn}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=vg}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 720 0 0 0 {name=MPO0 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=po}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=vg}
C {lab_pin.sym} 740 -30 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 960 0 0 0 {name=MPO1 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=po}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 0 0 0 {name=MPO2 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=po}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 0 0 0 {name=MPO3 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=po}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=vg}
C {lab_pin.sym} 1460 -30 0 1 {name=l21 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 0 0 0 {name=MPO4 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l22 lab=po}
C {lab_pin.sym} 1660 0 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 1700 -30 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 0 140 0 0 {name=MPO5 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=po}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 20 110 0 1 {name=l27 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 240 140 0 0 {name=MPO6 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l28 lab=po}
C {lab_pin.sym} 220 140 0 0 {name=l29 lab=vg}
C {lab_pin.sym} 260 110 0 1 {name=l30 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 480 140 0 0 {name=MPO7 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l31 lab=po}
C {lab_pin.sym} 460 140 0 0 {name=l32 lab=vg}
C {lab_pin.sym} 500 110 0 1 {name=l33 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 720 140 0 0 {name=MPO8 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l34 lab=po}
C {lab_pin.sym} 700 140 0 0 {name=l35 lab=vg}
C {lab_pin.sym} 740 110 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 960 140 0 0 {name=MPO9 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l37 lab=po}
C {lab_pin.sym} 940 140 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 980 110 0 1 {name=l39 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 140 0 0 {name=MPO10 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l40 lab=po}
C {lab_pin.sym} 1180 140 0 0 {name=l41 lab=vg}
C {lab_pin.sym} 1220 110 0 1 {name=l42 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 140 0 0 {name=MPO11 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l43 lab=po}
C {lab_pin.sym} 1420 140 0 0 {name=l44 lab=vg}
C {lab_pin.sym} 1460 110 0 1 {name=l45 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 140 0 0 {name=MPO12 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l46 lab=po}
C {lab_pin.sym} 1660 140 0 0 {name=l47 lab=vg}
C {lab_pin.sym} 1700 110 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 0 280 0 0 {name=MPO13 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l49 lab=po}
C {lab_pin.sym} -20 280 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 20 250 0 1 {name=l51 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 240 280 0 0 {name=MPO14 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 310 0 1 {name=l52 lab=po}
C {lab_pin.sym} 220 280 0 0 {name=l53 lab=vg}
C {lab_pin.sym} 260 250 0 1 {name=l54 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 480 280 0 0 {name=MPO15 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l55 lab=po}
C {lab_pin.sym} 460 280 0 0 {name=l56 lab=vg}
C {lab_pin.sym} 500 250 0 1 {name=l57 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 720 280 0 0 {name=MPO16 W=16 L=8 nf=2 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l58 lab=po}
C {lab_pin.sym} 700 280 0 0 {name=l59 lab=vg}
C {lab_pin.sym} 740 250 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 960 280 0 0 {name=MCA W=8 L=1 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 310 0 1 {name=l61 lab=a}
C {lab_pin.sym} 940 280 0 0 {name=l62 lab=vc}
C {lab_pin.sym} 980 250 0 1 {name=l63 lab=pa}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 280 0 0 {name=MCB W=8 L=1 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l64 lab=b}
C {lab_pin.sym} 1180 280 0 0 {name=l65 lab=vc}
C {lab_pin.sym} 1220 250 0 1 {name=l66 lab=pb}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 280 0 0 {name=MCN W=8 L=1 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 310 0 1 {name=l67 lab=vn}
C {lab_pin.sym} 1420 280 0 0 {name=l68 lab=vc}
C {lab_pin.sym} 1460 250 0 1 {name=l69 lab=pn}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 280 0 0 {name=MCO W=136 L=1 nf=17 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 310 0 1 {name=l70 lab=iout}
C {lab_pin.sym} 1660 280 0 0 {name=l71 lab=vc}
C {lab_pin.sym} 1700 250 0 1 {name=l72 lab=po}
C {sky130_fd_pr/pfet3_01v8.sym} 0 420 0 0 {name=MPC W=2 L=4 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l73 lab=vc}
C {lab_pin.sym} -20 420 0 0 {name=l74 lab=vc}
C {lab_pin.sym} 20 390 0 1 {name=l75 lab=vdda}
C {sky130_fd_pr/nfet3_01v8.sym} 240 420 0 0 {name=MND W=40 L=4 nf=4 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 390 0 1 {name=l76 lab=vn}
C {lab_pin.sym} 220 420 0 0 {name=l77 lab=vn}
C {lab_pin.sym} 260 450 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 480 420 0 0 {name=MT W=20 L=4 nf=2 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 460 420 0 0 {name=l80 lab=vn}
C {lab_pin.sym} 500 450 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 720 420 0 0 {name=MNC W=40 L=4 nf=4 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l82 lab=vc}
C {lab_pin.sym} 700 420 0 0 {name=l83 lab=vn}
C {lab_pin.sym} 740 450 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 960 420 0 0 {name=MNW W=40 L=4 nf=4 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 390 0 1 {name=l85 lab=vw}
C {lab_pin.sym} 940 420 0 0 {name=l86 lab=vn}
C {lab_pin.sym} 980 450 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 420 0 0 {name=MNX W=40 L=4 nf=4 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l88 lab=vcw}
C {lab_pin.sym} 1180 420 0 0 {name=l89 lab=vn}
C {lab_pin.sym} 1220 450 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 420 0 0 {name=MI1 W=200 L=2 nf=20 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 390 0 1 {name=l91 lab=vd1}
C {lab_pin.sym} 1420 420 0 0 {name=l92 lab=inb}
C {lab_pin.sym} 1460 450 0 1 {name=l93 lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 420 0 0 {name=MI2 W=200 L=2 nf=20 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 390 0 1 {name=l94 lab=vg}
C {lab_pin.sym} 1660 420 0 0 {name=l95 lab=ina}
C {lab_pin.sym} 1700 450 0 1 {name=l96 lab=tail}
C {sky130_fd_pr/pfet3_01v8.sym} 0 560 0 0 {name=ML1 W=9.72 L=20 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l97 lab=pl1}
C {lab_pin.sym} -20 560 0 0 {name=l98 lab=vd1}
C {lab_pin.sym} 20 530 0 1 {name=l99 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 240 560 0 0 {name=ML2 W=9.72 L=20 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 590 0 1 {name=l100 lab=pl2}
C {lab_pin.sym} 220 560 0 0 {name=l101 lab=vd1}
C {lab_pin.sym} 260 530 0 1 {name=l102 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 480 560 0 0 {name=MCL1 W=2 L=1 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l103 lab=vd1}
C {lab_pin.sym} 460 560 0 0 {name=l104 lab=vc}
C {lab_pin.sym} 500 530 0 1 {name=l105 lab=pl1}
C {sky130_fd_pr/pfet3_01v8.sym} 720 560 0 0 {name=MCL2 W=2 L=1 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l106 lab=vg}
C {lab_pin.sym} 700 560 0 0 {name=l107 lab=vc}
C {lab_pin.sym} 740 530 0 1 {name=l108 lab=pl2}
C {sky130_fd_pr/pfet3_01v8.sym} 960 560 0 0 {name=MWD W=105 L=1 nf=21 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 590 0 1 {name=l109 lab=wd}
C {lab_pin.sym} 940 560 0 0 {name=l110 lab=vw}
C {lab_pin.sym} 980 530 0 1 {name=l111 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 560 0 0 {name=MCWD W=105 L=0.5 nf=21 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l112 lab=vw}
C {lab_pin.sym} 1180 560 0 0 {name=l113 lab=vcw}
C {lab_pin.sym} 1220 530 0 1 {name=l114 lab=wd}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 560 0 0 {name=MWO W=55 L=1 nf=11 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 590 0 1 {name=l115 lab=wo}
C {lab_pin.sym} 1420 560 0 0 {name=l116 lab=vw}
C {lab_pin.sym} 1460 530 0 1 {name=l117 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 560 0 0 {name=MCWO W=55 L=0.5 nf=11 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 590 0 1 {name=l118 lab=ibias}
C {lab_pin.sym} 1660 560 0 0 {name=l119 lab=vcw}
C {lab_pin.sym} 1700 530 0 1 {name=l120 lab=wo}
C {sky130_fd_pr/pfet3_01v8.sym} 0 700 0 0 {name=MPX W=10 L=1 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l121 lab=vcw}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=vcw}
C {lab_pin.sym} 20 670 0 1 {name=l123 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 240 700 0 0 {name=MB0 W=0.42 L=15 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 730 0 1 {name=l124 lab=sb1}
C {lab_pin.sym} 220 700 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 260 670 0 1 {name=l126 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 480 700 0 0 {name=MB1 W=0.42 L=15 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 730 0 1 {name=l127 lab=sb2}
C {lab_pin.sym} 460 700 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 500 670 0 1 {name=l129 lab=sb1}
C {sky130_fd_pr/pfet3_01v8.sym} 720 700 0 0 {name=MB2 W=0.42 L=15 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l130 lab=vsb}
C {lab_pin.sym} 700 700 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 740 670 0 1 {name=l132 lab=sb2}
C {sky130_fd_pr/nfet3_01v8.sym} 960 700 0 0 {name=MNB W=2 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l133 lab=vsb}
C {lab_pin.sym} 940 700 0 0 {name=l134 lab=vsb}
C {lab_pin.sym} 980 730 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 700 0 0 {name=MST W=2 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l136 lab=stail}
C {lab_pin.sym} 1180 700 0 0 {name=l137 lab=vsb}
C {lab_pin.sym} 1220 730 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 700 0 0 {name=MS2 W=10 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l139 lab=sd}
C {lab_pin.sym} 1420 700 0 0 {name=l140 lab=b}
C {lab_pin.sym} 1460 730 0 1 {name=l141 lab=stail}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 700 0 0 {name=MS1a W=10 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l142 lab=sx}
C {lab_pin.sym} 1660 700 0 0 {name=l143 lab=e8}
C {lab_pin.sym} 1700 730 0 1 {name=l144 lab=stail}
C {sky130_fd_pr/nfet3_01v8.sym} 0 840 0 0 {name=MS1b W=10 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l145 lab=sx}
C {lab_pin.sym} -20 840 0 0 {name=l146 lab=e8}
C {lab_pin.sym} 20 870 0 1 {name=l147 lab=stail}
C {sky130_fd_pr/nfet3_01v8.sym} 240 840 0 0 {name=MSP0 W=1 L=20 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 810 0 1 {name=l148 lab=sx}
C {lab_pin.sym} 220 840 0 0 {name=l149 lab=vsb}
C {lab_pin.sym} 260 870 0 1 {name=l150 lab=sp1}
C {sky130_fd_pr/nfet3_01v8.sym} 480 840 0 0 {name=MSP1 W=1 L=20 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 810 0 1 {name=l151 lab=sp1}
C {lab_pin.sym} 460 840 0 0 {name=l152 lab=vsb}
C {lab_pin.sym} 500 870 0 1 {name=l153 lab=sp2}
C {sky130_fd_pr/nfet3_01v8.sym} 720 840 0 0 {name=MSP2 W=1 L=20 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l154 lab=sp2}
C {lab_pin.sym} 700 840 0 0 {name=l155 lab=vsb}
C {lab_pin.sym} 740 870 0 1 {name=l156 lab=sp3}
C {sky130_fd_pr/nfet3_01v8.sym} 960 840 0 0 {name=MSP3 W=1 L=20 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l157 lab=sp3}
C {lab_pin.sym} 940 840 0 0 {name=l158 lab=vsb}
C {lab_pin.sym} 980 870 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 840 0 0 {name=MLS2 W=2 L=2 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l160 lab=sd}
C {lab_pin.sym} 1180 840 0 0 {name=l161 lab=sd}
C {lab_pin.sym} 1220 810 0 1 {name=l162 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 840 0 0 {name=MLS1 W=2 L=2 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 870 0 1 {name=l163 lab=sx}
C {lab_pin.sym} 1420 840 0 0 {name=l164 lab=sd}
C {lab_pin.sym} 1460 810 0 1 {name=l165 lab=vdda}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 840 0 0 {name=MKP W=2 L=0.5 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l166 lab=kick}
C {lab_pin.sym} 1660 840 0 0 {name=l167 lab=sx}
C {lab_pin.sym} 1700 810 0 1 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet3_01v8.sym} 0 980 0 0 {name=MKN W=2 L=2 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l169 lab=kick}
C {lab_pin.sym} -20 980 0 0 {name=l170 lab=vsb}
C {lab_pin.sym} 20 1010 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 240 980 0 0 {name=MNI W=2 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 950 0 1 {name=l172 lab=vg}
C {lab_pin.sym} 220 980 0 0 {name=l173 lab=kick}
C {lab_pin.sym} 260 1010 0 1 {name=l174 lab=ki}
C {sky130_fd_pr/nfet3_01v8.sym} 480 980 0 0 {name=MNL W=60 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l175 lab=ki}
C {lab_pin.sym} 460 980 0 0 {name=l176 lab=vsb}
C {lab_pin.sym} 500 1010 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 720 980 0 0 {name=MNJ W=2 L=0.5 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 950 0 1 {name=l178 lab=vc}
C {lab_pin.sym} 700 980 0 0 {name=l179 lab=kick}
C {lab_pin.sym} 740 1010 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 960 980 0 0 {name=MTN0 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 950 0 1 {name=l181 lab=trim_n0}
C {lab_pin.sym} 940 980 0 0 {name=l182 lab=trim0}
C {lab_pin.sym} 980 1010 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 980 0 0 {name=MTP0 W=0.84 L=0.15 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l184 lab=trim_n0}
C {lab_pin.sym} 1180 980 0 0 {name=l185 lab=trim0}
C {lab_pin.sym} 1220 950 0 1 {name=l186 lab=vdda}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 980 0 0 {name=MTN1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 950 0 1 {name=l187 lab=trim_n1}
C {lab_pin.sym} 1420 980 0 0 {name=l188 lab=trim1}
C {lab_pin.sym} 1460 1010 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 980 0 0 {name=MTP1 W=0.84 L=0.15 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l190 lab=trim_n1}
C {lab_pin.sym} 1660 980 0 0 {name=l191 lab=trim1}
C {lab_pin.sym} 1700 950 0 1 {name=l192 lab=vdda}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1120 0 0 {name=MTN2 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l193 lab=trim_n2}
C {lab_pin.sym} -20 1120 0 0 {name=l194 lab=trim2}
C {lab_pin.sym} 20 1150 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 240 1120 0 0 {name=MTP2 W=0.84 L=0.15 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1150 0 1 {name=l196 lab=trim_n2}
C {lab_pin.sym} 220 1120 0 0 {name=l197 lab=trim2}
C {lab_pin.sym} 260 1090 0 1 {name=l198 lab=vdda}
C {sky130_fd_pr/nfet3_01v8.sym} 480 1120 0 0 {name=MTN3 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=l199 lab=trim_n3}
C {lab_pin.sym} 460 1120 0 0 {name=l200 lab=trim3}
C {lab_pin.sym} 500 1150 0 1 {name=l201 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 720 1120 0 0 {name=MTP3 W=0.84 L=0.15 nf=1 mult=1 body=vdda model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1150 0 1 {name=l202 lab=trim_n3}
C {lab_pin.sym} 700 1120 0 0 {name=l203 lab=trim3}
C {lab_pin.sym} 740 1090 0 1 {name=l204 lab=vdda}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 0 0 0 {name=RINA W=2.85 L=0.83 model=res_xhigh_po spiceprefix=X}
N 2120 -30 2120 -40 {lab=a}
N 2120 30 2120 40 {lab=ina}
C {lab_pin.sym} 2120 -40 0 1 {name=l205 lab=a}
C {lab_pin.sym} 2120 40 0 1 {name=l206 lab=ina}
N 2100 0 2080 0 {lab=vss}
N 2080 -40 2080 0 {lab=vss}
C {lab_pin.sym} 2080 -40 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2440 0 0 0 {name=RINB W=2.85 L=0.83 model=res_xhigh_po spiceprefix=X}
N 2440 -30 2440 -40 {lab=b}
N 2440 30 2440 40 {lab=inb}
C {lab_pin.sym} 2440 -40 0 1 {name=l208 lab=b}
C {lab_pin.sym} 2440 40 0 1 {name=l209 lab=inb}
N 2420 0 2400 0 {lab=vss}
N 2400 -40 2400 0 {lab=vss}
C {lab_pin.sym} 2400 -40 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 0 0 0 {name=C0 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 1 {name=l211 lab=vg}
C {lab_pin.sym} 2760 30 0 1 {name=l212 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 0 0 0 {name=C1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l213 lab=vg}
C {lab_pin.sym} 2960 30 0 1 {name=l214 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 0 0 0 {name=C2 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 1 {name=l215 lab=vg}
C {lab_pin.sym} 3160 30 0 1 {name=l216 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 0 0 0 {name=C3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 1 {name=l217 lab=vg}
C {lab_pin.sym} 3360 30 0 1 {name=l218 lab=vdda}
C {pnp_group.sym} 3720 0 0 0 {name=Xq}
C {lab_pin.sym} 3800 -10 0 1 {name=l219 lab=a}
C {lab_pin.sym} 3800 10 0 1 {name=l220 lab=e8}
C {lab_pin.sym} 3720 60 3 0 {name=l221 lab=vss}
C {trim_ladder.sym} 4120 0 0 0 {name=Xr1}
C {lab_pin.sym} 4200 -10 0 1 {name=l222 lab=b}
C {lab_pin.sym} 4200 10 0 1 {name=l223 lab=e8}
C {lab_pin.sym} 4040 -30 0 0 {name=l224 lab=trim_n0}
C {lab_pin.sym} 4040 -10 0 0 {name=l225 lab=trim_n1}
C {lab_pin.sym} 4040 10 0 0 {name=l226 lab=trim_n2}
C {lab_pin.sym} 4040 30 0 0 {name=l227 lab=trim_n3}
C {lab_pin.sym} 4120 80 3 0 {name=l228 lab=vss}
C {trim_ladder_r2.sym} 3720 320 0 0 {name=Xr2a}
C {lab_pin.sym} 3800 310 0 1 {name=l229 lab=a}
C {lab_pin.sym} 3800 330 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 3640 290 0 0 {name=l231 lab=trim_n0}
C {lab_pin.sym} 3640 310 0 0 {name=l232 lab=trim_n1}
C {lab_pin.sym} 3640 330 0 0 {name=l233 lab=trim_n2}
C {lab_pin.sym} 3640 350 0 0 {name=l234 lab=trim_n3}
C {lab_pin.sym} 3720 400 3 0 {name=l235 lab=vss}
C {trim_ladder_r2.sym} 4120 320 0 0 {name=Xr2b}
C {lab_pin.sym} 4200 310 0 1 {name=l236 lab=b}
C {lab_pin.sym} 4200 330 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 4040 290 0 0 {name=l238 lab=trim_n0}
C {lab_pin.sym} 4040 310 0 0 {name=l239 lab=trim_n1}
C {lab_pin.sym} 4040 330 0 0 {name=l240 lab=trim_n2}
C {lab_pin.sym} 4040 350 0 0 {name=l241 lab=trim_n3}
C {lab_pin.sym} 4120 400 3 0 {name=l242 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=trim0}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=trim1}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=trim2}
C {ipin.sym} -160 -20 0 0 {name=p4 lab=trim3}
C {opin.sym} 4360 -140 0 0 {name=p5 lab=iout}
C {opin.sym} 4360 -100 0 0 {name=p6 lab=ibias}
C {iopin.sym} 4360 -60 0 0 {name=p7 lab=vdda}
C {iopin.sym} 4360 -20 0 0 {name=p8 lab=vss}
