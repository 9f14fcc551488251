v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -1430 60 -1430 {}
L 4 60 -1430 60 1430 {}
L 4 60 1430 -60 1430 {}
L 4 -60 1430 -60 -1430 {}
L 4 -80 -1400 -60 -1400 {}
L 4 80 -1000 60 -1000 {}
L 4 -80 -1380 -60 -1380 {}
L 4 80 -980 60 -980 {}
L 4 -80 -1360 -60 -1360 {}
L 4 80 -960 60 -960 {}
L 4 -80 -1340 -60 -1340 {}
L 4 80 -940 60 -940 {}
L 4 -80 -1320 -60 -1320 {}
L 4 -80 -1300 -60 -1300 {}
L 4 80 -920 60 -920 {}
L 4 -80 -1280 -60 -1280 {}
L 4 80 -900 60 -900 {}
L 4 -80 -1260 -60 -1260 {}
L 4 -80 -1240 -60 -1240 {}
L 4 80 -880 60 -880 {}
L 4 -80 -1220 -60 -1220 {}
L 4 80 -860 60 -860 {}
L 4 -80 -1200 -60 -1200 {}
L 4 -80 -1180 -60 -1180 {}
L 4 80 -840 60 -840 {}
L 4 -80 -1160 -60 -1160 {}
L 4 80 -820 60 -820 {}
L 4 -80 -1140 -60 -1140 {}
L 4 -80 -1120 -60 -1120 {}
L 4 80 -800 60 -800 {}
L 4 -80 -1100 -60 -1100 {}
L 4 80 -780 60 -780 {}
L 4 -80 -1080 -60 -1080 {}
L 4 -80 -1060 -60 -1060 {}
L 4 80 -760 60 -760 {}
L 4 80 -740 60 -740 {}
L 4 -80 -1040 -60 -1040 {}
L 4 80 -720 60 -720 {}
L 4 -80 -1020 -60 -1020 {}
L 4 -80 -1000 -60 -1000 {}
L 4 80 -700 60 -700 {}
L 4 80 -680 60 -680 {}
L 4 -80 -980 -60 -980 {}
L 4 80 -660 60 -660 {}
L 4 -80 -960 -60 -960 {}
L 4 80 -640 60 -640 {}
L 4 -80 -940 -60 -940 {}
L 4 -80 -920 -60 -920 {}
L 4 80 -620 60 -620 {}
L 4 -80 -900 -60 -900 {}
L 4 80 -600 60 -600 {}
L 4 -80 -880 -60 -880 {}
L 4 -80 -860 -60 -860 {}
L 4 80 -580 60 -580 {}
L 4 -80 -840 -60 -840 {}
L 4 80 -560 60 -560 {}
L 4 -80 -820 -60 -820 {}
L 4 -80 -800 -60 -800 {}
L 4 80 -540 60 -540 {}
L 4 -80 -780 -60 -780 {}
L 4 80 -520 60 -520 {}
L 4 -80 -760 -60 -760 {}
L 4 -80 -740 -60 -740 {}
L 4 80 -500 60 -500 {}
L 4 -80 -720 -60 -720 {}
L 4 80 -480 60 -480 {}
L 4 -80 -700 -60 -700 {}
L 4 -80 -680 -60 -680 {}
L 4 80 -460 60 -460 {}
L 4 80 -440 60 -440 {}
L 4 -80 -660 -60 -660 {}
L 4 80 -420 60 -420 {}
L 4 -80 -640 -60 -640 {}
L 4 -80 -620 -60 -620 {}
L 4 80 -400 60 -400 {}
L 4 80 -380 60 -380 {}
L 4 -80 -600 -60 -600 {}
L 4 -80 -580 -60 -580 {}
L 4 80 -360 60 -360 {}
L 4 -80 -560 -60 -560 {}
L 4 -80 -540 -60 -540 {}
L 4 80 -340 60 -340 {}
L 4 -80 -520 -60 -520 {}
L 4 -80 -500 -60 -500 {}
L 4 80 -320 60 -320 {}
L 4 -80 -480 -60 -480 {}
L 4 -80 -460 -60 -460 {}
L 4 80 -300 60 -300 {}
L 4 -80 -440 -60 -440 {}
L 4 -80 -420 -60 -420 {}
L 4 80 -280 60 -280 {}
L 4 -80 -400 -60 -400 {}
L 4 -80 -380 -60 -380 {}
L 4 80 -260 60 -260 {}
L 4 -80 -360 -60 -360 {}
L 4 -80 -340 -60 -340 {}
L 4 80 -240 60 -240 {}
L 4 -80 -320 -60 -320 {}
L 4 -80 -300 -60 -300 {}
L 4 80 -220 60 -220 {}
L 4 -80 -280 -60 -280 {}
L 4 -80 -260 -60 -260 {}
L 4 80 -200 60 -200 {}
L 4 80 -180 60 -180 {}
L 4 -80 -240 -60 -240 {}
L 4 -80 -220 -60 -220 {}
L 4 80 -160 60 -160 {}
L 4 -80 -200 -60 -200 {}
L 4 -80 -180 -60 -180 {}
L 4 80 -140 60 -140 {}
L 4 80 -120 60 -120 {}
L 4 -80 -160 -60 -160 {}
L 4 -80 -140 -60 -140 {}
L 4 80 -100 60 -100 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 80 -80 60 -80 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 80 -60 60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 80 -40 60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 80 -20 60 -20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 80 0 60 0 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 80 60 60 60 {}
L 4 -80 160 -60 160 {}
L 4 -80 180 -60 180 {}
L 4 80 80 60 80 {}
L 4 80 100 60 100 {}
L 4 -80 200 -60 200 {}
L 4 -80 220 -60 220 {}
L 4 80 120 60 120 {}
L 4 -80 240 -60 240 {}
L 4 -80 260 -60 260 {}
L 4 80 140 60 140 {}
L 4 -80 280 -60 280 {}
L 4 -80 300 -60 300 {}
L 4 80 160 60 160 {}
L 4 -80 320 -60 320 {}
L 4 -80 340 -60 340 {}
L 4 80 180 60 180 {}
L 4 -80 360 -60 360 {}
L 4 -80 380 -60 380 {}
L 4 80 200 60 200 {}
L 4 80 220 60 220 {}
L 4 -80 400 -60 400 {}
L 4 -80 420 -60 420 {}
L 4 80 240 60 240 {}
L 4 -80 440 -60 440 {}
L 4 -80 460 -60 460 {}
L 4 80 260 60 260 {}
L 4 80 280 60 280 {}
L 4 -80 480 -60 480 {}
L 4 -80 500 -60 500 {}
L 4 80 300 60 300 {}
L 4 -80 520 -60 520 {}
L 4 -80 540 -60 540 {}
L 4 80 320 60 320 {}
L 4 -80 560 -60 560 {}
L 4 -80 580 -60 580 {}
L 4 80 340 60 340 {}
L 4 80 360 60 360 {}
L 4 -80 600 -60 600 {}
L 4 -80 620 -60 620 {}
L 4 80 380 60 380 {}
L 4 -80 640 -60 640 {}
L 4 -80 660 -60 660 {}
L 4 80 400 60 400 {}
L 4 80 420 60 420 {}
L 4 -80 680 -60 680 {}
L 4 -80 700 -60 700 {}
L 4 80 440 60 440 {}
L 4 80 460 60 460 {}
L 4 -80 720 -60 720 {}
L 4 -80 740 -60 740 {}
L 4 80 480 60 480 {}
L 4 80 500 60 500 {}
L 4 -80 760 -60 760 {}
L 4 -80 780 -60 780 {}
L 4 80 520 60 520 {}
L 4 80 540 60 540 {}
L 4 -80 800 -60 800 {}
L 4 -80 820 -60 820 {}
L 4 80 560 60 560 {}
L 4 80 580 60 580 {}
L 4 -80 840 -60 840 {}
L 4 80 600 60 600 {}
L 4 -80 860 -60 860 {}
L 4 80 620 60 620 {}
L 4 -80 880 -60 880 {}
L 4 80 640 60 640 {}
L 4 -80 900 -60 900 {}
L 4 -80 920 -60 920 {}
L 4 80 660 60 660 {}
L 4 -80 940 -60 940 {}
L 4 -80 960 -60 960 {}
L 4 80 680 60 680 {}
L 4 -80 980 -60 980 {}
L 4 -80 1000 -60 1000 {}
L 4 80 700 60 700 {}
L 4 -80 1020 -60 1020 {}
L 4 -80 1040 -60 1040 {}
L 4 80 720 60 720 {}
L 4 -80 1060 -60 1060 {}
L 4 -80 1080 -60 1080 {}
L 4 80 740 60 740 {}
L 4 80 760 60 760 {}
L 4 -80 1100 -60 1100 {}
L 4 -80 1120 -60 1120 {}
L 4 80 780 60 780 {}
L 4 80 800 60 800 {}
L 4 -80 1140 -60 1140 {}
L 4 -80 1160 -60 1160 {}
L 4 80 820 60 820 {}
L 4 80 840 60 840 {}
L 4 -80 1180 -60 1180 {}
L 4 -80 1200 -60 1200 {}
L 4 80 860 60 860 {}
L 4 80 880 60 880 {}
L 4 -80 1220 -60 1220 {}
L 4 -80 1240 -60 1240 {}
L 4 80 900 60 900 {}
L 4 -80 1260 -60 1260 {}
L 4 -80 1280 -60 1280 {}
L 4 80 920 60 920 {}
L 4 -80 1300 -60 1300 {}
L 4 -80 1320 -60 1320 {}
L 4 80 940 60 940 {}
L 4 -80 1340 -60 1340 {}
L 4 -80 1360 -60 1360 {}
L 4 80 960 60 960 {}
L 4 -80 1380 -60 1380 {}
L 4 80 980 60 980 {}
L 4 -80 1400 -60 1400 {}
L 4 80 1000 60 1000 {}
L 4 0 -1450 0 -1430 {}
L 4 0 1450 0 1430 {}
B 5 -82.5 -1402.5 -77.5 -1397.5 {name=a_0 dir=in}
B 5 77.5 -1002.5 82.5 -997.5 {name=y_0 dir=out}
B 5 -82.5 -1382.5 -77.5 -1377.5 {name=a_1 dir=in}
B 5 77.5 -982.5 82.5 -977.5 {name=y_1 dir=out}
B 5 -82.5 -1362.5 -77.5 -1357.5 {name=a_2 dir=in}
B 5 77.5 -962.5 82.5 -957.5 {name=y_2 dir=out}
B 5 -82.5 -1342.5 -77.5 -1337.5 {name=a_3 dir=in}
B 5 77.5 -942.5 82.5 -937.5 {name=y_3 dir=out}
B 5 -82.5 -1322.5 -77.5 -1317.5 {name=a_4 dir=in}
B 5 -82.5 -1302.5 -77.5 -1297.5 {name=b_4 dir=in}
B 5 77.5 -922.5 82.5 -917.5 {name=y_4 dir=out}
B 5 -82.5 -1282.5 -77.5 -1277.5 {name=a_5 dir=in}
B 5 77.5 -902.5 82.5 -897.5 {name=y_5 dir=out}
B 5 -82.5 -1262.5 -77.5 -1257.5 {name=a_6 dir=in}
B 5 -82.5 -1242.5 -77.5 -1237.5 {name=b_6 dir=in}
B 5 77.5 -882.5 82.5 -877.5 {name=y_6 dir=out}
B 5 -82.5 -1222.5 -77.5 -1217.5 {name=a_7 dir=in}
B 5 77.5 -862.5 82.5 -857.5 {name=y_7 dir=out}
B 5 -82.5 -1202.5 -77.5 -1197.5 {name=a_8 dir=in}
B 5 -82.5 -1182.5 -77.5 -1177.5 {name=b_8 dir=in}
B 5 77.5 -842.5 82.5 -837.5 {name=y_8 dir=out}
B 5 -82.5 -1162.5 -77.5 -1157.5 {name=a_9 dir=in}
B 5 77.5 -822.5 82.5 -817.5 {name=y_9 dir=out}
B 5 -82.5 -1142.5 -77.5 -1137.5 {name=a_10 dir=in}
B 5 -82.5 -1122.5 -77.5 -1117.5 {name=b_10 dir=in}
B 5 77.5 -802.5 82.5 -797.5 {name=y_10 dir=out}
B 5 -82.5 -1102.5 -77.5 -1097.5 {name=a_11 dir=in}
B 5 77.5 -782.5 82.5 -777.5 {name=y_11 dir=out}
B 5 -82.5 -1082.5 -77.5 -1077.5 {name=d_12 dir=in}
B 5 -82.5 -1062.5 -77.5 -1057.5 {name=clk_12 dir=in}
B 5 77.5 -762.5 82.5 -757.5 {name=q_12 dir=out}
B 5 77.5 -742.5 82.5 -737.5 {name=qn_12 dir=out}
B 5 -82.5 -1042.5 -77.5 -1037.5 {name=a_13 dir=in}
B 5 77.5 -722.5 82.5 -717.5 {name=y_13 dir=out}
B 5 -82.5 -1022.5 -77.5 -1017.5 {name=d_14 dir=in}
B 5 -82.5 -1002.5 -77.5 -997.5 {name=clk_14 dir=in}
B 5 77.5 -702.5 82.5 -697.5 {name=q_14 dir=out}
B 5 77.5 -682.5 82.5 -677.5 {name=qn_14 dir=out}
B 5 -82.5 -982.5 -77.5 -977.5 {name=a_15 dir=in}
B 5 77.5 -662.5 82.5 -657.5 {name=y_15 dir=out}
B 5 -82.5 -962.5 -77.5 -957.5 {name=a_16 dir=in}
B 5 77.5 -642.5 82.5 -637.5 {name=y_16 dir=out}
B 5 -82.5 -942.5 -77.5 -937.5 {name=a_17 dir=in}
B 5 -82.5 -922.5 -77.5 -917.5 {name=b_17 dir=in}
B 5 77.5 -622.5 82.5 -617.5 {name=y_17 dir=out}
B 5 -82.5 -902.5 -77.5 -897.5 {name=a_18 dir=in}
B 5 77.5 -602.5 82.5 -597.5 {name=y_18 dir=out}
B 5 -82.5 -882.5 -77.5 -877.5 {name=a_19 dir=in}
B 5 -82.5 -862.5 -77.5 -857.5 {name=b_19 dir=in}
B 5 77.5 -582.5 82.5 -577.5 {name=y_19 dir=out}
B 5 -82.5 -842.5 -77.5 -837.5 {name=a_20 dir=in}
B 5 77.5 -562.5 82.5 -557.5 {name=y_20 dir=out}
B 5 -82.5 -822.5 -77.5 -817.5 {name=a_21 dir=in}
B 5 -82.5 -802.5 -77.5 -797.5 {name=b_21 dir=in}
B 5 77.5 -542.5 82.5 -537.5 {name=y_21 dir=out}
B 5 -82.5 -782.5 -77.5 -777.5 {name=a_22 dir=in}
B 5 77.5 -522.5 82.5 -517.5 {name=y_22 dir=out}
B 5 -82.5 -762.5 -77.5 -757.5 {name=a_23 dir=in}
B 5 -82.5 -742.5 -77.5 -737.5 {name=b_23 dir=in}
B 5 77.5 -502.5 82.5 -497.5 {name=y_23 dir=out}
B 5 -82.5 -722.5 -77.5 -717.5 {name=a_24 dir=in}
B 5 77.5 -482.5 82.5 -477.5 {name=y_24 dir=out}
B 5 -82.5 -702.5 -77.5 -697.5 {name=d_25 dir=in}
B 5 -82.5 -682.5 -77.5 -677.5 {name=clk_25 dir=in}
B 5 77.5 -462.5 82.5 -457.5 {name=q_25 dir=out}
B 5 77.5 -442.5 82.5 -437.5 {name=qn_25 dir=out}
B 5 -82.5 -662.5 -77.5 -657.5 {name=a_26 dir=in}
B 5 77.5 -422.5 82.5 -417.5 {name=y_26 dir=out}
B 5 -82.5 -642.5 -77.5 -637.5 {name=d_27 dir=in}
B 5 -82.5 -622.5 -77.5 -617.5 {name=clk_27 dir=in}
B 5 77.5 -402.5 82.5 -397.5 {name=q_27 dir=out}
B 5 77.5 -382.5 82.5 -377.5 {name=qn_27 dir=out}
B 5 -82.5 -602.5 -77.5 -597.5 {name=a_28 dir=in}
B 5 -82.5 -582.5 -77.5 -577.5 {name=b_28 dir=in}
B 5 77.5 -362.5 82.5 -357.5 {name=y_28 dir=out}
B 5 -82.5 -562.5 -77.5 -557.5 {name=a_29 dir=in}
B 5 -82.5 -542.5 -77.5 -537.5 {name=b_29 dir=in}
B 5 77.5 -342.5 82.5 -337.5 {name=y_29 dir=out}
B 5 -82.5 -522.5 -77.5 -517.5 {name=a_30 dir=in}
B 5 -82.5 -502.5 -77.5 -497.5 {name=b_30 dir=in}
B 5 77.5 -322.5 82.5 -317.5 {name=y_30 dir=out}
B 5 -82.5 -482.5 -77.5 -477.5 {name=a_31 dir=in}
B 5 -82.5 -462.5 -77.5 -457.5 {name=b_31 dir=in}
B 5 77.5 -302.5 82.5 -297.5 {name=y_31 dir=out}
B 5 -82.5 -442.5 -77.5 -437.5 {name=a_32 dir=in}
B 5 -82.5 -422.5 -77.5 -417.5 {name=b_32 dir=in}
B 5 77.5 -282.5 82.5 -277.5 {name=y_32 dir=out}
B 5 -82.5 -402.5 -77.5 -397.5 {name=a_33 dir=in}
B 5 -82.5 -382.5 -77.5 -377.5 {name=b_33 dir=in}
B 5 77.5 -262.5 82.5 -257.5 {name=y_33 dir=out}
B 5 -82.5 -362.5 -77.5 -357.5 {name=a_34 dir=in}
B 5 -82.5 -342.5 -77.5 -337.5 {name=b_34 dir=in}
B 5 77.5 -242.5 82.5 -237.5 {name=y_34 dir=out}
B 5 -82.5 -322.5 -77.5 -317.5 {name=a_35 dir=in}
B 5 -82.5 -302.5 -77.5 -297.5 {name=b_35 dir=in}
B 5 77.5 -222.5 82.5 -217.5 {name=y_35 dir=out}
B 5 -82.5 -282.5 -77.5 -277.5 {name=d_36 dir=in}
B 5 -82.5 -262.5 -77.5 -257.5 {name=clk_36 dir=in}
B 5 77.5 -202.5 82.5 -197.5 {name=q_36 dir=out}
B 5 77.5 -182.5 82.5 -177.5 {name=qn_36 dir=out}
B 5 -82.5 -242.5 -77.5 -237.5 {name=a_37 dir=in}
B 5 -82.5 -222.5 -77.5 -217.5 {name=b_37 dir=in}
B 5 77.5 -162.5 82.5 -157.5 {name=y_37 dir=out}
B 5 -82.5 -202.5 -77.5 -197.5 {name=d_38 dir=in}
B 5 -82.5 -182.5 -77.5 -177.5 {name=clk_38 dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=q_38 dir=out}
B 5 77.5 -122.5 82.5 -117.5 {name=qn_38 dir=out}
B 5 -82.5 -162.5 -77.5 -157.5 {name=a_39 dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=b_39 dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=y_39 dir=out}
B 5 -82.5 -122.5 -77.5 -117.5 {name=a_40 dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=b_40 dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=y_40 dir=out}
B 5 -82.5 -82.5 -77.5 -77.5 {name=a_41 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b_41 dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=y_41 dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a_42 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b_42 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=y_42 dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=a_43 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b_43 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=y_43 dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=a_44 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=b_44 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y_44 dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=d_45 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=clk_45 dir=in}
B 5 77.5 17.5 82.5 22.5 {name=q_45 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=qn_45 dir=out}
B 5 -82.5 117.5 -77.5 122.5 {name=a_46 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=b_46 dir=in}
B 5 77.5 57.5 82.5 62.5 {name=y_46 dir=out}
B 5 -82.5 157.5 -77.5 162.5 {name=d_47 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=clk_47 dir=in}
B 5 77.5 77.5 82.5 82.5 {name=q_47 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=qn_47 dir=out}
B 5 -82.5 197.5 -77.5 202.5 {name=a_48 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=b_48 dir=in}
B 5 77.5 117.5 82.5 122.5 {name=y_48 dir=out}
B 5 -82.5 237.5 -77.5 242.5 {name=a_49 dir=in}
B 5 -82.5 257.5 -77.5 262.5 {name=b_49 dir=in}
B 5 77.5 137.5 82.5 142.5 {name=y_49 dir=out}
B 5 -82.5 277.5 -77.5 282.5 {name=a_50 dir=in}
B 5 -82.5 297.5 -77.5 302.5 {name=b_50 dir=in}
B 5 77.5 157.5 82.5 162.5 {name=y_50 dir=out}
B 5 -82.5 317.5 -77.5 322.5 {name=a_51 dir=in}
B 5 -82.5 337.5 -77.5 342.5 {name=b_51 dir=in}
B 5 77.5 177.5 82.5 182.5 {name=y_51 dir=out}
B 5 -82.5 357.5 -77.5 362.5 {name=d_52 dir=in}
B 5 -82.5 377.5 -77.5 382.5 {name=clk_52 dir=in}
B 5 77.5 197.5 82.5 202.5 {name=q_52 dir=out}
B 5 77.5 217.5 82.5 222.5 {name=qn_52 dir=out}
B 5 -82.5 397.5 -77.5 402.5 {name=a_53 dir=in}
B 5 -82.5 417.5 -77.5 422.5 {name=b_53 dir=in}
B 5 77.5 237.5 82.5 242.5 {name=y_53 dir=out}
B 5 -82.5 437.5 -77.5 442.5 {name=d_54 dir=in}
B 5 -82.5 457.5 -77.5 462.5 {name=clk_54 dir=in}
B 5 77.5 257.5 82.5 262.5 {name=q_54 dir=out}
B 5 77.5 277.5 82.5 282.5 {name=qn_54 dir=out}
B 5 -82.5 477.5 -77.5 482.5 {name=a_55 dir=in}
B 5 -82.5 497.5 -77.5 502.5 {name=b_55 dir=in}
B 5 77.5 297.5 82.5 302.5 {name=y_55 dir=out}
B 5 -82.5 517.5 -77.5 522.5 {name=a_56 dir=in}
B 5 -82.5 537.5 -77.5 542.5 {name=b_56 dir=in}
B 5 77.5 317.5 82.5 322.5 {name=y_56 dir=out}
B 5 -82.5 557.5 -77.5 562.5 {name=d_57 dir=in}
B 5 -82.5 577.5 -77.5 582.5 {name=clk_57 dir=in}
B 5 77.5 337.5 82.5 342.5 {name=q_57 dir=out}
B 5 77.5 357.5 82.5 362.5 {name=qn_57 dir=out}
B 5 -82.5 597.5 -77.5 602.5 {name=a_58 dir=in}
B 5 -82.5 617.5 -77.5 622.5 {name=b_58 dir=in}
B 5 77.5 377.5 82.5 382.5 {name=y_58 dir=out}
B 5 -82.5 637.5 -77.5 642.5 {name=d_59 dir=in}
B 5 -82.5 657.5 -77.5 662.5 {name=clk_59 dir=in}
B 5 77.5 397.5 82.5 402.5 {name=q_59 dir=out}
B 5 77.5 417.5 82.5 422.5 {name=qn_59 dir=out}
B 5 -82.5 677.5 -77.5 682.5 {name=d_60 dir=in}
B 5 -82.5 697.5 -77.5 702.5 {name=clk_60 dir=in}
B 5 77.5 437.5 82.5 442.5 {name=q_60 dir=out}
B 5 77.5 457.5 82.5 462.5 {name=qn_60 dir=out}
B 5 -82.5 717.5 -77.5 722.5 {name=d_61 dir=in}
B 5 -82.5 737.5 -77.5 742.5 {name=clk_61 dir=in}
B 5 77.5 477.5 82.5 482.5 {name=q_61 dir=out}
B 5 77.5 497.5 82.5 502.5 {name=qn_61 dir=out}
B 5 -82.5 757.5 -77.5 762.5 {name=d_62 dir=in}
B 5 -82.5 777.5 -77.5 782.5 {name=clk_62 dir=in}
B 5 77.5 517.5 82.5 522.5 {name=q_62 dir=out}
B 5 77.5 537.5 82.5 542.5 {name=qn_62 dir=out}
B 5 -82.5 797.5 -77.5 802.5 {name=d_63 dir=in}
B 5 -82.5 817.5 -77.5 822.5 {name=clk_63 dir=in}
B 5 77.5 557.5 82.5 562.5 {name=q_63 dir=out}
B 5 77.5 577.5 82.5 582.5 {name=qn_63 dir=out}
B 5 -82.5 837.5 -77.5 842.5 {name=a_64 dir=in}
B 5 77.5 597.5 82.5 602.5 {name=y_64 dir=out}
B 5 -82.5 857.5 -77.5 862.5 {name=a_65 dir=in}
B 5 77.5 617.5 82.5 622.5 {name=y_65 dir=out}
B 5 -82.5 877.5 -77.5 882.5 {name=a_66 dir=in}
B 5 77.5 637.5 82.5 642.5 {name=y_66 dir=out}
B 5 -82.5 897.5 -77.5 902.5 {name=a_67 dir=in}
B 5 -82.5 917.5 -77.5 922.5 {name=b_67 dir=in}
B 5 77.5 657.5 82.5 662.5 {name=y_67 dir=out}
B 5 -82.5 937.5 -77.5 942.5 {name=a_68 dir=in}
B 5 -82.5 957.5 -77.5 962.5 {name=b_68 dir=in}
B 5 77.5 677.5 82.5 682.5 {name=y_68 dir=out}
B 5 -82.5 977.5 -77.5 982.5 {name=a_69 dir=in}
B 5 -82.5 997.5 -77.5 1002.5 {name=b_69 dir=in}
B 5 77.5 697.5 82.5 702.5 {name=y_69 dir=out}
B 5 -82.5 1017.5 -77.5 1022.5 {name=a_70 dir=in}
B 5 -82.5 1037.5 -77.5 1042.5 {name=b_70 dir=in}
B 5 77.5 717.5 82.5 722.5 {name=y_70 dir=out}
B 5 -82.5 1057.5 -77.5 1062.5 {name=d_71 dir=in}
B 5 -82.5 1077.5 -77.5 1082.5 {name=clk_71 dir=in}
B 5 77.5 737.5 82.5 742.5 {name=q_71 dir=out}
B 5 77.5 757.5 82.5 762.5 {name=qn_71 dir=out}
B 5 -82.5 1097.5 -77.5 1102.5 {name=d_72 dir=in}
B 5 -82.5 1117.5 -77.5 1122.5 {name=clk_72 dir=in}
B 5 77.5 777.5 82.5 782.5 {name=q_72 dir=out}
B 5 77.5 797.5 82.5 802.5 {name=qn_72 dir=out}
B 5 -82.5 1137.5 -77.5 1142.5 {name=d_73 dir=in}
B 5 -82.5 1157.5 -77.5 1162.5 {name=clk_73 dir=in}
B 5 77.5 817.5 82.5 822.5 {name=q_73 dir=out}
B 5 77.5 837.5 82.5 842.5 {name=qn_73 dir=out}
B 5 -82.5 1177.5 -77.5 1182.5 {name=d_74 dir=in}
B 5 -82.5 1197.5 -77.5 1202.5 {name=clk_74 dir=in}
B 5 77.5 857.5 82.5 862.5 {name=q_74 dir=out}
B 5 77.5 877.5 82.5 882.5 {name=qn_74 dir=out}
B 5 -82.5 1217.5 -77.5 1222.5 {name=a_75 dir=in}
B 5 -82.5 1237.5 -77.5 1242.5 {name=b_75 dir=in}
B 5 77.5 897.5 82.5 902.5 {name=y_75 dir=out}
B 5 -82.5 1257.5 -77.5 1262.5 {name=a_76 dir=in}
B 5 -82.5 1277.5 -77.5 1282.5 {name=b_76 dir=in}
B 5 77.5 917.5 82.5 922.5 {name=y_76 dir=out}
B 5 -82.5 1297.5 -77.5 1302.5 {name=a_77 dir=in}
B 5 -82.5 1317.5 -77.5 1322.5 {name=b_77 dir=in}
B 5 77.5 937.5 82.5 942.5 {name=y_77 dir=out}
B 5 -82.5 1337.5 -77.5 1342.5 {name=a_78 dir=in}
B 5 -82.5 1357.5 -77.5 1362.5 {name=b_78 dir=in}
B 5 77.5 957.5 82.5 962.5 {name=y_78 dir=out}
B 5 -82.5 1377.5 -77.5 1382.5 {name=a_79 dir=in}
B 5 77.5 977.5 82.5 982.5 {name=y_79 dir=out}
B 5 -82.5 1397.5 -77.5 1402.5 {name=a_80 dir=in}
B 5 77.5 997.5 82.5 1002.5 {name=y_80 dir=out}
B 5 -2.5 -1452.5 2.5 -1447.5 {name=vddd dir=inout}
B 5 -2.5 1447.5 2.5 1452.5 {name=vss dir=inout}
T {a_0} -55 -1406 0 0 0.2 0.2 {}
T {y_0} 55 -1006 0 1 0.2 0.2 {}
T {a_1} -55 -1386 0 0 0.2 0.2 {}
T {y_1} 55 -986 0 1 0.2 0.2 {}
T {a_2} -55 -1366 0 0 0.2 0.2 {}
T {y_2} 55 -966 0 1 0.2 0.2 {}
T {a_3} -55 -1346 0 0 0.2 0.2 {}
T {y_3} 55 -946 0 1 0.2 0.2 {}
T {a_4} -55 -1326 0 0 0.2 0.2 {}
T {b_4} -55 -1306 0 0 0.2 0.2 {}
T {y_4} 55 -926 0 1 0.2 0.2 {}
T {a_5} -55 -1286 0 0 0.2 0.2 {}
T {y_5} 55 -906 0 1 0.2 0.2 {}
T {a_6} -55 -1266 0 0 0.2 0.2 {}
T {b_6} -55 -1246 0 0 0.2 0.2 {}
T {y_6} 55 -886 0 1 0.2 0.2 {}
T {a_7} -55 -1226 0 0 0.2 0.2 {}
T {y_7} 55 -866 0 1 0.2 0.2 {}
T {a_8} -55 -1206 0 0 0.2 0.2 {}
T {b_8} -55 -1186 0 0 0.2 0.2 {}
T {y_8} 55 -846 0 1 0.2 0.2 {}
T {a_9} -55 -1166 0 0 0.2 0.2 {}
T {y_9} 55 -826 0 1 0.2 0.2 {}
T {a_10} -55 -1146 0 0 0.2 0.2 {}
T {b_10} -55 -1126 0 0 0.2 0.2 {}
T {y_10} 55 -806 0 1 0.2 0.2 {}
T {a_11} -55 -1106 0 0 0.2 0.2 {}
T {y_11} 55 -786 0 1 0.2 0.2 {}
T {d_12} -55 -1086 0 0 0.2 0.2 {}
T {clk_12} -55 -1066 0 0 0.2 0.2 {}
T {q_12} 55 -766 0 1 0.2 0.2 {}
T {qn_12} 55 -746 0 1 0.2 0.2 {}
T {a_13} -55 -1046 0 0 0.2 0.2 {}
T {y_13} 55 -726 0 1 0.2 0.2 {}
T {d_14} -55 -1026 0 0 0.2 0.2 {}
T {clk_14} -55 -1006 0 0 0.2 0.2 {}
T {q_14} 55 -706 0 1 0.2 0.2 {}
T {qn_14} 55 -686 0 1 0.2 0.2 {}
T {a_15} -55 -986 0 0 0.2 0.2 {}
T {y_15} 55 -666 0 1 0.2 0.2 {}
T {a_16} -55 -966 0 0 0.2 0.2 {}
T {y_16} 55 -646 0 1 0.2 0.2 {}
T {a_17} -55 -946 0 0 0.2 0.2 {}
T {b_17} -55 -926 0 0 0.2 0.2 {}
T {y_17} 55 -626 0 1 0.2 0.2 {}
T {a_18} -55 -906 0 0 0.2 0.2 {}
T {y_18} 55 -606 0 1 0.2 0.2 {}
T {a_19} -55 -886 0 0 0.2 0.2 {}
T {b_19} -55 -866 0 0 0.2 0.2 {}
T {y_19} 55 -586 0 1 0.2 0.2 {}
T {a_20} -55 -846 0 0 0.2 0.2 {}
T {y_20} 55 -566 0 1 0.2 0.2 {}
T {a_21} -55 -826 0 0 0.2 0.2 {}
T {b_21} -55 -806 0 0 0.2 0.2 {}
T {y_21} 55 -546 0 1 0.2 0.2 {}
T {a_22} -55 -786 0 0 0.2 0.2 {}
T {y_22} 55 -526 0 1 0.2 0.2 {}
T {a_23} -55 -766 0 0 0.2 0.2 {}
T {b_23} -55 -746 0 0 0.2 0.2 {}
T {y_23} 55 -506 0 1 0.2 0.2 {}
T {a_24} -55 -726 0 0 0.2 0.2 {}
T {y_24} 55 -486 0 1 0.2 0.2 {}
T {d_25} -55 -706 0 0 0.2 0.2 {}
T {clk_25} -55 -686 0 0 0.2 0.2 {}
T {q_25} 55 -466 0 1 0.2 0.2 {}
T {qn_25} 55 -446 0 1 0.2 0.2 {}
T {a_26} -55 -666 0 0 0.2 0.2 {}
T {y_26} 55 -426 0 1 0.2 0.2 {}
T {d_27} -55 -646 0 0 0.2 0.2 {}
T {clk_27} -55 -626 0 0 0.2 0.2 {}
T {q_27} 55 -406 0 1 0.2 0.2 {}
T {qn_27} 55 -386 0 1 0.2 0.2 {}
T {a_28} -55 -606 0 0 0.2 0.2 {}
T {b_28} -55 -586 0 0 0.2 0.2 {}
T {y_28} 55 -366 0 1 0.2 0.2 {}
T {a_29} -55 -566 0 0 0.2 0.2 {}
T {b_29} -55 -546 0 0 0.2 0.2 {}
T {y_29} 55 -346 0 1 0.2 0.2 {}
T {a_30} -55 -526 0 0 0.2 0.2 {}
T {b_30} -55 -506 0 0 0.2 0.2 {}
T {y_30} 55 -326 0 1 0.2 0.2 {}
T {a_31} -55 -486 0 0 0.2 0.2 {}
T {b_31} -55 -466 0 0 0.2 0.2 {}
T {y_31} 55 -306 0 1 0.2 0.2 {}
T {a_32} -55 -446 0 0 0.2 0.2 {}
T {b_32} -55 -426 0 0 0.2 0.2 {}
T {y_32} 55 -286 0 1 0.2 0.2 {}
T {a_33} -55 -406 0 0 0.2 0.2 {}
T {b_33} -55 -386 0 0 0.2 0.2 {}
T {y_33} 55 -266 0 1 0.2 0.2 {}
T {a_34} -55 -366 0 0 0.2 0.2 {}
T {b_34} -55 -346 0 0 0.2 0.2 {}
T {y_34} 55 -246 0 1 0.2 0.2 {}
T {a_35} -55 -326 0 0 0.2 0.2 {}
T {b_35} -55 -306 0 0 0.2 0.2 {}
T {y_35} 55 -226 0 1 0.2 0.2 {}
T {d_36} -55 -286 0 0 0.2 0.2 {}
T {clk_36} -55 -266 0 0 0.2 0.2 {}
T {q_36} 55 -206 0 1 0.2 0.2 {}
T {qn_36} 55 -186 0 1 0.2 0.2 {}
T {a_37} -55 -246 0 0 0.2 0.2 {}
T {b_37} -55 -226 0 0 0.2 0.2 {}
T {y_37} 55 -166 0 1 0.2 0.2 {}
T {d_38} -55 -206 0 0 0.2 0.2 {}
T {clk_38} -55 -186 0 0 0.2 0.2 {}
T {q_38} 55 -146 0 1 0.2 0.2 {}
T {qn_38} 55 -126 0 1 0.2 0.2 {}
T {a_39} -55 -166 0 0 0.2 0.2 {}
T {b_39} -55 -146 0 0 0.2 0.2 {}
T {y_39} 55 -106 0 1 0.2 0.2 {}
T {a_40} -55 -126 0 0 0.2 0.2 {}
T {b_40} -55 -106 0 0 0.2 0.2 {}
T {y_40} 55 -86 0 1 0.2 0.2 {}
T {a_41} -55 -86 0 0 0.2 0.2 {}
T {b_41} -55 -66 0 0 0.2 0.2 {}
T {y_41} 55 -66 0 1 0.2 0.2 {}
T {a_42} -55 -46 0 0 0.2 0.2 {}
T {b_42} -55 -26 0 0 0.2 0.2 {}
T {y_42} 55 -46 0 1 0.2 0.2 {}
T {a_43} -55 -6 0 0 0.2 0.2 {}
T {b_43} -55 14 0 0 0.2 0.2 {}
T {y_43} 55 -26 0 1 0.2 0.2 {}
T {a_44} -55 34 0 0 0.2 0.2 {}
T {b_44} -55 54 0 0 0.2 0.2 {}
T {y_44} 55 -6 0 1 0.2 0.2 {}
T {d_45} -55 74 0 0 0.2 0.2 {}
T {clk_45} -55 94 0 0 0.2 0.2 {}
T {q_45} 55 14 0 1 0.2 0.2 {}
T {qn_45} 55 34 0 1 0.2 0.2 {}
T {a_46} -55 114 0 0 0.2 0.2 {}
T {b_46} -55 134 0 0 0.2 0.2 {}
T {y_46} 55 54 0 1 0.2 0.2 {}
T {d_47} -55 154 0 0 0.2 0.2 {}
T {clk_47} -55 174 0 0 0.2 0.2 {}
T {q_47} 55 74 0 1 0.2 0.2 {}
T {qn_47} 55 94 0 1 0.2 0.2 {}
T {a_48} -55 194 0 0 0.2 0.2 {}
T {b_48} -55 214 0 0 0.2 0.2 {}
T {y_48} 55 114 0 1 0.2 0.2 {}
T {a_49} -55 234 0 0 0.2 0.2 {}
T {b_49} -55 254 0 0 0.2 0.2 {}
T {y_49} 55 134 0 1 0.2 0.2 {}
T {a_50} -55 274 0 0 0.2 0.2 {}
T {b_50} -55 294 0 0 0.2 0.2 {}
T {y_50} 55 154 0 1 0.2 0.2 {}
T {a_51} -55 314 0 0 0.2 0.2 {}
T {b_51} -55 334 0 0 0.2 0.2 {}
T {y_51} 55 174 0 1 0.2 0.2 {}
T {d_52} -55 354 0 0 0.2 0.2 {}
T {clk_52} -55 374 0 0 0.2 0.2 {}
T {q_52} 55 194 0 1 0.2 0.2 {}
T {qn_52} 55 214 0 1 0.2 0.2 {}
T {a_53} -55 394 0 0 0.2 0.2 {}
T {b_53} -55 414 0 0 0.2 0.2 {}
T {y_53} 55 234 0 1 0.2 0.2 {}
T {d_54} -55 434 0 0 0.2 0.2 {}
T {clk_54} -55 454 0 0 0.2 0.2 {}
T {q_54} 55 254 0 1 0.2 0.2 {}
T {qn_54} 55 274 0 1 0.2 0.2 {}
T {a_55} -55 474 0 0 0.2 0.2 {}
T {b_55} -55 494 0 0 0.2 0.2 {}
T {y_55} 55 294 0 1 0.2 0.2 {}
T {a_56} -55 514 0 0 0.2 0.2 {}
T {b_56} -55 534 0 0 0.2 0.2 {}
T {y_56} 55 314 0 1 0.2 0.2 {}
T {d_57} -55 554 0 0 0.2 0.2 {}
T {clk_57} -55 574 0 0 0.2 0.2 {}
T {q_57} 55 334 0 1 0.2 0.2 {}
T {qn_57} 55 354 0 1 0.2 0.2 {}
T {a_58} -55 594 0 0 0.2 0.2 {}
T {b_58} -55 614 0 0 0.2 0.2 {}
T {y_58} 55 374 0 1 0.2 0.2 {}
T {d_59} -55 634 0 0 0.2 0.2 {}
T {clk_59} -55 654 0 0 0.2 0.2 {}
T {q_59} 55 394 0 1 0.2 0.2 {}
T {qn_59} 55 414 0 1 0.2 0.2 {}
T {d_60} -55 674 0 0 0.2 0.2 {}
T {clk_60} -55 694 0 0 0.2 0.2 {}
T {q_60} 55 434 0 1 0.2 0.2 {}
T {qn_60} 55 454 0 1 0.2 0.2 {}
T {d_61} -55 714 0 0 0.2 0.2 {}
T {clk_61} -55 734 0 0 0.2 0.2 {}
T {q_61} 55 474 0 1 0.2 0.2 {}
T {qn_61} 55 494 0 1 0.2 0.2 {}
T {d_62} -55 754 0 0 0.2 0.2 {}
T {clk_62} -55 774 0 0 0.2 0.2 {}
T {q_62} 55 514 0 1 0.2 0.2 {}
T {qn_62} 55 534 0 1 0.2 0.2 {}
T {d_63} -55 794 0 0 0.2 0.2 {}
T {clk_63} -55 814 0 0 0.2 0.2 {}
T {q_63} 55 554 0 1 0.2 0.2 {}
T {qn_63} 55 574 0 1 0.2 0.2 {}
T {a_64} -55 834 0 0 0.2 0.2 {}
T {y_64} 55 594 0 1 0.2 0.2 {}
T {a_65} -55 854 0 0 0.2 0.2 {}
T {y_65} 55 614 0 1 0.2 0.2 {}
T {a_66} -55 874 0 0 0.2 0.2 {}
T {y_66} 55 634 0 1 0.2 0.2 {}
T {a_67} -55 894 0 0 0.2 0.2 {}
T {b_67} -55 914 0 0 0.2 0.2 {}
T {y_67} 55 654 0 1 0.2 0.2 {}
T {a_68} -55 934 0 0 0.2 0.2 {}
T {b_68} -55 954 0 0 0.2 0.2 {}
T {y_68} 55 674 0 1 0.2 0.2 {}
T {a_69} -55 974 0 0 0.2 0.2 {}
T {b_69} -55 994 0 0 0.2 0.2 {}
T {y_69} 55 694 0 1 0.2 0.2 {}
T {a_70} -55 1014 0 0 0.2 0.2 {}
T {b_70} -55 1034 0 0 0.2 0.2 {}
T {y_70} 55 714 0 1 0.2 0.2 {}
T {d_71} -55 1054 0 0 0.2 0.2 {}
T {clk_71} -55 1074 0 0 0.2 0.2 {}
T {q_71} 55 734 0 1 0.2 0.2 {}
T {qn_71} 55 754 0 1 0.2 0.2 {}
T {d_72} -55 1094 0 0 0.2 0.2 {}
T {clk_72} -55 1114 0 0 0.2 0.2 {}
T {q_72} 55 774 0 1 0.2 0.2 {}
T {qn_72} 55 794 0 1 0.2 0.2 {}
T {d_73} -55 1134 0 0 0.2 0.2 {}
T {clk_73} -55 1154 0 0 0.2 0.2 {}
T {q_73} 55 814 0 1 0.2 0.2 {}
T {qn_73} 55 834 0 1 0.2 0.2 {}
T {d_74} -55 1174 0 0 0.2 0.2 {}
T {clk_74} -55 1194 0 0 0.2 0.2 {}
T {q_74} 55 854 0 1 0.2 0.2 {}
T {qn_74} 55 874 0 1 0.2 0.2 {}
T {a_75} -55 1214 0 0 0.2 0.2 {}
T {b_75} -55 1234 0 0 0.2 0.2 {}
T {y_75} 55 894 0 1 0.2 0.2 {}
T {a_76} -55 1254 0 0 0.2 0.2 {}
T {b_76} -55 1274 0 0 0.2 0.2 {}
T {y_76} 55 914 0 1 0.2 0.2 {}
T {a_77} -55 1294 0 0 0.2 0.2 {}
T {b_77} -55 1314 0 0 0.2 0.2 {}
T {y_77} 55 934 0 1 0.2 0.2 {}
T {a_78} -55 1334 0 0 0.2 0.2 {}
T {b_78} -55 1354 0 0 0.2 0.2 {}
T {y_78} 55 954 0 1 0.2 0.2 {}
T {a_79} -55 1374 0 0 0.2 0.2 {}
T {y_79} 55 974 0 1 0.2 0.2 {}
T {a_80} -55 1394 0 0 0.2 0.2 {}
T {y_80} 55 994 0 1 0.2 0.2 {}
T {vddd} 0 -1426 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 1414 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -1455 0 0 0.25 0.25 {}
T {@name} -60 1455 0 0 0.25 0.25 {}
