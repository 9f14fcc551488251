v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 4140 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_xhigh_po.sym} 40 0 0 0 {name=RB0 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 80 0 0 {name=RB1 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 160 0 0 {name=RB2 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 240 0 0 {name=RB3 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 320 0 0 {name=RB4 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 400 0 0 {name=RB5 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 480 0 0 {name=RB6 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 560 0 0 {name=RB7 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 640 0 0 {name=RB8 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 720 0 0 {name=RB9 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 800 0 0 {name=RB10 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 880 0 0 {name=RB11 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 960 0 0 {name=RB12 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1040 0 0 {name=RB13 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1120 0 0 {name=RB14 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1200 0 0 {name=RB15 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1280 0 0 {name=RB16 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1360 0 0 {name=RB17 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1440 0 0 {name=RB18 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1520 0 0 {name=RB19 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1600 0 0 {name=RB20 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1680 0 0 {name=RB21 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1760 0 0 {name=RB22 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1840 0 0 {name=RB23 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1920 0 0 {name=RB24 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2000 0 0 {name=RB25 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2080 0 0 {name=RB26 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2160 0 0 {name=RB27 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2240 0 0 {name=RB28 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2320 0 0 {name=RB29 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2400 0 0 {name=RB30 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2480 0 0 {name=RB31 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2560 0 0 {name=RB32 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2640 0 0 {name=RB33 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2720 0 0 {name=RB34 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2800 0 0 {name=RB35 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2880 0 0 {name=RS0_0 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2960 0 0 {name=RS1_0 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3040 0 0 {name=RS1_1 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3120 0 0 {name=RS2_0 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3200 0 0 {name=RS2_1 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3280 0 0 {name=RS2_2 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3360 0 0 {name=RS2_3 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3440 0 0 {name=RS3_0 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3520 0 0 {name=RS3_1 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3600 0 0 {name=RS3_2 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3680 0 0 {name=RS3_3 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3760 0 0 {name=RS3_4 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3840 0 0 {name=RS3_5 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 3920 0 0 {name=RS3_6 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 40 4000 0 0 {name=RS3_7 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
N 40 -30 40 -40 {lab=top}
N 40 30 40 40 {lab=b1}
N 40 40 40 50 {lab=b1}
N 40 110 40 120 {lab=b2}
N 40 120 40 130 {lab=b2}
N 40 190 40 200 {lab=b3}
N 40 200 40 210 {lab=b3}
N 40 270 40 280 {lab=b4}
N 40 280 40 290 {lab=b4}
N 40 350 40 360 {lab=b5}
N 40 360 40 370 {lab=b5}
N 40 430 40 440 {lab=b6}
N 40 440 40 450 {lab=b6}
N 40 510 40 520 {lab=b7}
N 40 520 40 530 {lab=b7}
N 40 590 40 600 {lab=b8}
N 40 600 40 610 {lab=b8}
N 40 670 40 680 {lab=b9}
N 40 680 40 690 {lab=b9}
N 40 750 40 760 {lab=b10}
N 40 760 40 770 {lab=b10}
N 40 830 40 840 {lab=b11}
N 40 840 40 850 {lab=b11}
N 40 910 40 920 {lab=b12}
N 40 920 40 930 {lab=b12}
N 40 990 40 1000 {lab=b13}
N 40 1000 40 1010 {lab=b13}
N 40 1070 40 1080 {lab=b14}
N 40 1080 40 1090 {lab=b14}
N 40 1150 40 1160 {lab=b15}
N 40 1160 40 1170 {lab=b15}
N 40 1230 40 1240 {lab=b16}
N 40 1240 40 1250 {lab=b16}
N 40 1310 40 1320 {lab=b17}
N 40 1320 40 1330 {lab=b17}
N 40 1390 40 1400 {lab=b18}
N 40 1400 40 1410 {lab=b18}
N 40 1470 40 1480 {lab=b19}
N 40 1480 40 1490 {lab=b19}
N 40 1550 40 1560 {lab=b20}
N 40 1560 40 1570 {lab=b20}
N 40 1630 40 1640 {lab=b21}
N 40 1640 40 1650 {lab=b21}
N 40 1710 40 1720 {lab=b22}
N 40 1720 40 1730 {lab=b22}
N 40 1790 40 1800 {lab=b23}
N 40 1800 40 1810 {lab=b23}
N 40 1870 40 1880 {lab=b24}
N 40 1880 40 1890 {lab=b24}
N 40 1950 40 1960 {lab=b25}
N 40 1960 40 1970 {lab=b25}
N 40 2030 40 2040 {lab=b26}
N 40 2040 40 2050 {lab=b26}
N 40 2110 40 2120 {lab=b27}
N 40 2120 40 2130 {lab=b27}
N 40 2190 40 2200 {lab=b28}
N 40 2200 40 2210 {lab=b28}
N 40 2270 40 2280 {lab=b29}
N 40 2280 40 2290 {lab=b29}
N 40 2350 40 2360 {lab=b30}
N 40 2360 40 2370 {lab=b30}
N 40 2430 40 2440 {lab=b31}
N 40 2440 40 2450 {lab=b31}
N 40 2510 40 2520 {lab=b32}
N 40 2520 40 2530 {lab=b32}
N 40 2590 40 2600 {lab=b33}
N 40 2600 40 2610 {lab=b33}
N 40 2670 40 2680 {lab=b34}
N 40 2680 40 2690 {lab=b34}
N 40 2750 40 2760 {lab=b35}
N 40 2760 40 2770 {lab=b35}
N 40 2830 40 2840 {lab=j0}
N 40 2840 40 2850 {lab=j0}
N 40 2910 40 2920 {lab=j1}
N 40 2920 40 2930 {lab=j1}
N 40 2990 40 3000 {lab=s1_1}
N 40 3000 40 3010 {lab=s1_1}
N 40 3070 40 3080 {lab=j2}
N 40 3080 40 3090 {lab=j2}
N 40 3150 40 3160 {lab=s2_1}
N 40 3160 40 3170 {lab=s2_1}
N 40 3230 40 3240 {lab=s2_2}
N 40 3240 40 3250 {lab=s2_2}
N 40 3310 40 3320 {lab=s2_3}
N 40 3320 40 3330 {lab=s2_3}
N 40 3390 40 3400 {lab=j3}
N 40 3400 40 3410 {lab=j3}
N 40 3470 40 3480 {lab=s3_1}
N 40 3480 40 3490 {lab=s3_1}
N 40 3550 40 3560 {lab=s3_2}
N 40 3560 40 3570 {lab=s3_2}
N 40 3630 40 3640 {lab=s3_3}
N 40 3640 40 3650 {lab=s3_3}
N 40 3710 40 3720 {lab=s3_4}
N 40 3720 40 3730 {lab=s3_4}
N 40 3790 40 3800 {lab=s3_5}
N 40 3800 40 3810 {lab=s3_5}
N 40 3870 40 3880 {lab=s3_6}
N 40 3880 40 3890 {lab=s3_6}
N 40 3950 40 3960 {lab=s3_7}
N 40 3960 40 3970 {lab=s3_7}
N 40 4030 40 4040 {lab=bottom}
C {lab_pin.sym} 40 -40 0 1 {name=l1 lab=top}
C {lab_wire.sym} 40 40 0 1 {name=l2 lab=b1}
C {lab_wire.sym} 40 120 0 1 {name=l3 lab=b2}
C {lab_wire.sym} 40 200 0 1 {name=l4 lab=b3}
C {lab_wire.sym} 40 280 0 1 {name=l5 lab=b4}
C {lab_wire.sym} 40 360 0 1 {name=l6 lab=b5}
C {lab_wire.sym} 40 440 0 1 {name=l7 lab=b6}
C {lab_wire.sym} 40 520 0 1 {name=l8 lab=b7}
C {lab_wire.sym} 40 600 0 1 {name=l9 lab=b8}
C {lab_wire.sym} 40 680 0 1 {name=l10 lab=b9}
C {lab_wire.sym} 40 760 0 1 {name=l11 lab=b10}
C {lab_wire.sym} 40 840 0 1 {name=l12 lab=b11}
C {lab_wire.sym} 40 920 0 1 {name=l13 lab=b12}
C {lab_wire.sym} 40 1000 0 1 {name=l14 lab=b13}
C {lab_wire.sym} 40 1080 0 1 {name=l15 lab=b14}
C {lab_wire.sym} 40 1160 0 1 {name=l16 lab=b15}
C {lab_wire.sym} 40 1240 0 1 {name=l17 lab=b16}
C {lab_wire.sym} 40 1320 0 1 {name=l18 lab=b17}
C {lab_wire.sym} 40 1400 0 1 {name=l19 lab=b18}
C {lab_wire.sym} 40 1480 0 1 {name=l20 lab=b19}
C {lab_wire.sym} 40 1560 0 1 {name=l21 lab=b20}
C {lab_wire.sym} 40 1640 0 1 {name=l22 lab=b21}
C {lab_wire.sym} 40 1720 0 1 {name=l23 lab=b22}
C {lab_wire.sym} 40 1800 0 1 {name=l24 lab=b23}
C {lab_wire.sym} 40 1880 0 1 {name=l25 lab=b24}
C {lab_wire.sym} 40 1960 0 1 {name=l26 lab=b25}
C {lab_wire.sym} 40 2040 0 1 {name=l27 lab=b26}
C {lab_wire.sym} 40 2120 0 1 {name=l28 lab=b27}
C {lab_wire.sym} 40 2200 0 1 {name=l29 lab=b28}
C {lab_wire.sym} 40 2280 0 1 {name=l30 lab=b29}
C {lab_wire.sym} 40 2360 0 1 {name=l31 lab=b30}
C {lab_wire.sym} 40 2440 0 1 {name=l32 lab=b31}
C {lab_wire.sym} 40 2520 0 1 {name=l33 lab=b32}
C {lab_wire.sym} 40 2600 0 1 {name=l34 lab=b33}
C {lab_wire.sym} 40 2680 0 1 {name=l35 lab=b34}
C {lab_wire.sym} 40 2760 0 1 {name=l36 lab=b35}
C {lab_wire.sym} 40 2840 0 1 {name=l37 lab=j0}
C {lab_wire.sym} 40 2920 0 1 {name=l38 lab=j1}
C {lab_wire.sym} 40 3000 0 1 {name=l39 lab=s1_1}
C {lab_wire.sym} 40 3080 0 1 {name=l40 lab=j2}
C {lab_wire.sym} 40 3160 0 1 {name=l41 lab=s2_1}
C {lab_wire.sym} 40 3240 0 1 {name=l42 lab=s2_2}
C {lab_wire.sym} 40 3320 0 1 {name=l43 lab=s2_3}
C {lab_wire.sym} 40 3400 0 1 {name=l44 lab=j3}
C {lab_wire.sym} 40 3480 0 1 {name=l45 lab=s3_1}
C {lab_wire.sym} 40 3560 0 1 {name=l46 lab=s3_2}
C {lab_wire.sym} 40 3640 0 1 {name=l47 lab=s3_3}
C {lab_wire.sym} 40 3720 0 1 {name=l48 lab=s3_4}
C {lab_wire.sym} 40 3800 0 1 {name=l49 lab=s3_5}
C {lab_wire.sym} 40 3880 0 1 {name=l50 lab=s3_6}
C {lab_wire.sym} 40 3960 0 1 {name=l51 lab=s3_7}
C {lab_pin.sym} 40 4040 0 1 {name=l52 lab=bottom}
N 20 0 0 0 {lab=vss}
N 20 80 0 80 {lab=vss}
N 20 160 0 160 {lab=vss}
N 20 240 0 240 {lab=vss}
N 20 320 0 320 {lab=vss}
N 20 400 0 400 {lab=vss}
N 20 480 0 480 {lab=vss}
N 20 560 0 560 {lab=vss}
N 20 640 0 640 {lab=vss}
N 20 720 0 720 {lab=vss}
N 20 800 0 800 {lab=vss}
N 20 880 0 880 {lab=vss}
N 20 960 0 960 {lab=vss}
N 20 1040 0 1040 {lab=vss}
N 20 1120 0 1120 {lab=vss}
N 20 1200 0 1200 {lab=vss}
N 20 1280 0 1280 {lab=vss}
N 20 1360 0 1360 {lab=vss}
N 20 1440 0 1440 {lab=vss}
N 20 1520 0 1520 {lab=vss}
N 20 1600 0 1600 {lab=vss}
N 20 1680 0 1680 {lab=vss}
N 20 1760 0 1760 {lab=vss}
N 20 1840 0 1840 {lab=vss}
N 20 1920 0 1920 {lab=vss}
N 20 2000 0 2000 {lab=vss}
N 20 2080 0 2080 {lab=vss}
N 20 2160 0 2160 {lab=vss}
N 20 2240 0 2240 {lab=vss}
N 20 2320 0 2320 {lab=vss}
N 20 2400 0 2400 {lab=vss}
N 20 2480 0 2480 {lab=vss}
N 20 2560 0 2560 {lab=vss}
N 20 2640 0 2640 {lab=vss}
N 20 2720 0 2720 {lab=vss}
N 20 2800 0 2800 {lab=vss}
N 20 2880 0 2880 {lab=vss}
N 20 2960 0 2960 {lab=vss}
N 20 3040 0 3040 {lab=vss}
N 20 3120 0 3120 {lab=vss}
N 20 3200 0 3200 {lab=vss}
N 20 3280 0 3280 {lab=vss}
N 20 3360 0 3360 {lab=vss}
N 20 3440 0 3440 {lab=vss}
N 20 3520 0 3520 {lab=vss}
N 20 3600 0 3600 {lab=vss}
N 20 3680 0 3680 {lab=vss}
N 20 3760 0 3760 {lab=vss}
N 20 3840 0 3840 {lab=vss}
N 20 3920 0 3920 {lab=vss}
N 20 4000 0 4000 {lab=vss}
N 0 -40 0 4000 {lab=vss}
C {lab_pin.sym} 0 -40 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 200 2880 0 0 {name=M0 W=120 L=0.15 nf=24 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 40 2840 220 2840 {lab=j0}
N 40 2920 220 2920 {lab=j1}
N 220 2840 220 2850 {lab=j0}
N 220 2910 220 2920 {lab=j1}
C {lab_pin.sym} 180 2880 0 0 {name=l54 lab=trim_n0}
C {sky130_fd_pr/nfet3_01v8.sym} 200 3000 0 0 {name=M1 W=120 L=0.15 nf=24 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 40 3080 220 3080 {lab=j2}
N 220 2920 220 2970 {lab=j1}
N 220 3030 220 3080 {lab=j2}
C {lab_pin.sym} 180 3000 0 0 {name=l55 lab=trim_n1}
C {sky130_fd_pr/nfet3_01v8.sym} 200 3240 0 0 {name=M2 W=120 L=0.15 nf=24 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 40 3400 220 3400 {lab=j3}
N 220 3080 220 3210 {lab=j2}
N 220 3270 220 3400 {lab=j3}
C {lab_pin.sym} 180 3240 0 0 {name=l56 lab=trim_n2}
C {sky130_fd_pr/nfet3_01v8.sym} 200 3720 0 0 {name=M3 W=120 L=0.15 nf=24 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 40 4040 220 4040 {lab=bottom}
N 220 3400 220 3690 {lab=j3}
N 220 3750 220 4040 {lab=bottom}
C {lab_pin.sym} 180 3720 0 0 {name=l57 lab=trim_n3}
C {sky130_fd_pr/res_xhigh_po.sym} 540 0 0 0 {name=RD0 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 540 -30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 740 0 0 0 {name=RD1 W=2.85 L=8.2 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 740 -30 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l63 lab=vss}
C {iopin.sym} 940 -140 0 0 {name=p1 lab=top}
C {iopin.sym} 940 -100 0 0 {name=p2 lab=bottom}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=trim_n0}
C {ipin.sym} -160 -100 0 0 {name=p4 lab=trim_n1}
C {ipin.sym} -160 -60 0 0 {name=p5 lab=trim_n2}
C {ipin.sym} -160 -20 0 0 {name=p6 lab=trim_n3}
C {iopin.sym} 940 -60 0 0 {name=p7 lab=vss}
