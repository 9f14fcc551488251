v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 5480 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {cs_array.sym} 200 0 0 0 {name=Xcs_array_left}
C {lab_pin.sym} 280 -660 1 0 {name=l1 lab=k1_0}
C {lab_pin.sym} 280 -640 1 0 {name=l2 lab=k2_0}
C {lab_pin.sym} 280 -620 1 0 {name=l3 lab=k3_0}
C {lab_pin.sym} 280 -600 1 0 {name=l4 lab=k4_0}
C {lab_pin.sym} 280 -580 1 0 {name=l5 lab=k5_0}
C {lab_pin.sym} 280 -560 1 0 {name=l6 lab=k6_0}
C {lab_pin.sym} 280 -540 1 0 {name=l7 lab=k7_0}
C {lab_pin.sym} 280 -520 1 0 {name=l8 lab=k8_0}
C {lab_pin.sym} 280 -500 1 0 {name=l9 lab=k9_0}
C {lab_pin.sym} 280 -480 1 0 {name=l10 lab=k10_0}
C {lab_pin.sym} 280 -460 1 0 {name=l11 lab=k11_0}
C {lab_pin.sym} 280 -440 1 0 {name=l12 lab=k12_0}
C {lab_pin.sym} 280 -420 1 0 {name=l13 lab=k13_0}
C {lab_pin.sym} 280 -400 1 0 {name=l14 lab=k14_0}
C {lab_pin.sym} 280 -380 1 0 {name=l15 lab=k15_0}
C {lab_pin.sym} 280 -360 1 0 {name=l16 lab=k16_0}
C {lab_pin.sym} 280 -340 1 0 {name=l17 lab=k17_0}
C {lab_pin.sym} 280 -320 1 0 {name=l18 lab=k18_0}
C {lab_pin.sym} 280 -300 1 0 {name=l19 lab=k19_0}
C {lab_pin.sym} 280 -280 1 0 {name=l20 lab=k20_0}
C {lab_pin.sym} 280 -260 1 0 {name=l21 lab=k21_0}
C {lab_pin.sym} 280 -240 1 0 {name=l22 lab=k22_0}
C {lab_pin.sym} 280 -220 1 0 {name=l23 lab=k23_0}
C {lab_pin.sym} 280 -200 1 0 {name=l24 lab=k24_0}
C {lab_pin.sym} 280 -180 1 0 {name=l25 lab=k25_0}
C {lab_pin.sym} 280 -160 1 0 {name=l26 lab=k26_0}
C {lab_pin.sym} 280 -140 1 0 {name=l27 lab=k27_0}
C {lab_pin.sym} 280 -120 1 0 {name=l28 lab=k28_0}
C {lab_pin.sym} 280 -100 1 0 {name=l29 lab=k29_0}
C {lab_pin.sym} 280 -80 0 1 {name=l30 lab=k30_0}
C {lab_pin.sym} 280 -60 0 1 {name=l31 lab=k31_0}
C {lab_pin.sym} 280 -40 0 1 {name=l32 lab=k32_0}
C {lab_pin.sym} 280 -20 0 1 {name=l33 lab=k33_0}
C {lab_pin.sym} 280 0 0 1 {name=l34 lab=k34_0}
C {lab_pin.sym} 280 20 0 1 {name=l35 lab=k35_0}
C {lab_pin.sym} 280 40 0 1 {name=l36 lab=k36_0}
C {lab_pin.sym} 280 60 0 1 {name=l37 lab=k37_0}
C {lab_pin.sym} 280 80 0 1 {name=l38 lab=k38_0}
C {lab_pin.sym} 280 100 3 0 {name=l39 lab=k39_0}
C {lab_pin.sym} 280 120 3 0 {name=l40 lab=k40_0}
C {lab_pin.sym} 280 140 3 0 {name=l41 lab=k41_0}
C {lab_pin.sym} 280 160 3 0 {name=l42 lab=k42_0}
C {lab_pin.sym} 280 180 3 0 {name=l43 lab=k43_0}
C {lab_pin.sym} 280 200 3 0 {name=l44 lab=k44_0}
C {lab_pin.sym} 280 220 3 0 {name=l45 lab=k45_0}
C {lab_pin.sym} 280 240 3 0 {name=l46 lab=k46_0}
C {lab_pin.sym} 280 260 3 0 {name=l47 lab=k47_0}
C {lab_pin.sym} 280 280 3 0 {name=l48 lab=k48_0}
C {lab_pin.sym} 280 300 3 0 {name=l49 lab=k49_0}
C {lab_pin.sym} 280 320 3 0 {name=l50 lab=k50_0}
C {lab_pin.sym} 280 340 3 0 {name=l51 lab=k51_0}
C {lab_pin.sym} 280 360 3 0 {name=l52 lab=k52_0}
C {lab_pin.sym} 280 380 3 0 {name=l53 lab=k53_0}
C {lab_pin.sym} 280 400 3 0 {name=l54 lab=k54_0}
C {lab_pin.sym} 280 420 3 0 {name=l55 lab=k55_0}
C {lab_pin.sym} 280 440 3 0 {name=l56 lab=k56_0}
C {lab_pin.sym} 280 460 3 0 {name=l57 lab=k57_0}
C {lab_pin.sym} 280 480 3 0 {name=l58 lab=k58_0}
C {lab_pin.sym} 280 500 3 0 {name=l59 lab=k59_0}
C {lab_pin.sym} 280 520 3 0 {name=l60 lab=k60_0}
C {lab_pin.sym} 280 540 3 0 {name=l61 lab=k61_0}
C {lab_pin.sym} 280 560 3 0 {name=l62 lab=k62_0}
C {lab_pin.sym} 280 580 3 0 {name=l63 lab=k63_0}
C {lab_pin.sym} 280 600 3 0 {name=l64 lab=b0_0}
C {lab_pin.sym} 280 620 3 0 {name=l65 lab=b1_0}
C {lab_pin.sym} 280 640 3 0 {name=l66 lab=b2_0}
C {lab_pin.sym} 280 660 3 0 {name=l67 lab=b3_0}
C {lab_pin.sym} 200 -710 1 0 {name=l68 lab=vdda_0}
C {lab_pin.sym} 120 0 0 0 {name=l69 lab=vb1_0}
C {lab_pin.sym} 200 710 3 0 {name=l70 lab=vss}
C {cs_array.sym} 600 0 0 0 {name=Xcs_array_right}
C {lab_pin.sym} 680 -660 1 0 {name=l71 lab=k1_1}
C {lab_pin.sym} 680 -640 1 0 {name=l72 lab=k2_1}
C {lab_pin.sym} 680 -620 1 0 {name=l73 lab=k3_1}
C {lab_pin.sym} 680 -600 1 0 {name=l74 lab=k4_1}
C {lab_pin.sym} 680 -580 1 0 {name=l75 lab=k5_1}
C {lab_pin.sym} 680 -560 1 0 {name=l76 lab=k6_1}
C {lab_pin.sym} 680 -540 1 0 {name=l77 lab=k7_1}
C {lab_pin.sym} 680 -520 1 0 {name=l78 lab=k8_1}
C {lab_pin.sym} 680 -500 1 0 {name=l79 lab=k9_1}
C {lab_pin.sym} 680 -480 1 0 {name=l80 lab=k10_1}
C {lab_pin.sym} 680 -460 1 0 {name=l81 lab=k11_1}
C {lab_pin.sym} 680 -440 1 0 {name=l82 lab=k12_1}
C {lab_pin.sym} 680 -420 1 0 {name=l83 lab=k13_1}
C {lab_pin.sym} 680 -400 1 0 {name=l84 lab=k14_1}
C {lab_pin.sym} 680 -380 1 0 {name=l85 lab=k15_1}
C {lab_pin.sym} 680 -360 1 0 {name=l86 lab=k16_1}
C {lab_pin.sym} 680 -340 1 0 {name=l87 lab=k17_1}
C {lab_pin.sym} 680 -320 1 0 {name=l88 lab=k18_1}
C {lab_pin.sym} 680 -300 1 0 {name=l89 lab=k19_1}
C {lab_pin.sym} 680 -280 1 0 {name=l90 lab=k20_1}
C {lab_pin.sym} 680 -260 1 0 {name=l91 lab=k21_1}
C {lab_pin.sym} 680 -240 1 0 {name=l92 lab=k22_1}
C {lab_pin.sym} 680 -220 1 0 {name=l93 lab=k23_1}
C {lab_pin.sym} 680 -200 1 0 {name=l94 lab=k24_1}
C {lab_pin.sym} 680 -180 1 0 {name=l95 lab=k25_1}
C {lab_pin.sym} 680 -160 1 0 {name=l96 lab=k26_1}
C {lab_pin.sym} 680 -140 1 0 {name=l97 lab=k27_1}
C {lab_pin.sym} 680 -120 1 0 {name=l98 lab=k28_1}
C {lab_pin.sym} 680 -100 1 0 {name=l99 lab=k29_1}
C {lab_pin.sym} 680 -80 0 1 {name=l100 lab=k30_1}
C {lab_pin.sym} 680 -60 0 1 {name=l101 lab=k31_1}
C {lab_pin.sym} 680 -40 0 1 {name=l102 lab=k32_1}
C {lab_pin.sym} 680 -20 0 1 {name=l103 lab=k33_1}
C {lab_pin.sym} 680 0 0 1 {name=l104 lab=k34_1}
C {lab_pin.sym} 680 20 0 1 {name=l105 lab=k35_1}
C {lab_pin.sym} 680 40 0 1 {name=l106 lab=k36_1}
C {lab_pin.sym} 680 60 0 1 {name=l107 lab=k37_1}
C {lab_pin.sym} 680 80 0 1 {name=l108 lab=k38_1}
C {lab_pin.sym} 680 100 3 0 {name=l109 lab=k39_1}
C {lab_pin.sym} 680 120 3 0 {name=l110 lab=k40_1}
C {lab_pin.sym} 680 140 3 0 {name=l111 lab=k41_1}
C {lab_pin.sym} 680 160 3 0 {name=l112 lab=k42_1}
C {lab_pin.sym} 680 180 3 0 {name=l113 lab=k43_1}
C {lab_pin.sym} 680 200 3 0 {name=l114 lab=k44_1}
C {lab_pin.sym} 680 220 3 0 {name=l115 lab=k45_1}
C {lab_pin.sym} 680 240 3 0 {name=l116 lab=k46_1}
C {lab_pin.sym} 680 260 3 0 {name=l117 lab=k47_1}
C {lab_pin.sym} 680 280 3 0 {name=l118 lab=k48_1}
C {lab_pin.sym} 680 300 3 0 {name=l119 lab=k49_1}
C {lab_pin.sym} 680 320 3 0 {name=l120 lab=k50_1}
C {lab_pin.sym} 680 340 3 0 {name=l121 lab=k51_1}
C {lab_pin.sym} 680 360 3 0 {name=l122 lab=k52_1}
C {lab_pin.sym} 680 380 3 0 {name=l123 lab=k53_1}
C {lab_pin.sym} 680 400 3 0 {name=l124 lab=k54_1}
C {lab_pin.sym} 680 420 3 0 {name=l125 lab=k55_1}
C {lab_pin.sym} 680 440 3 0 {name=l126 lab=k56_1}
C {lab_pin.sym} 680 460 3 0 {name=l127 lab=k57_1}
C {lab_pin.sym} 680 480 3 0 {name=l128 lab=k58_1}
C {lab_pin.sym} 680 500 3 0 {name=l129 lab=k59_1}
C {lab_pin.sym} 680 520 3 0 {name=l130 lab=k60_1}
C {lab_pin.sym} 680 540 3 0 {name=l131 lab=k61_1}
C {lab_pin.sym} 680 560 3 0 {name=l132 lab=k62_1}
C {lab_pin.sym} 680 580 3 0 {name=l133 lab=k63_1}
C {lab_pin.sym} 680 600 3 0 {name=l134 lab=b0_1}
C {lab_pin.sym} 680 620 3 0 {name=l135 lab=b1_1}
C {lab_pin.sym} 680 640 3 0 {name=l136 lab=b2_1}
C {lab_pin.sym} 680 660 3 0 {name=l137 lab=b3_1}
C {lab_pin.sym} 600 -710 1 0 {name=l138 lab=vdda_1}
C {lab_pin.sym} 520 0 0 0 {name=l139 lab=vb1_1}
C {lab_pin.sym} 600 710 3 0 {name=l140 lab=vss}
C {opin.sym} 840 -140 0 0 {name=p1 lab=k1_0}
C {opin.sym} 840 -100 0 0 {name=p2 lab=k2_0}
C {opin.sym} 840 -60 0 0 {name=p3 lab=k3_0}
C {opin.sym} 840 -20 0 0 {name=p4 lab=k4_0}
C {opin.sym} 840 20 0 0 {name=p5 lab=k5_0}
C {opin.sym} 840 60 0 0 {name=p6 lab=k6_0}
C {opin.sym} 840 100 0 0 {name=p7 lab=k7_0}
C {opin.sym} 840 140 0 0 {name=p8 lab=k8_0}
C {opin.sym} 840 180 0 0 {name=p9 lab=k9_0}
C {opin.sym} 840 220 0 0 {name=p10 lab=k10_0}
C {opin.sym} 840 260 0 0 {name=p11 lab=k11_0}
C {opin.sym} 840 300 0 0 {name=p12 lab=k12_0}
C {opin.sym} 840 340 0 0 {name=p13 lab=k13_0}
C {opin.sym} 840 380 0 0 {name=p14 lab=k14_0}
C {opin.sym} 840 420 0 0 {name=p15 lab=k15_0}
C {opin.sym} 840 460 0 0 {name=p16 lab=k16_0}
C {opin.sym} 840 500 0 0 {name=p17 lab=k17_0}
C {opin.sym} 840 540 0 0 {name=p18 lab=k18_0}
C {opin.sym} 840 580 0 0 {name=p19 lab=k19_0}
C {opin.sym} 840 620 0 0 {name=p20 lab=k20_0}
C {opin.sym} 840 660 0 0 {name=p21 lab=k21_0}
C {opin.sym} 840 700 0 0 {name=p22 lab=k22_0}
C {opin.sym} 840 740 0 0 {name=p23 lab=k23_0}
C {opin.sym} 840 780 0 0 {name=p24 lab=k24_0}
C {opin.sym} 840 820 0 0 {name=p25 lab=k25_0}
C {opin.sym} 840 860 0 0 {name=p26 lab=k26_0}
C {opin.sym} 840 900 0 0 {name=p27 lab=k27_0}
C {opin.sym} 840 940 0 0 {name=p28 lab=k28_0}
C {opin.sym} 840 980 0 0 {name=p29 lab=k29_0}
C {opin.sym} 840 1020 0 0 {name=p30 lab=k30_0}
C {opin.sym} 840 1060 0 0 {name=p31 lab=k31_0}
C {opin.sym} 840 1100 0 0 {name=p32 lab=k32_0}
C {opin.sym} 840 1140 0 0 {name=p33 lab=k33_0}
C {opin.sym} 840 1180 0 0 {name=p34 lab=k34_0}
C {opin.sym} 840 1220 0 0 {name=p35 lab=k35_0}
C {opin.sym} 840 1260 0 0 {name=p36 lab=k36_0}
C {opin.sym} 840 1300 0 0 {name=p37 lab=k37_0}
C {opin.sym} 840 1340 0 0 {name=p38 lab=k38_0}
C {opin.sym} 840 1380 0 0 {name=p39 lab=k39_0}
C {opin.sym} 840 1420 0 0 {name=p40 lab=k40_0}
C {opin.sym} 840 1460 0 0 {name=p41 lab=k41_0}
C {opin.sym} 840 1500 0 0 {name=p42 lab=k42_0}
C {opin.sym} 840 1540 0 0 {name=p43 lab=k43_0}
C {opin.sym} 840 1580 0 0 {name=p44 lab=k44_0}
C {opin.sym} 840 1620 0 0 {name=p45 lab=k45_0}
C {opin.sym} 840 1660 0 0 {name=p46 lab=k46_0}
C {opin.sym} 840 1700 0 0 {name=p47 lab=k47_0}
C {opin.sym} 840 1740 0 0 {name=p48 lab=k48_0}
C {opin.sym} 840 1780 0 0 {name=p49 lab=k49_0}
C {opin.sym} 840 1820 0 0 {name=p50 lab=k50_0}
C {opin.sym} 840 1860 0 0 {name=p51 lab=k51_0}
C {opin.sym} 840 1900 0 0 {name=p52 lab=k52_0}
C {opin.sym} 840 1940 0 0 {name=p53 lab=k53_0}
C {opin.sym} 840 1980 0 0 {name=p54 lab=k54_0}
C {opin.sym} 840 2020 0 0 {name=p55 lab=k55_0}
C {opin.sym} 840 2060 0 0 {name=p56 lab=k56_0}
C {opin.sym} 840 2100 0 0 {name=p57 lab=k57_0}
C {opin.sym} 840 2140 0 0 {name=p58 lab=k58_0}
C {opin.sym} 840 2180 0 0 {name=p59 lab=k59_0}
C {opin.sym} 840 2220 0 0 {name=p60 lab=k60_0}
C {opin.sym} 840 2260 0 0 {name=p61 lab=k61_0}
C {opin.sym} 840 2300 0 0 {name=p62 lab=k62_0}
C {opin.sym} 840 2340 0 0 {name=p63 lab=k63_0}
C {opin.sym} 840 2380 0 0 {name=p64 lab=b0_0}
C {opin.sym} 840 2420 0 0 {name=p65 lab=b1_0}
C {opin.sym} 840 2460 0 0 {name=p66 lab=b2_0}
C {opin.sym} 840 2500 0 0 {name=p67 lab=b3_0}
C {iopin.sym} 840 2540 0 0 {name=p68 lab=vdda_0}
C {ipin.sym} -160 -140 0 0 {name=p69 lab=vb1_0}
C {opin.sym} 840 2580 0 0 {name=p70 lab=k1_1}
C {opin.sym} 840 2620 0 0 {name=p71 lab=k2_1}
C {opin.sym} 840 2660 0 0 {name=p72 lab=k3_1}
C {opin.sym} 840 2700 0 0 {name=p73 lab=k4_1}
C {opin.sym} 840 2740 0 0 {name=p74 lab=k5_1}
C {opin.sym} 840 2780 0 0 {name=p75 lab=k6_1}
C {opin.sym} 840 2820 0 0 {name=p76 lab=k7_1}
C {opin.sym} 840 2860 0 0 {name=p77 lab=k8_1}
C {opin.sym} 840 2900 0 0 {name=p78 lab=k9_1}
C {opin.sym} 840 2940 0 0 {name=p79 lab=k10_1}
C {opin.sym} 840 2980 0 0 {name=p80 lab=k11_1}
C {opin.sym} 840 3020 0 0 {name=p81 lab=k12_1}
C {opin.sym} 840 3060 0 0 {name=p82 lab=k13_1}
C {opin.sym} 840 3100 0 0 {name=p83 lab=k14_1}
C {opin.sym} 840 3140 0 0 {name=p84 lab=k15_1}
C {opin.sym} 840 3180 0 0 {name=p85 lab=k16_1}
C {opin.sym} 840 3220 0 0 {name=p86 lab=k17_1}
C {opin.sym} 840 3260 0 0 {name=p87 lab=k18_1}
C {opin.sym} 840 3300 0 0 {name=p88 lab=k19_1}
C {opin.sym} 840 3340 0 0 {name=p89 lab=k20_1}
C {opin.sym} 840 3380 0 0 {name=p90 lab=k21_1}
C {opin.sym} 840 3420 0 0 {name=p91 lab=k22_1}
C {opin.sym} 840 3460 0 0 {name=p92 lab=k23_1}
C {opin.sym} 840 3500 0 0 {name=p93 lab=k24_1}
C {opin.sym} 840 3540 0 0 {name=p94 lab=k25_1}
C {opin.sym} 840 3580 0 0 {name=p95 lab=k26_1}
C {opin.sym} 840 3620 0 0 {name=p96 lab=k27_1}
C {opin.sym} 840 3660 0 0 {name=p97 lab=k28_1}
C {opin.sym} 840 3700 0 0 {name=p98 lab=k29_1}
C {opin.sym} 840 3740 0 0 {name=p99 lab=k30_1}
C {opin.sym} 840 3780 0 0 {name=p100 lab=k31_1}
C {opin.sym} 840 3820 0 0 {name=p101 lab=k32_1}
C {opin.sym} 840 3860 0 0 {name=p102 lab=k33_1}
C {opin.sym} 840 3900 0 0 {name=p103 lab=k34_1}
C {opin.sym} 840 3940 0 0 {name=p104 lab=k35_1}
C {opin.sym} 840 3980 0 0 {name=p105 lab=k36_1}
C {opin.sym} 840 4020 0 0 {name=p106 lab=k37_1}
C {opin.sym} 840 4060 0 0 {name=p107 lab=k38_1}
C {opin.sym} 840 4100 0 0 {name=p108 lab=k39_1}
C {opin.sym} 840 4140 0 0 {name=p109 lab=k40_1}
C {opin.sym} 840 4180 0 0 {name=p110 lab=k41_1}
C {opin.sym} 840 4220 0 0 {name=p111 lab=k42_1}
C {opin.sym} 840 4260 0 0 {name=p112 lab=k43_1}
C {opin.sym} 840 4300 0 0 {name=p113 lab=k44_1}
C {opin.sym} 840 4340 0 0 {name=p114 lab=k45_1}
C {opin.sym} 840 4380 0 0 {name=p115 lab=k46_1}
C {opin.sym} 840 4420 0 0 {name=p116 lab=k47_1}
C {opin.sym} 840 4460 0 0 {name=p117 lab=k48_1}
C {opin.sym} 840 4500 0 0 {name=p118 lab=k49_1}
C {opin.sym} 840 4540 0 0 {name=p119 lab=k50_1}
C {opin.sym} 840 4580 0 0 {name=p120 lab=k51_1}
C {opin.sym} 840 4620 0 0 {name=p121 lab=k52_1}
C {opin.sym} 840 4660 0 0 {name=p122 lab=k53_1}
C {opin.sym} 840 4700 0 0 {name=p123 lab=k54_1}
C {opin.sym} 840 4740 0 0 {name=p124 lab=k55_1}
C {opin.sym} 840 4780 0 0 {name=p125 lab=k56_1}
C {opin.sym} 840 4820 0 0 {name=p126 lab=k57_1}
C {opin.sym} 840 4860 0 0 {name=p127 lab=k58_1}
C {opin.sym} 840 4900 0 0 {name=p128 lab=k59_1}
C {opin.sym} 840 4940 0 0 {name=p129 lab=k60_1}
C {opin.sym} 840 4980 0 0 {name=p130 lab=k61_1}
C {opin.sym} 840 5020 0 0 {name=p131 lab=k62_1}
C {opin.sym} 840 5060 0 0 {name=p132 lab=k63_1}
C {opin.sym} 840 5100 0 0 {name=p133 lab=b0_1}
C {opin.sym} 840 5140 0 0 {name=p134 lab=b1_1}
C {opin.sym} 840 5180 0 0 {name=p135 lab=b2_1}
C {opin.sym} 840 5220 0 0 {name=p136 lab=b3_1}
C {iopin.sym} 840 5260 0 0 {name=p137 lab=vdda_1}
C {ipin.sym} -160 -100 0 0 {name=p138 lab=vb1_1}
C {iopin.sym} 840 5300 0 0 {name=p139 lab=vss}
