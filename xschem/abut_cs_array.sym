v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -1360 60 -1360 {}
L 4 60 -1360 60 1360 {}
L 4 60 1360 -60 1360 {}
L 4 -60 1360 -60 -1360 {}
L 4 80 -1330 60 -1330 {}
L 4 80 -1310 60 -1310 {}
L 4 80 -1290 60 -1290 {}
L 4 80 -1270 60 -1270 {}
L 4 80 -1250 60 -1250 {}
L 4 80 -1230 60 -1230 {}
L 4 80 -1210 60 -1210 {}
L 4 80 -1190 60 -1190 {}
L 4 80 -1170 60 -1170 {}
L 4 80 -1150 60 -1150 {}
L 4 80 -1130 60 -1130 {}
L 4 80 -1110 60 -1110 {}
L 4 80 -1090 60 -1090 {}
L 4 80 -1070 60 -1070 {}
L 4 80 -1050 60 -1050 {}
L 4 80 -1030 60 -1030 {}
L 4 80 -1010 60 -1010 {}
L 4 80 -990 60 -990 {}
L 4 80 -970 60 -970 {}
L 4 80 -950 60 -950 {}
L 4 80 -930 60 -930 {}
L 4 80 -910 60 -910 {}
L 4 80 -890 60 -890 {}
L 4 80 -870 60 -870 {}
L 4 80 -850 60 -850 {}
L 4 80 -830 60 -830 {}
L 4 80 -810 60 -810 {}
L 4 80 -790 60 -790 {}
L 4 80 -770 60 -770 {}
L 4 80 -750 60 -750 {}
L 4 80 -730 60 -730 {}
L 4 80 -710 60 -710 {}
L 4 80 -690 60 -690 {}
L 4 80 -670 60 -670 {}
L 4 80 -650 60 -650 {}
L 4 80 -630 60 -630 {}
L 4 80 -610 60 -610 {}
L 4 80 -590 60 -590 {}
L 4 80 -570 60 -570 {}
L 4 80 -550 60 -550 {}
L 4 80 -530 60 -530 {}
L 4 80 -510 60 -510 {}
L 4 80 -490 60 -490 {}
L 4 80 -470 60 -470 {}
L 4 80 -450 60 -450 {}
L 4 80 -430 60 -430 {}
L 4 80 -410 60 -410 {}
L 4 80 -390 60 -390 {}
L 4 80 -370 60 -370 {}
L 4 80 -350 60 -350 {}
L 4 80 -330 60 -330 {}
L 4 80 -310 60 -310 {}
L 4 80 -290 60 -290 {}
L 4 80 -270 60 -270 {}
L 4 80 -250 60 -250 {}
L 4 80 -230 60 -230 {}
L 4 80 -210 60 -210 {}
L 4 80 -190 60 -190 {}
L 4 80 -170 60 -170 {}
L 4 80 -150 60 -150 {}
L 4 80 -130 60 -130 {}
L 4 80 -110 60 -110 {}
L 4 80 -90 60 -90 {}
L 4 80 -70 60 -70 {}
L 4 80 -50 60 -50 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
L 4 -20 -1380 -20 -1360 {}
L 4 -80 -10 -60 -10 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
L 4 80 50 60 50 {}
L 4 80 70 60 70 {}
L 4 80 90 60 90 {}
L 4 80 110 60 110 {}
L 4 80 130 60 130 {}
L 4 80 150 60 150 {}
L 4 80 170 60 170 {}
L 4 80 190 60 190 {}
L 4 80 210 60 210 {}
L 4 80 230 60 230 {}
L 4 80 250 60 250 {}
L 4 80 270 60 270 {}
L 4 80 290 60 290 {}
L 4 80 310 60 310 {}
L 4 80 330 60 330 {}
L 4 80 350 60 350 {}
L 4 80 370 60 370 {}
L 4 80 390 60 390 {}
L 4 80 410 60 410 {}
L 4 80 430 60 430 {}
L 4 80 450 60 450 {}
L 4 80 470 60 470 {}
L 4 80 490 60 490 {}
L 4 80 510 60 510 {}
L 4 80 530 60 530 {}
L 4 80 550 60 550 {}
L 4 80 570 60 570 {}
L 4 80 590 60 590 {}
L 4 80 610 60 610 {}
L 4 80 630 60 630 {}
L 4 80 650 60 650 {}
L 4 80 670 60 670 {}
L 4 80 690 60 690 {}
L 4 80 710 60 710 {}
L 4 80 730 60 730 {}
L 4 80 750 60 750 {}
L 4 80 770 60 770 {}
L 4 80 790 60 790 {}
L 4 80 810 60 810 {}
L 4 80 830 60 830 {}
L 4 80 850 60 850 {}
L 4 80 870 60 870 {}
L 4 80 890 60 890 {}
L 4 80 910 60 910 {}
L 4 80 930 60 930 {}
L 4 80 950 60 950 {}
L 4 80 970 60 970 {}
L 4 80 990 60 990 {}
L 4 80 1010 60 1010 {}
L 4 80 1030 60 1030 {}
L 4 80 1050 60 1050 {}
L 4 80 1070 60 1070 {}
L 4 80 1090 60 1090 {}
L 4 80 1110 60 1110 {}
L 4 80 1130 60 1130 {}
L 4 80 1150 60 1150 {}
L 4 80 1170 60 1170 {}
L 4 80 1190 60 1190 {}
L 4 80 1210 60 1210 {}
L 4 80 1230 60 1230 {}
L 4 80 1250 60 1250 {}
L 4 80 1270 60 1270 {}
L 4 80 1290 60 1290 {}
L 4 80 1310 60 1310 {}
L 4 80 1330 60 1330 {}
L 4 20 -1380 20 -1360 {}
L 4 -80 10 -60 10 {}
L 4 0 1380 0 1360 {}
B 5 77.5 -1332.5 82.5 -1327.5 {name=k1_0 dir=out}
B 5 77.5 -1312.5 82.5 -1307.5 {name=k2_0 dir=out}
B 5 77.5 -1292.5 82.5 -1287.5 {name=k3_0 dir=out}
B 5 77.5 -1272.5 82.5 -1267.5 {name=k4_0 dir=out}
B 5 77.5 -1252.5 82.5 -1247.5 {name=k5_0 dir=out}
B 5 77.5 -1232.5 82.5 -1227.5 {name=k6_0 dir=out}
B 5 77.5 -1212.5 82.5 -1207.5 {name=k7_0 dir=out}
B 5 77.5 -1192.5 82.5 -1187.5 {name=k8_0 dir=out}
B 5 77.5 -1172.5 82.5 -1167.5 {name=k9_0 dir=out}
B 5 77.5 -1152.5 82.5 -1147.5 {name=k10_0 dir=out}
B 5 77.5 -1132.5 82.5 -1127.5 {name=k11_0 dir=out}
B 5 77.5 -1112.5 82.5 -1107.5 {name=k12_0 dir=out}
B 5 77.5 -1092.5 82.5 -1087.5 {name=k13_0 dir=out}
B 5 77.5 -1072.5 82.5 -1067.5 {name=k14_0 dir=out}
B 5 77.5 -1052.5 82.5 -1047.5 {name=k15_0 dir=out}
B 5 77.5 -1032.5 82.5 -1027.5 {name=k16_0 dir=out}
B 5 77.5 -1012.5 82.5 -1007.5 {name=k17_0 dir=out}
B 5 77.5 -992.5 82.5 -987.5 {name=k18_0 dir=out}
B 5 77.5 -972.5 82.5 -967.5 {name=k19_0 dir=out}
B 5 77.5 -952.5 82.5 -947.5 {name=k20_0 dir=out}
B 5 77.5 -932.5 82.5 -927.5 {name=k21_0 dir=out}
B 5 77.5 -912.5 82.5 -907.5 {name=k22_0 dir=out}
B 5 77.5 -892.5 82.5 -887.5 {name=k23_0 dir=out}
B 5 77.5 -872.5 82.5 -867.5 {name=k24_0 dir=out}
B 5 77.5 -852.5 82.5 -847.5 {name=k25_0 dir=out}
B 5 77.5 -832.5 82.5 -827.5 {name=k26_0 dir=out}
B 5 77.5 -812.5 82.5 -807.5 {name=k27_0 dir=out}
B 5 77.5 -792.5 82.5 -787.5 {name=k28_0 dir=out}
B 5 77.5 -772.5 82.5 -767.5 {name=k29_0 dir=out}
B 5 77.5 -752.5 82.5 -747.5 {name=k30_0 dir=out}
B 5 77.5 -732.5 82.5 -727.5 {name=k31_0 dir=out}
B 5 77.5 -712.5 82.5 -707.5 {name=k32_0 dir=out}
B 5 77.5 -692.5 82.5 -687.5 {name=k33_0 dir=out}
B 5 77.5 -672.5 82.5 -667.5 {name=k34_0 dir=out}
B 5 77.5 -652.5 82.5 -647.5 {name=k35_0 dir=out}
B 5 77.5 -632.5 82.5 -627.5 {name=k36_0 dir=out}
B 5 77.5 -612.5 82.5 -607.5 {name=k37_0 dir=out}
B 5 77.5 -592.5 82.5 -587.5 {name=k38_0 dir=out}
B 5 77.5 -572.5 82.5 -567.5 {name=k39_0 dir=out}
B 5 77.5 -552.5 82.5 -547.5 {name=k40_0 dir=out}
B 5 77.5 -532.5 82.5 -527.5 {name=k41_0 dir=out}
B 5 77.5 -512.5 82.5 -507.5 {name=k42_0 dir=out}
B 5 77.5 -492.5 82.5 -487.5 {name=k43_0 dir=out}
B 5 77.5 -472.5 82.5 -467.5 {name=k44_0 dir=out}
B 5 77.5 -452.5 82.5 -447.5 {name=k45_0 dir=out}
B 5 77.5 -432.5 82.5 -427.5 {name=k46_0 dir=out}
B 5 77.5 -412.5 82.5 -407.5 {name=k47_0 dir=out}
B 5 77.5 -392.5 82.5 -387.5 {name=k48_0 dir=out}
B 5 77.5 -372.5 82.5 -367.5 {name=k49_0 dir=out}
B 5 77.5 -352.5 82.5 -347.5 {name=k50_0 dir=out}
B 5 77.5 -332.5 82.5 -327.5 {name=k51_0 dir=out}
B 5 77.5 -312.5 82.5 -307.5 {name=k52_0 dir=out}
B 5 77.5 -292.5 82.5 -287.5 {name=k53_0 dir=out}
B 5 77.5 -272.5 82.5 -267.5 {name=k54_0 dir=out}
B 5 77.5 -252.5 82.5 -247.5 {name=k55_0 dir=out}
B 5 77.5 -232.5 82.5 -227.5 {name=k56_0 dir=out}
B 5 77.5 -212.5 82.5 -207.5 {name=k57_0 dir=out}
B 5 77.5 -192.5 82.5 -187.5 {name=k58_0 dir=out}
B 5 77.5 -172.5 82.5 -167.5 {name=k59_0 dir=out}
B 5 77.5 -152.5 82.5 -147.5 {name=k60_0 dir=out}
B 5 77.5 -132.5 82.5 -127.5 {name=k61_0 dir=out}
B 5 77.5 -112.5 82.5 -107.5 {name=k62_0 dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=k63_0 dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=b0_0 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=b1_0 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=b2_0 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=b3_0 dir=out}
B 5 -22.5 -1382.5 -17.5 -1377.5 {name=vdda_0 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vb1_0 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=k1_1 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=k2_1 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=k3_1 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=k4_1 dir=out}
B 5 77.5 87.5 82.5 92.5 {name=k5_1 dir=out}
B 5 77.5 107.5 82.5 112.5 {name=k6_1 dir=out}
B 5 77.5 127.5 82.5 132.5 {name=k7_1 dir=out}
B 5 77.5 147.5 82.5 152.5 {name=k8_1 dir=out}
B 5 77.5 167.5 82.5 172.5 {name=k9_1 dir=out}
B 5 77.5 187.5 82.5 192.5 {name=k10_1 dir=out}
B 5 77.5 207.5 82.5 212.5 {name=k11_1 dir=out}
B 5 77.5 227.5 82.5 232.5 {name=k12_1 dir=out}
B 5 77.5 247.5 82.5 252.5 {name=k13_1 dir=out}
B 5 77.5 267.5 82.5 272.5 {name=k14_1 dir=out}
B 5 77.5 287.5 82.5 292.5 {name=k15_1 dir=out}
B 5 77.5 307.5 82.5 312.5 {name=k16_1 dir=out}
B 5 77.5 327.5 82.5 332.5 {name=k17_1 dir=out}
B 5 77.5 347.5 82.5 352.5 {name=k18_1 dir=out}
B 5 77.5 367.5 82.5 372.5 {name=k19_1 dir=out}
B 5 77.5 387.5 82.5 392.5 {name=k20_1 dir=out}
B 5 77.5 407.5 82.5 412.5 {name=k21_1 dir=out}
B 5 77.5 427.5 82.5 432.5 {name=k22_1 dir=out}
B 5 77.5 447.5 82.5 452.5 {name=k23_1 dir=out}
B 5 77.5 467.5 82.5 472.5 {name=k24_1 dir=out}
B 5 77.5 487.5 82.5 492.5 {name=k25_1 dir=out}
B 5 77.5 507.5 82.5 512.5 {name=k26_1 dir=out}
B 5 77.5 527.5 82.5 532.5 {name=k27_1 dir=out}
B 5 77.5 547.5 82.5 552.5 {name=k28_1 dir=out}
B 5 77.5 567.5 82.5 572.5 {name=k29_1 dir=out}
B 5 77.5 587.5 82.5 592.5 {name=k30_1 dir=out}
B 5 77.5 607.5 82.5 612.5 {name=k31_1 dir=out}
B 5 77.5 627.5 82.5 632.5 {name=k32_1 dir=out}
B 5 77.5 647.5 82.5 652.5 {name=k33_1 dir=out}
B 5 77.5 667.5 82.5 672.5 {name=k34_1 dir=out}
B 5 77.5 687.5 82.5 692.5 {name=k35_1 dir=out}
B 5 77.5 707.5 82.5 712.5 {name=k36_1 dir=out}
B 5 77.5 727.5 82.5 732.5 {name=k37_1 dir=out}
B 5 77.5 747.5 82.5 752.5 {name=k38_1 dir=out}
B 5 77.5 767.5 82.5 772.5 {name=k39_1 dir=out}
B 5 77.5 787.5 82.5 792.5 {name=k40_1 dir=out}
B 5 77.5 807.5 82.5 812.5 {name=k41_1 dir=out}
B 5 77.5 827.5 82.5 832.5 {name=k42_1 dir=out}
B 5 77.5 847.5 82.5 852.5 {name=k43_1 dir=out}
B 5 77.5 867.5 82.5 872.5 {name=k44_1 dir=out}
B 5 77.5 887.5 82.5 892.5 {name=k45_1 dir=out}
B 5 77.5 907.5 82.5 912.5 {name=k46_1 dir=out}
B 5 77.5 927.5 82.5 932.5 {name=k47_1 dir=out}
B 5 77.5 947.5 82.5 952.5 {name=k48_1 dir=out}
B 5 77.5 967.5 82.5 972.5 {name=k49_1 dir=out}
B 5 77.5 987.5 82.5 992.5 {name=k50_1 dir=out}
B 5 77.5 1007.5 82.5 1012.5 {name=k51_1 dir=out}
B 5 77.5 1027.5 82.5 1032.5 {name=k52_1 dir=out}
B 5 77.5 1047.5 82.5 1052.5 {name=k53_1 dir=out}
B 5 77.5 1067.5 82.5 1072.5 {name=k54_1 dir=out}
B 5 77.5 1087.5 82.5 1092.5 {name=k55_1 dir=out}
B 5 77.5 1107.5 82.5 1112.5 {name=k56_1 dir=out}
B 5 77.5 1127.5 82.5 1132.5 {name=k57_1 dir=out}
B 5 77.5 1147.5 82.5 1152.5 {name=k58_1 dir=out}
B 5 77.5 1167.5 82.5 1172.5 {name=k59_1 dir=out}
B 5 77.5 1187.5 82.5 1192.5 {name=k60_1 dir=out}
B 5 77.5 1207.5 82.5 1212.5 {name=k61_1 dir=out}
B 5 77.5 1227.5 82.5 1232.5 {name=k62_1 dir=out}
B 5 77.5 1247.5 82.5 1252.5 {name=k63_1 dir=out}
B 5 77.5 1267.5 82.5 1272.5 {name=b0_1 dir=out}
B 5 77.5 1287.5 82.5 1292.5 {name=b1_1 dir=out}
B 5 77.5 1307.5 82.5 1312.5 {name=b2_1 dir=out}
B 5 77.5 1327.5 82.5 1332.5 {name=b3_1 dir=out}
B 5 17.5 -1382.5 22.5 -1377.5 {name=vdda_1 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=vb1_1 dir=in}
B 5 -2.5 1377.5 2.5 1382.5 {name=vss dir=inout}
T {k1_0} 55 -1336 0 1 0.2 0.2 {}
T {k2_0} 55 -1316 0 1 0.2 0.2 {}
T {k3_0} 55 -1296 0 1 0.2 0.2 {}
T {k4_0} 55 -1276 0 1 0.2 0.2 {}
T {k5_0} 55 -1256 0 1 0.2 0.2 {}
T {k6_0} 55 -1236 0 1 0.2 0.2 {}
T {k7_0} 55 -1216 0 1 0.2 0.2 {}
T {k8_0} 55 -1196 0 1 0.2 0.2 {}
T {k9_0} 55 -1176 0 1 0.2 0.2 {}
T {k10_0} 55 -1156 0 1 0.2 0.2 {}
T {k11_0} 55 -1136 0 1 0.2 0.2 {}
T {k12_0} 55 -1116 0 1 0.2 0.2 {}
T {k13_0} 55 -1096 0 1 0.2 0.2 {}
T {k14_0} 55 -1076 0 1 0.2 0.2 {}
T {k15_0} 55 -1056 0 1 0.2 0.2 {}
T {k16_0} 55 -1036 0 1 0.2 0.2 {}
T {k17_0} 55 -1016 0 1 0.2 0.2 {}
T {k18_0} 55 -996 0 1 0.2 0.2 {}
T {k19_0} 55 -976 0 1 0.2 0.2 {}
T {k20_0} 55 -956 0 1 0.2 0.2 {}
T {k21_0} 55 -936 0 1 0.2 0.2 {}
T {k22_0} 55 -916 0 1 0.2 0.2 {}
T {k23_0} 55 -896 0 1 0.2 0.2 {}
T {k24_0} 55 -876 0 1 0.2 0.2 {}
T {k25_0} 55 -856 0 1 0.2 0.2 {}
T {k26_0} 55 -836 0 1 0.2 0.2 {}
T {k27_0} 55 -816 0 1 0.2 0.2 {}
T {k28_0} 55 -796 0 1 0.2 0.2 {}
T {k29_0} 55 -776 0 1 0.2 0.2 {}
T {k30_0} 55 -756 0 1 0.2 0.2 {}
T {k31_0} 55 -736 0 1 0.2 0.2 {}
T {k32_0} 55 -716 0 1 0.2 0.2 {}
T {k33_0} 55 -696 0 1 0.2 0.2 {}
T {k34_0} 55 -676 0 1 0.2 0.2 {}
T {k35_0} 55 -656 0 1 0.2 0.2 {}
T {k36_0} 55 -636 0 1 0.2 0.2 {}
T {k37_0} 55 -616 0 1 0.2 0.2 {}
T {k38_0} 55 -596 0 1 0.2 0.2 {}
T {k39_0} 55 -576 0 1 0.2 0.2 {}
T {k40_0} 55 -556 0 1 0.2 0.2 {}
T {k41_0} 55 -536 0 1 0.2 0.2 {}
T {k42_0} 55 -516 0 1 0.2 0.2 {}
T {k43_0} 55 -496 0 1 0.2 0.2 {}
T {k44_0} 55 -476 0 1 0.2 0.2 {}
T {k45_0} 55 -456 0 1 0.2 0.2 {}
T {k46_0} 55 -436 0 1 0.2 0.2 {}
T {k47_0} 55 -416 0 1 0.2 0.2 {}
T {k48_0} 55 -396 0 1 0.2 0.2 {}
T {k49_0} 55 -376 0 1 0.2 0.2 {}
T {k50_0} 55 -356 0 1 0.2 0.2 {}
T {k51_0} 55 -336 0 1 0.2 0.2 {}
T {k52_0} 55 -316 0 1 0.2 0.2 {}
T {k53_0} 55 -296 0 1 0.2 0.2 {}
T {k54_0} 55 -276 0 1 0.2 0.2 {}
T {k55_0} 55 -256 0 1 0.2 0.2 {}
T {k56_0} 55 -236 0 1 0.2 0.2 {}
T {k57_0} 55 -216 0 1 0.2 0.2 {}
T {k58_0} 55 -196 0 1 0.2 0.2 {}
T {k59_0} 55 -176 0 1 0.2 0.2 {}
T {k60_0} 55 -156 0 1 0.2 0.2 {}
T {k61_0} 55 -136 0 1 0.2 0.2 {}
T {k62_0} 55 -116 0 1 0.2 0.2 {}
T {k63_0} 55 -96 0 1 0.2 0.2 {}
T {b0_0} 55 -76 0 1 0.2 0.2 {}
T {b1_0} 55 -56 0 1 0.2 0.2 {}
T {b2_0} 55 -36 0 1 0.2 0.2 {}
T {b3_0} 55 -16 0 1 0.2 0.2 {}
T {vdda_0} -20 -1356 0 0 0.2 0.2 {hcenter=true}
T {vb1_0} -55 -16 0 0 0.2 0.2 {}
T {k1_1} 55 4 0 1 0.2 0.2 {}
T {k2_1} 55 24 0 1 0.2 0.2 {}
T {k3_1} 55 44 0 1 0.2 0.2 {}
T {k4_1} 55 64 0 1 0.2 0.2 {}
T {k5_1} 55 84 0 1 0.2 0.2 {}
T {k6_1} 55 104 0 1 0.2 0.2 {}
T {k7_1} 55 124 0 1 0.2 0.2 {}
T {k8_1} 55 144 0 1 0.2 0.2 {}
T {k9_1} 55 164 0 1 0.2 0.2 {}
T {k10_1} 55 184 0 1 0.2 0.2 {}
T {k11_1} 55 204 0 1 0.2 0.2 {}
T {k12_1} 55 224 0 1 0.2 0.2 {}
T {k13_1} 55 244 0 1 0.2 0.2 {}
T {k14_1} 55 264 0 1 0.2 0.2 {}
T {k15_1} 55 284 0 1 0.2 0.2 {}
T {k16_1} 55 304 0 1 0.2 0.2 {}
T {k17_1} 55 324 0 1 0.2 0.2 {}
T {k18_1} 55 344 0 1 0.2 0.2 {}
T {k19_1} 55 364 0 1 0.2 0.2 {}
T {k20_1} 55 384 0 1 0.2 0.2 {}
T {k21_1} 55 404 0 1 0.2 0.2 {}
T {k22_1} 55 424 0 1 0.2 0.2 {}
T {k23_1} 55 444 0 1 0.2 0.2 {}
T {k24_1} 55 464 0 1 0.2 0.2 {}
T {k25_1} 55 484 0 1 0.2 0.2 {}
T {k26_1} 55 504 0 1 0.2 0.2 {}
T {k27_1} 55 524 0 1 0.2 0.2 {}
T {k28_1} 55 544 0 1 0.2 0.2 {}
T {k29_1} 55 564 0 1 0.2 0.2 {}
T {k30_1} 55 584 0 1 0.2 0.2 {}
T {k31_1} 55 604 0 1 0.2 0.2 {}
T {k32_1} 55 624 0 1 0.2 0.2 {}
T {k33_1} 55 644 0 1 0.2 0.2 {}
T {k34_1} 55 664 0 1 0.2 0.2 {}
T {k35_1} 55 684 0 1 0.2 0.2 {}
T {k36_1} 55 704 0 1 0.2 0.2 {}
T {k37_1} 55 724 0 1 0.2 0.2 {}
T {k38_1} 55 744 0 1 0.2 0.2 {}
T {k39_1} 55 764 0 1 0.2 0.2 {}
T {k40_1} 55 784 0 1 0.2 0.2 {}
T {k41_1} 55 804 0 1 0.2 0.2 {}
T {k42_1} 55 824 0 1 0.2 0.2 {}
T {k43_1} 55 844 0 1 0.2 0.2 {}
T {k44_1} 55 864 0 1 0.2 0.2 {}
T {k45_1} 55 884 0 1 0.2 0.2 {}
T {k46_1} 55 904 0 1 0.2 0.2 {}
T {k47_1} 55 924 0 1 0.2 0.2 {}
T {k48_1} 55 944 0 1 0.2 0.2 {}
T {k49_1} 55 964 0 1 0.2 0.2 {}
T {k50_1} 55 984 0 1 0.2 0.2 {}
T {k51_1} 55 1004 0 1 0.2 0.2 {}
T {k52_1} 55 1024 0 1 0.2 0.2 {}
T {k53_1} 55 1044 0 1 0.2 0.2 {}
T {k54_1} 55 1064 0 1 0.2 0.2 {}
T {k55_1} 55 1084 0 1 0.2 0.2 {}
T {k56_1} 55 1104 0 1 0.2 0.2 {}
T {k57_1} 55 1124 0 1 0.2 0.2 {}
T {k58_1} 55 1144 0 1 0.2 0.2 {}
T {k59_1} 55 1164 0 1 0.2 0.2 {}
T {k60_1} 55 1184 0 1 0.2 0.2 {}
T {k61_1} 55 1204 0 1 0.2 0.2 {}
T {k62_1} 55 1224 0 1 0.2 0.2 {}
T {k63_1} 55 1244 0 1 0.2 0.2 {}
T {b0_1} 55 1264 0 1 0.2 0.2 {}
T {b1_1} 55 1284 0 1 0.2 0.2 {}
T {b2_1} 55 1304 0 1 0.2 0.2 {}
T {b3_1} 55 1324 0 1 0.2 0.2 {}
T {vdda_1} 20 -1356 0 0 0.2 0.2 {hcenter=true}
T {vb1_1} -55 4 0 0 0.2 0.2 {}
T {vss} 0 1344 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -1385 0 0 0.25 0.25 {}
T {@name} -60 1385 0 0 0.25 0.25 {}
