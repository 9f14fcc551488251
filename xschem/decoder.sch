v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 10260.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {inverter.sym} 200 9900 0 0 {name=Xin_d0}
C {lab_pin.sym} 120 9900 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 280 9900 0 1 {name=l2 lab=d0_1}
C {lab_pin.sym} 200 9850 1 0 {name=l3 lab=vddd}
C {lab_pin.sym} 200 9950 3 0 {name=l4 lab=vss}
C {aoi21.sym} 600 9900 0 0 {name=Xpad_d0_1}
C {lab_pin.sym} 520 9880 0 0 {name=l5 lab=d0_1}
C {lab_pin.sym} 520 9900 0 0 {name=l6 lab=d0_1}
C {lab_pin.sym} 520 9920 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 680 9900 0 1 {name=l8 lab=d0_2}
C {lab_pin.sym} 600 9830 1 0 {name=l9 lab=vddd}
C {lab_pin.sym} 600 9970 3 0 {name=l10 lab=vss}
C {aoi21.sym} 1000 9900 0 0 {name=Xpad_d0_2}
C {lab_pin.sym} 920 9880 0 0 {name=l11 lab=d0_2}
C {lab_pin.sym} 920 9900 0 0 {name=l12 lab=d0_2}
C {lab_pin.sym} 920 9920 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1080 9900 0 1 {name=l14 lab=d0_3}
C {lab_pin.sym} 1000 9830 1 0 {name=l15 lab=vddd}
C {lab_pin.sym} 1000 9970 3 0 {name=l16 lab=vss}
C {inverter.sym} 1400 9900 0 0 {name=Xbit0_drive0}
C {lab_pin.sym} 1320 9900 0 0 {name=l17 lab=d0_3}
C {lab_pin.sym} 1480 9900 0 1 {name=l18 lab=bit0}
C {lab_pin.sym} 1400 9850 1 0 {name=l19 lab=vddd}
C {lab_pin.sym} 1400 9950 3 0 {name=l20 lab=vss}
C {inverter.sym} 1800 9900 0 0 {name=Xbit0_drive1}
C {lab_pin.sym} 1720 9900 0 0 {name=l21 lab=d0_3}
C {lab_pin.sym} 1880 9900 0 1 {name=l22 lab=bit0}
C {lab_pin.sym} 1800 9850 1 0 {name=l23 lab=vddd}
C {lab_pin.sym} 1800 9950 3 0 {name=l24 lab=vss}
C {inverter.sym} 2200 9900 0 0 {name=Xbit0_drive2}
C {lab_pin.sym} 2120 9900 0 0 {name=l25 lab=d0_3}
C {lab_pin.sym} 2280 9900 0 1 {name=l26 lab=bit0}
C {lab_pin.sym} 2200 9850 1 0 {name=l27 lab=vddd}
C {lab_pin.sym} 2200 9950 3 0 {name=l28 lab=vss}
C {inverter.sym} 2600 9900 0 0 {name=Xbit0_drive3}
C {lab_pin.sym} 2520 9900 0 0 {name=l29 lab=d0_3}
C {lab_pin.sym} 2680 9900 0 1 {name=l30 lab=bit0}
C {lab_pin.sym} 2600 9850 1 0 {name=l31 lab=vddd}
C {lab_pin.sym} 2600 9950 3 0 {name=l32 lab=vss}
C {inverter.sym} 200 9600 0 0 {name=Xin_d1}
C {lab_pin.sym} 120 9600 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 280 9600 0 1 {name=l34 lab=d1_1}
C {lab_pin.sym} 200 9550 1 0 {name=l35 lab=vddd}
C {lab_pin.sym} 200 9650 3 0 {name=l36 lab=vss}
C {aoi21.sym} 600 9600 0 0 {name=Xpad_d1_1}
C {lab_pin.sym} 520 9580 0 0 {name=l37 lab=d1_1}
C {lab_pin.sym} 520 9600 0 0 {name=l38 lab=d1_1}
C {lab_pin.sym} 520 9620 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 680 9600 0 1 {name=l40 lab=d1_2}
C {lab_pin.sym} 600 9530 1 0 {name=l41 lab=vddd}
C {lab_pin.sym} 600 9670 3 0 {name=l42 lab=vss}
C {aoi21.sym} 1000 9600 0 0 {name=Xpad_d1_2}
C {lab_pin.sym} 920 9580 0 0 {name=l43 lab=d1_2}
C {lab_pin.sym} 920 9600 0 0 {name=l44 lab=d1_2}
C {lab_pin.sym} 920 9620 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1080 9600 0 1 {name=l46 lab=d1_3}
C {lab_pin.sym} 1000 9530 1 0 {name=l47 lab=vddd}
C {lab_pin.sym} 1000 9670 3 0 {name=l48 lab=vss}
C {inverter.sym} 1400 9600 0 0 {name=Xbit1_drive0}
C {lab_pin.sym} 1320 9600 0 0 {name=l49 lab=d1_3}
C {lab_pin.sym} 1480 9600 0 1 {name=l50 lab=bit1}
C {lab_pin.sym} 1400 9550 1 0 {name=l51 lab=vddd}
C {lab_pin.sym} 1400 9650 3 0 {name=l52 lab=vss}
C {inverter.sym} 1800 9600 0 0 {name=Xbit1_drive1}
C {lab_pin.sym} 1720 9600 0 0 {name=l53 lab=d1_3}
C {lab_pin.sym} 1880 9600 0 1 {name=l54 lab=bit1}
C {lab_pin.sym} 1800 9550 1 0 {name=l55 lab=vddd}
C {lab_pin.sym} 1800 9650 3 0 {name=l56 lab=vss}
C {inverter.sym} 2200 9600 0 0 {name=Xbit1_drive2}
C {lab_pin.sym} 2120 9600 0 0 {name=l57 lab=d1_3}
C {lab_pin.sym} 2280 9600 0 1 {name=l58 lab=bit1}
C {lab_pin.sym} 2200 9550 1 0 {name=l59 lab=vddd}
C {lab_pin.sym} 2200 9650 3 0 {name=l60 lab=vss}
C {inverter.sym} 2600 9600 0 0 {name=Xbit1_drive3}
C {lab_pin.sym} 2520 9600 0 0 {name=l61 lab=d1_3}
C {lab_pin.sym} 2680 9600 0 1 {name=l62 lab=bit1}
C {lab_pin.sym} 2600 9550 1 0 {name=l63 lab=vddd}
C {lab_pin.sym} 2600 9650 3 0 {name=l64 lab=vss}
C {inverter.sym} 200 9300 0 0 {name=Xin_d2}
C {lab_pin.sym} 120 9300 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 280 9300 0 1 {name=l66 lab=d2_1}
C {lab_pin.sym} 200 9250 1 0 {name=l67 lab=vddd}
C {lab_pin.sym} 200 9350 3 0 {name=l68 lab=vss}
C {aoi21.sym} 600 9300 0 0 {name=Xpad_d2_1}
C {lab_pin.sym} 520 9280 0 0 {name=l69 lab=d2_1}
C {lab_pin.sym} 520 9300 0 0 {name=l70 lab=d2_1}
C {lab_pin.sym} 520 9320 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 680 9300 0 1 {name=l72 lab=d2_2}
C {lab_pin.sym} 600 9230 1 0 {name=l73 lab=vddd}
C {lab_pin.sym} 600 9370 3 0 {name=l74 lab=vss}
C {aoi21.sym} 1000 9300 0 0 {name=Xpad_d2_2}
C {lab_pin.sym} 920 9280 0 0 {name=l75 lab=d2_2}
C {lab_pin.sym} 920 9300 0 0 {name=l76 lab=d2_2}
C {lab_pin.sym} 920 9320 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1080 9300 0 1 {name=l78 lab=d2_3}
C {lab_pin.sym} 1000 9230 1 0 {name=l79 lab=vddd}
C {lab_pin.sym} 1000 9370 3 0 {name=l80 lab=vss}
C {inverter.sym} 1400 9300 0 0 {name=Xbit2_drive0}
C {lab_pin.sym} 1320 9300 0 0 {name=l81 lab=d2_3}
C {lab_pin.sym} 1480 9300 0 1 {name=l82 lab=bit2}
C {lab_pin.sym} 1400 9250 1 0 {name=l83 lab=vddd}
C {lab_pin.sym} 1400 9350 3 0 {name=l84 lab=vss}
C {inverter.sym} 1800 9300 0 0 {name=Xbit2_drive1}
C {lab_pin.sym} 1720 9300 0 0 {name=l85 lab=d2_3}
C {lab_pin.sym} 1880 9300 0 1 {name=l86 lab=bit2}
C {lab_pin.sym} 1800 9250 1 0 {name=l87 lab=vddd}
C {lab_pin.sym} 1800 9350 3 0 {name=l88 lab=vss}
C {inverter.sym} 2200 9300 0 0 {name=Xbit2_drive2}
C {lab_pin.sym} 2120 9300 0 0 {name=l89 lab=d2_3}
C {lab_pin.sym} 2280 9300 0 1 {name=l90 lab=bit2}
C {lab_pin.sym} 2200 9250 1 0 {name=l91 lab=vddd}
C {lab_pin.sym} 2200 9350 3 0 {name=l92 lab=vss}
C {inverter.sym} 2600 9300 0 0 {name=Xbit2_drive3}
C {lab_pin.sym} 2520 9300 0 0 {name=l93 lab=d2_3}
C {lab_pin.sym} 2680 9300 0 1 {name=l94 lab=bit2}
C {lab_pin.sym} 2600 9250 1 0 {name=l95 lab=vddd}
C {lab_pin.sym} 2600 9350 3 0 {name=l96 lab=vss}
C {inverter.sym} 200 9000 0 0 {name=Xin_d3}
C {lab_pin.sym} 120 9000 0 0 {name=l97 lab=d3}
C {lab_pin.sym} 280 9000 0 1 {name=l98 lab=d3_1}
C {lab_pin.sym} 200 8950 1 0 {name=l99 lab=vddd}
C {lab_pin.sym} 200 9050 3 0 {name=l100 lab=vss}
C {aoi21.sym} 600 9000 0 0 {name=Xpad_d3_1}
C {lab_pin.sym} 520 8980 0 0 {name=l101 lab=d3_1}
C {lab_pin.sym} 520 9000 0 0 {name=l102 lab=d3_1}
C {lab_pin.sym} 520 9020 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 680 9000 0 1 {name=l104 lab=d3_2}
C {lab_pin.sym} 600 8930 1 0 {name=l105 lab=vddd}
C {lab_pin.sym} 600 9070 3 0 {name=l106 lab=vss}
C {aoi21.sym} 1000 9000 0 0 {name=Xpad_d3_2}
C {lab_pin.sym} 920 8980 0 0 {name=l107 lab=d3_2}
C {lab_pin.sym} 920 9000 0 0 {name=l108 lab=d3_2}
C {lab_pin.sym} 920 9020 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1080 9000 0 1 {name=l110 lab=d3_3}
C {lab_pin.sym} 1000 8930 1 0 {name=l111 lab=vddd}
C {lab_pin.sym} 1000 9070 3 0 {name=l112 lab=vss}
C {inverter.sym} 1400 9000 0 0 {name=Xbit3_drive0}
C {lab_pin.sym} 1320 9000 0 0 {name=l113 lab=d3_3}
C {lab_pin.sym} 1480 9000 0 1 {name=l114 lab=bit3}
C {lab_pin.sym} 1400 8950 1 0 {name=l115 lab=vddd}
C {lab_pin.sym} 1400 9050 3 0 {name=l116 lab=vss}
C {inverter.sym} 1800 9000 0 0 {name=Xbit3_drive1}
C {lab_pin.sym} 1720 9000 0 0 {name=l117 lab=d3_3}
C {lab_pin.sym} 1880 9000 0 1 {name=l118 lab=bit3}
C {lab_pin.sym} 1800 8950 1 0 {name=l119 lab=vddd}
C {lab_pin.sym} 1800 9050 3 0 {name=l120 lab=vss}
C {inverter.sym} 2200 9000 0 0 {name=Xbit3_drive2}
C {lab_pin.sym} 2120 9000 0 0 {name=l121 lab=d3_3}
C {lab_pin.sym} 2280 9000 0 1 {name=l122 lab=bit3}
C {lab_pin.sym} 2200 8950 1 0 {name=l123 lab=vddd}
C {lab_pin.sym} 2200 9050 3 0 {name=l124 lab=vss}
C {inverter.sym} 2600 9000 0 0 {name=Xbit3_drive3}
C {lab_pin.sym} 2520 9000 0 0 {name=l125 lab=d3_3}
C {lab_pin.sym} 2680 9000 0 1 {name=l126 lab=bit3}
C {lab_pin.sym} 2600 8950 1 0 {name=l127 lab=vddd}
C {lab_pin.sym} 2600 9050 3 0 {name=l128 lab=vss}
C {inverter.sym} 200 8700 0 0 {name=Xclock_root0}
C {lab_pin.sym} 120 8700 0 0 {name=l129 lab=clk}
C {lab_pin.sym} 280 8700 0 1 {name=l130 lab=clk_root}
C {lab_pin.sym} 200 8650 1 0 {name=l131 lab=vddd}
C {lab_pin.sym} 200 8750 3 0 {name=l132 lab=vss}
C {inverter.sym} 600 8700 0 0 {name=Xclock_root1}
C {lab_pin.sym} 520 8700 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 680 8700 0 1 {name=l134 lab=clk_root}
C {lab_pin.sym} 600 8650 1 0 {name=l135 lab=vddd}
C {lab_pin.sym} 600 8750 3 0 {name=l136 lab=vss}
C {inverter.sym} 1000 8700 0 0 {name=Xclock_root2}
C {lab_pin.sym} 920 8700 0 0 {name=l137 lab=clk}
C {lab_pin.sym} 1080 8700 0 1 {name=l138 lab=clk_root}
C {lab_pin.sym} 1000 8650 1 0 {name=l139 lab=vddd}
C {lab_pin.sym} 1000 8750 3 0 {name=l140 lab=vss}
C {inverter.sym} 1400 8700 0 0 {name=Xclock_root3}
C {lab_pin.sym} 1320 8700 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 1480 8700 0 1 {name=l142 lab=clk_root}
C {lab_pin.sym} 1400 8650 1 0 {name=l143 lab=vddd}
C {lab_pin.sym} 1400 8750 3 0 {name=l144 lab=vss}
C {inverter.sym} 1800 8700 0 0 {name=Xclock_root4}
C {lab_pin.sym} 1720 8700 0 0 {name=l145 lab=clk}
C {lab_pin.sym} 1880 8700 0 1 {name=l146 lab=clk_root}
C {lab_pin.sym} 1800 8650 1 0 {name=l147 lab=vddd}
C {lab_pin.sym} 1800 8750 3 0 {name=l148 lab=vss}
C {inverter.sym} 2200 8700 0 0 {name=Xclock_root5}
C {lab_pin.sym} 2120 8700 0 0 {name=l149 lab=clk}
C {lab_pin.sym} 2280 8700 0 1 {name=l150 lab=clk_root}
C {lab_pin.sym} 2200 8650 1 0 {name=l151 lab=vddd}
C {lab_pin.sym} 2200 8750 3 0 {name=l152 lab=vss}
C {inverter.sym} 2600 8700 0 0 {name=Xclock_root6}
C {lab_pin.sym} 2520 8700 0 0 {name=l153 lab=clk}
C {lab_pin.sym} 2680 8700 0 1 {name=l154 lab=clk_root}
C {lab_pin.sym} 2600 8650 1 0 {name=l155 lab=vddd}
C {lab_pin.sym} 2600 8750 3 0 {name=l156 lab=vss}
C {inverter.sym} 3000 8700 0 0 {name=Xclock_root7}
C {lab_pin.sym} 2920 8700 0 0 {name=l157 lab=clk}
C {lab_pin.sym} 3080 8700 0 1 {name=l158 lab=clk_root}
C {lab_pin.sym} 3000 8650 1 0 {name=l159 lab=vddd}
C {lab_pin.sym} 3000 8750 3 0 {name=l160 lab=vss}
C {inverter.sym} 1800 8400 0 0 {name=Xclkb_drive0}
C {lab_pin.sym} 1720 8400 0 0 {name=l161 lab=clk_root}
C {lab_pin.sym} 1880 8400 0 1 {name=l162 lab=clkb}
C {lab_pin.sym} 1800 8350 1 0 {name=l163 lab=vddd}
C {lab_pin.sym} 1800 8450 3 0 {name=l164 lab=vss}
C {inverter.sym} 2200 8400 0 0 {name=Xclkb_drive1}
C {lab_pin.sym} 2120 8400 0 0 {name=l165 lab=clk_root}
C {lab_pin.sym} 2280 8400 0 1 {name=l166 lab=clkb}
C {lab_pin.sym} 2200 8350 1 0 {name=l167 lab=vddd}
C {lab_pin.sym} 2200 8450 3 0 {name=l168 lab=vss}
C {inverter.sym} 2600 8400 0 0 {name=Xclkb_drive2}
C {lab_pin.sym} 2520 8400 0 0 {name=l169 lab=clk_root}
C {lab_pin.sym} 2680 8400 0 1 {name=l170 lab=clkb}
C {lab_pin.sym} 2600 8350 1 0 {name=l171 lab=vddd}
C {lab_pin.sym} 2600 8450 3 0 {name=l172 lab=vss}
C {inverter.sym} 3000 8400 0 0 {name=Xclkb_drive3}
C {lab_pin.sym} 2920 8400 0 0 {name=l173 lab=clk_root}
C {lab_pin.sym} 3080 8400 0 1 {name=l174 lab=clkb}
C {lab_pin.sym} 3000 8350 1 0 {name=l175 lab=vddd}
C {lab_pin.sym} 3000 8450 3 0 {name=l176 lab=vss}
C {inverter.sym} 1800 8100 0 0 {name=Xclk0_drive0}
C {lab_pin.sym} 1720 8100 0 0 {name=l177 lab=clk_root}
C {lab_pin.sym} 1880 8100 0 1 {name=l178 lab=clk0}
C {lab_pin.sym} 1800 8050 1 0 {name=l179 lab=vddd}
C {lab_pin.sym} 1800 8150 3 0 {name=l180 lab=vss}
C {inverter.sym} 2200 8100 0 0 {name=Xclk0_drive1}
C {lab_pin.sym} 2120 8100 0 0 {name=l181 lab=clk_root}
C {lab_pin.sym} 2280 8100 0 1 {name=l182 lab=clk0}
C {lab_pin.sym} 2200 8050 1 0 {name=l183 lab=vddd}
C {lab_pin.sym} 2200 8150 3 0 {name=l184 lab=vss}
C {inverter.sym} 2600 8100 0 0 {name=Xclk0_drive2}
C {lab_pin.sym} 2520 8100 0 0 {name=l185 lab=clk_root}
C {lab_pin.sym} 2680 8100 0 1 {name=l186 lab=clk0}
C {lab_pin.sym} 2600 8050 1 0 {name=l187 lab=vddd}
C {lab_pin.sym} 2600 8150 3 0 {name=l188 lab=vss}
C {inverter.sym} 3000 8100 0 0 {name=Xclk0_drive3}
C {lab_pin.sym} 2920 8100 0 0 {name=l189 lab=clk_root}
C {lab_pin.sym} 3080 8100 0 1 {name=l190 lab=clk0}
C {lab_pin.sym} 3000 8050 1 0 {name=l191 lab=vddd}
C {lab_pin.sym} 3000 8150 3 0 {name=l192 lab=vss}
C {inverter.sym} 1800 7800 0 0 {name=Xclk1_drive0}
C {lab_pin.sym} 1720 7800 0 0 {name=l193 lab=clk_root}
C {lab_pin.sym} 1880 7800 0 1 {name=l194 lab=clk1}
C {lab_pin.sym} 1800 7750 1 0 {name=l195 lab=vddd}
C {lab_pin.sym} 1800 7850 3 0 {name=l196 lab=vss}
C {inverter.sym} 2200 7800 0 0 {name=Xclk1_drive1}
C {lab_pin.sym} 2120 7800 0 0 {name=l197 lab=clk_root}
C {lab_pin.sym} 2280 7800 0 1 {name=l198 lab=clk1}
C {lab_pin.sym} 2200 7750 1 0 {name=l199 lab=vddd}
C {lab_pin.sym} 2200 7850 3 0 {name=l200 lab=vss}
C {inverter.sym} 2600 7800 0 0 {name=Xclk1_drive2}
C {lab_pin.sym} 2520 7800 0 0 {name=l201 lab=clk_root}
C {lab_pin.sym} 2680 7800 0 1 {name=l202 lab=clk1}
C {lab_pin.sym} 2600 7750 1 0 {name=l203 lab=vddd}
C {lab_pin.sym} 2600 7850 3 0 {name=l204 lab=vss}
C {inverter.sym} 3000 7800 0 0 {name=Xclk1_drive3}
C {lab_pin.sym} 2920 7800 0 0 {name=l205 lab=clk_root}
C {lab_pin.sym} 3080 7800 0 1 {name=l206 lab=clk1}
C {lab_pin.sym} 3000 7750 1 0 {name=l207 lab=vddd}
C {lab_pin.sym} 3000 7850 3 0 {name=l208 lab=vss}
C {inverter.sym} 1800 7500 0 0 {name=Xclk2_drive0}
C {lab_pin.sym} 1720 7500 0 0 {name=l209 lab=clk_root}
C {lab_pin.sym} 1880 7500 0 1 {name=l210 lab=clk2}
C {lab_pin.sym} 1800 7450 1 0 {name=l211 lab=vddd}
C {lab_pin.sym} 1800 7550 3 0 {name=l212 lab=vss}
C {inverter.sym} 2200 7500 0 0 {name=Xclk2_drive1}
C {lab_pin.sym} 2120 7500 0 0 {name=l213 lab=clk_root}
C {lab_pin.sym} 2280 7500 0 1 {name=l214 lab=clk2}
C {lab_pin.sym} 2200 7450 1 0 {name=l215 lab=vddd}
C {lab_pin.sym} 2200 7550 3 0 {name=l216 lab=vss}
C {inverter.sym} 2600 7500 0 0 {name=Xclk2_drive2}
C {lab_pin.sym} 2520 7500 0 0 {name=l217 lab=clk_root}
C {lab_pin.sym} 2680 7500 0 1 {name=l218 lab=clk2}
C {lab_pin.sym} 2600 7450 1 0 {name=l219 lab=vddd}
C {lab_pin.sym} 2600 7550 3 0 {name=l220 lab=vss}
C {inverter.sym} 3000 7500 0 0 {name=Xclk2_drive3}
C {lab_pin.sym} 2920 7500 0 0 {name=l221 lab=clk_root}
C {lab_pin.sym} 3080 7500 0 1 {name=l222 lab=clk2}
C {lab_pin.sym} 3000 7450 1 0 {name=l223 lab=vddd}
C {lab_pin.sym} 3000 7550 3 0 {name=l224 lab=vss}
C {inverter.sym} 1800 7200 0 0 {name=Xclk3_drive0}
C {lab_pin.sym} 1720 7200 0 0 {name=l225 lab=clk_root}
C {lab_pin.sym} 1880 7200 0 1 {name=l226 lab=clk3}
C {lab_pin.sym} 1800 7150 1 0 {name=l227 lab=vddd}
C {lab_pin.sym} 1800 7250 3 0 {name=l228 lab=vss}
C {inverter.sym} 2200 7200 0 0 {name=Xclk3_drive1}
C {lab_pin.sym} 2120 7200 0 0 {name=l229 lab=clk_root}
C {lab_pin.sym} 2280 7200 0 1 {name=l230 lab=clk3}
C {lab_pin.sym} 2200 7150 1 0 {name=l231 lab=vddd}
C {lab_pin.sym} 2200 7250 3 0 {name=l232 lab=vss}
C {inverter.sym} 2600 7200 0 0 {name=Xclk3_drive2}
C {lab_pin.sym} 2520 7200 0 0 {name=l233 lab=clk_root}
C {lab_pin.sym} 2680 7200 0 1 {name=l234 lab=clk3}
C {lab_pin.sym} 2600 7150 1 0 {name=l235 lab=vddd}
C {lab_pin.sym} 2600 7250 3 0 {name=l236 lab=vss}
C {inverter.sym} 3000 7200 0 0 {name=Xclk3_drive3}
C {lab_pin.sym} 2920 7200 0 0 {name=l237 lab=clk_root}
C {lab_pin.sym} 3080 7200 0 1 {name=l238 lab=clk3}
C {lab_pin.sym} 3000 7150 1 0 {name=l239 lab=vddd}
C {lab_pin.sym} 3000 7250 3 0 {name=l240 lab=vss}
C {inverter.sym} 1800 6900 0 0 {name=Xclk4_drive0}
C {lab_pin.sym} 1720 6900 0 0 {name=l241 lab=clk_root}
C {lab_pin.sym} 1880 6900 0 1 {name=l242 lab=clk4}
C {lab_pin.sym} 1800 6850 1 0 {name=l243 lab=vddd}
C {lab_pin.sym} 1800 6950 3 0 {name=l244 lab=vss}
C {inverter.sym} 2200 6900 0 0 {name=Xclk4_drive1}
C {lab_pin.sym} 2120 6900 0 0 {name=l245 lab=clk_root}
C {lab_pin.sym} 2280 6900 0 1 {name=l246 lab=clk4}
C {lab_pin.sym} 2200 6850 1 0 {name=l247 lab=vddd}
C {lab_pin.sym} 2200 6950 3 0 {name=l248 lab=vss}
C {inverter.sym} 2600 6900 0 0 {name=Xclk4_drive2}
C {lab_pin.sym} 2520 6900 0 0 {name=l249 lab=clk_root}
C {lab_pin.sym} 2680 6900 0 1 {name=l250 lab=clk4}
C {lab_pin.sym} 2600 6850 1 0 {name=l251 lab=vddd}
C {lab_pin.sym} 2600 6950 3 0 {name=l252 lab=vss}
C {inverter.sym} 3000 6900 0 0 {name=Xclk4_drive3}
C {lab_pin.sym} 2920 6900 0 0 {name=l253 lab=clk_root}
C {lab_pin.sym} 3080 6900 0 1 {name=l254 lab=clk4}
C {lab_pin.sym} 3000 6850 1 0 {name=l255 lab=vddd}
C {lab_pin.sym} 3000 6950 3 0 {name=l256 lab=vss}
C {inverter.sym} 1800 6600 0 0 {name=Xclk5_drive0}
C {lab_pin.sym} 1720 6600 0 0 {name=l257 lab=clk_root}
C {lab_pin.sym} 1880 6600 0 1 {name=l258 lab=clk5}
C {lab_pin.sym} 1800 6550 1 0 {name=l259 lab=vddd}
C {lab_pin.sym} 1800 6650 3 0 {name=l260 lab=vss}
C {inverter.sym} 2200 6600 0 0 {name=Xclk5_drive1}
C {lab_pin.sym} 2120 6600 0 0 {name=l261 lab=clk_root}
C {lab_pin.sym} 2280 6600 0 1 {name=l262 lab=clk5}
C {lab_pin.sym} 2200 6550 1 0 {name=l263 lab=vddd}
C {lab_pin.sym} 2200 6650 3 0 {name=l264 lab=vss}
C {inverter.sym} 2600 6600 0 0 {name=Xclk5_drive2}
C {lab_pin.sym} 2520 6600 0 0 {name=l265 lab=clk_root}
C {lab_pin.sym} 2680 6600 0 1 {name=l266 lab=clk5}
C {lab_pin.sym} 2600 6550 1 0 {name=l267 lab=vddd}
C {lab_pin.sym} 2600 6650 3 0 {name=l268 lab=vss}
C {inverter.sym} 3000 6600 0 0 {name=Xclk5_drive3}
C {lab_pin.sym} 2920 6600 0 0 {name=l269 lab=clk_root}
C {lab_pin.sym} 3080 6600 0 1 {name=l270 lab=clk5}
C {lab_pin.sym} 3000 6550 1 0 {name=l271 lab=vddd}
C {lab_pin.sym} 3000 6650 3 0 {name=l272 lab=vss}
C {inverter.sym} 1800 6300 0 0 {name=Xclk6_drive0}
C {lab_pin.sym} 1720 6300 0 0 {name=l273 lab=clk_root}
C {lab_pin.sym} 1880 6300 0 1 {name=l274 lab=clk6}
C {lab_pin.sym} 1800 6250 1 0 {name=l275 lab=vddd}
C {lab_pin.sym} 1800 6350 3 0 {name=l276 lab=vss}
C {inverter.sym} 2200 6300 0 0 {name=Xclk6_drive1}
C {lab_pin.sym} 2120 6300 0 0 {name=l277 lab=clk_root}
C {lab_pin.sym} 2280 6300 0 1 {name=l278 lab=clk6}
C {lab_pin.sym} 2200 6250 1 0 {name=l279 lab=vddd}
C {lab_pin.sym} 2200 6350 3 0 {name=l280 lab=vss}
C {inverter.sym} 2600 6300 0 0 {name=Xclk6_drive2}
C {lab_pin.sym} 2520 6300 0 0 {name=l281 lab=clk_root}
C {lab_pin.sym} 2680 6300 0 1 {name=l282 lab=clk6}
C {lab_pin.sym} 2600 6250 1 0 {name=l283 lab=vddd}
C {lab_pin.sym} 2600 6350 3 0 {name=l284 lab=vss}
C {inverter.sym} 3000 6300 0 0 {name=Xclk6_drive3}
C {lab_pin.sym} 2920 6300 0 0 {name=l285 lab=clk_root}
C {lab_pin.sym} 3080 6300 0 1 {name=l286 lab=clk6}
C {lab_pin.sym} 3000 6250 1 0 {name=l287 lab=vddd}
C {lab_pin.sym} 3000 6350 3 0 {name=l288 lab=vss}
C {inverter.sym} 1800 6000 0 0 {name=Xclk7_drive0}
C {lab_pin.sym} 1720 6000 0 0 {name=l289 lab=clk_root}
C {lab_pin.sym} 1880 6000 0 1 {name=l290 lab=clk7}
C {lab_pin.sym} 1800 5950 1 0 {name=l291 lab=vddd}
C {lab_pin.sym} 1800 6050 3 0 {name=l292 lab=vss}
C {inverter.sym} 2200 6000 0 0 {name=Xclk7_drive1}
C {lab_pin.sym} 2120 6000 0 0 {name=l293 lab=clk_root}
C {lab_pin.sym} 2280 6000 0 1 {name=l294 lab=clk7}
C {lab_pin.sym} 2200 5950 1 0 {name=l295 lab=vddd}
C {lab_pin.sym} 2200 6050 3 0 {name=l296 lab=vss}
C {inverter.sym} 2600 6000 0 0 {name=Xclk7_drive2}
C {lab_pin.sym} 2520 6000 0 0 {name=l297 lab=clk_root}
C {lab_pin.sym} 2680 6000 0 1 {name=l298 lab=clk7}
C {lab_pin.sym} 2600 5950 1 0 {name=l299 lab=vddd}
C {lab_pin.sym} 2600 6050 3 0 {name=l300 lab=vss}
C {inverter.sym} 3000 6000 0 0 {name=Xclk7_drive3}
C {lab_pin.sym} 2920 6000 0 0 {name=l301 lab=clk_root}
C {lab_pin.sym} 3080 6000 0 1 {name=l302 lab=clk7}
C {lab_pin.sym} 3000 5950 1 0 {name=l303 lab=vddd}
C {lab_pin.sym} 3000 6050 3 0 {name=l304 lab=vss}
C {inverter.sym} 200 5700 0 0 {name=Xin_d4}
C {lab_pin.sym} 120 5700 0 0 {name=l305 lab=d4}
C {lab_pin.sym} 280 5700 0 1 {name=l306 lab=d4_1}
C {lab_pin.sym} 200 5650 1 0 {name=l307 lab=vddd}
C {lab_pin.sym} 200 5750 3 0 {name=l308 lab=vss}
C {inverter.sym} 200 5400 0 0 {name=Xin_d5}
C {lab_pin.sym} 120 5400 0 0 {name=l309 lab=d5}
C {lab_pin.sym} 280 5400 0 1 {name=l310 lab=d5_1}
C {lab_pin.sym} 200 5350 1 0 {name=l311 lab=vddd}
C {lab_pin.sym} 200 5450 3 0 {name=l312 lab=vss}
C {inverter.sym} 200 5100 0 0 {name=Xin_d6}
C {lab_pin.sym} 120 5100 0 0 {name=l313 lab=d6}
C {lab_pin.sym} 280 5100 0 1 {name=l314 lab=d6_1}
C {lab_pin.sym} 200 5050 1 0 {name=l315 lab=vddd}
C {lab_pin.sym} 200 5150 3 0 {name=l316 lab=vss}
C {aoi21.sym} 600 5100 0 0 {name=Xpad_d6_1}
C {lab_pin.sym} 520 5080 0 0 {name=l317 lab=d6_1}
C {lab_pin.sym} 520 5100 0 0 {name=l318 lab=d6_1}
C {lab_pin.sym} 520 5120 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 680 5100 0 1 {name=l320 lab=d6_2}
C {lab_pin.sym} 600 5030 1 0 {name=l321 lab=vddd}
C {lab_pin.sym} 600 5170 3 0 {name=l322 lab=vss}
C {aoi21.sym} 600 4800 0 0 {name=Xcol0_stage1}
C {lab_pin.sym} 520 4780 0 0 {name=l323 lab=d5_1}
C {lab_pin.sym} 520 4800 0 0 {name=l324 lab=d4_1}
C {lab_pin.sym} 520 4820 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 680 4800 0 1 {name=l326 lab=col0_s1}
C {lab_pin.sym} 600 4730 1 0 {name=l327 lab=vddd}
C {lab_pin.sym} 600 4870 3 0 {name=l328 lab=vss}
C {aoi21.sym} 1000 4800 0 0 {name=Xcol0_stage2}
C {lab_pin.sym} 920 4780 0 0 {name=l329 lab=d6_2}
C {lab_pin.sym} 920 4800 0 0 {name=l330 lab=vddd}
C {lab_pin.sym} 920 4820 0 0 {name=l331 lab=col0_s1}
C {lab_pin.sym} 1080 4800 0 1 {name=l332 lab=col0_s2}
C {lab_pin.sym} 1000 4730 1 0 {name=l333 lab=vddd}
C {lab_pin.sym} 1000 4870 3 0 {name=l334 lab=vss}
C {inverter.sym} 1400 4800 0 0 {name=Xcol0_drive0}
C {lab_pin.sym} 1320 4800 0 0 {name=l335 lab=col0_s2}
C {lab_pin.sym} 1480 4800 0 1 {name=l336 lab=col0}
C {lab_pin.sym} 1400 4750 1 0 {name=l337 lab=vddd}
C {lab_pin.sym} 1400 4850 3 0 {name=l338 lab=vss}
C {inverter.sym} 1800 4800 0 0 {name=Xcol0_drive1}
C {lab_pin.sym} 1720 4800 0 0 {name=l339 lab=col0_s2}
C {lab_pin.sym} 1880 4800 0 1 {name=l340 lab=col0}
C {lab_pin.sym} 1800 4750 1 0 {name=l341 lab=vddd}
C {lab_pin.sym} 1800 4850 3 0 {name=l342 lab=vss}
C {inverter.sym} 2200 4800 0 0 {name=Xcol0_drive2}
C {lab_pin.sym} 2120 4800 0 0 {name=l343 lab=col0_s2}
C {lab_pin.sym} 2280 4800 0 1 {name=l344 lab=col0}
C {lab_pin.sym} 2200 4750 1 0 {name=l345 lab=vddd}
C {lab_pin.sym} 2200 4850 3 0 {name=l346 lab=vss}
C {inverter.sym} 2600 4800 0 0 {name=Xcol0_drive3}
C {lab_pin.sym} 2520 4800 0 0 {name=l347 lab=col0_s2}
C {lab_pin.sym} 2680 4800 0 1 {name=l348 lab=col0}
C {lab_pin.sym} 2600 4750 1 0 {name=l349 lab=vddd}
C {lab_pin.sym} 2600 4850 3 0 {name=l350 lab=vss}
C {aoi21.sym} 600 4500 0 0 {name=Xcol1_stage1}
C {lab_pin.sym} 520 4480 0 0 {name=l351 lab=d5_1}
C {lab_pin.sym} 520 4500 0 0 {name=l352 lab=vddd}
C {lab_pin.sym} 520 4520 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 680 4500 0 1 {name=l354 lab=col1_s1}
C {lab_pin.sym} 600 4430 1 0 {name=l355 lab=vddd}
C {lab_pin.sym} 600 4570 3 0 {name=l356 lab=vss}
C {aoi21.sym} 1000 4500 0 0 {name=Xcol1_stage2}
C {lab_pin.sym} 920 4480 0 0 {name=l357 lab=d6_2}
C {lab_pin.sym} 920 4500 0 0 {name=l358 lab=vddd}
C {lab_pin.sym} 920 4520 0 0 {name=l359 lab=col1_s1}
C {lab_pin.sym} 1080 4500 0 1 {name=l360 lab=col1_s2}
C {lab_pin.sym} 1000 4430 1 0 {name=l361 lab=vddd}
C {lab_pin.sym} 1000 4570 3 0 {name=l362 lab=vss}
C {inverter.sym} 1400 4500 0 0 {name=Xcol1_drive0}
C {lab_pin.sym} 1320 4500 0 0 {name=l363 lab=col1_s2}
C {lab_pin.sym} 1480 4500 0 1 {name=l364 lab=col1}
C {lab_pin.sym} 1400 4450 1 0 {name=l365 lab=vddd}
C {lab_pin.sym} 1400 4550 3 0 {name=l366 lab=vss}
C {inverter.sym} 1800 4500 0 0 {name=Xcol1_drive1}
C {lab_pin.sym} 1720 4500 0 0 {name=l367 lab=col1_s2}
C {lab_pin.sym} 1880 4500 0 1 {name=l368 lab=col1}
C {lab_pin.sym} 1800 4450 1 0 {name=l369 lab=vddd}
C {lab_pin.sym} 1800 4550 3 0 {name=l370 lab=vss}
C {inverter.sym} 2200 4500 0 0 {name=Xcol1_drive2}
C {lab_pin.sym} 2120 4500 0 0 {name=l371 lab=col1_s2}
C {lab_pin.sym} 2280 4500 0 1 {name=l372 lab=col1}
C {lab_pin.sym} 2200 4450 1 0 {name=l373 lab=vddd}
C {lab_pin.sym} 2200 4550 3 0 {name=l374 lab=vss}
C {inverter.sym} 2600 4500 0 0 {name=Xcol1_drive3}
C {lab_pin.sym} 2520 4500 0 0 {name=l375 lab=col1_s2}
C {lab_pin.sym} 2680 4500 0 1 {name=l376 lab=col1}
C {lab_pin.sym} 2600 4450 1 0 {name=l377 lab=vddd}
C {lab_pin.sym} 2600 4550 3 0 {name=l378 lab=vss}
C {aoi21.sym} 600 4200 0 0 {name=Xcol2_stage1}
C {lab_pin.sym} 520 4180 0 0 {name=l379 lab=d5_1}
C {lab_pin.sym} 520 4200 0 0 {name=l380 lab=vddd}
C {lab_pin.sym} 520 4220 0 0 {name=l381 lab=d4_1}
C {lab_pin.sym} 680 4200 0 1 {name=l382 lab=col2_s1}
C {lab_pin.sym} 600 4130 1 0 {name=l383 lab=vddd}
C {lab_pin.sym} 600 4270 3 0 {name=l384 lab=vss}
C {aoi21.sym} 1000 4200 0 0 {name=Xcol2_stage2}
C {lab_pin.sym} 920 4180 0 0 {name=l385 lab=d6_2}
C {lab_pin.sym} 920 4200 0 0 {name=l386 lab=vddd}
C {lab_pin.sym} 920 4220 0 0 {name=l387 lab=col2_s1}
C {lab_pin.sym} 1080 4200 0 1 {name=l388 lab=col2_s2}
C {lab_pin.sym} 1000 4130 1 0 {name=l389 lab=vddd}
C {lab_pin.sym} 1000 4270 3 0 {name=l390 lab=vss}
C {inverter.sym} 1400 4200 0 0 {name=Xcol2_drive0}
C {lab_pin.sym} 1320 4200 0 0 {name=l391 lab=col2_s2}
C {lab_pin.sym} 1480 4200 0 1 {name=l392 lab=col2}
C {lab_pin.sym} 1400 4150 1 0 {name=l393 lab=vddd}
C {lab_pin.sym} 1400 4250 3 0 {name=l394 lab=vss}
C {inverter.sym} 1800 4200 0 0 {name=Xcol2_drive1}
C {lab_pin.sym} 1720 4200 0 0 {name=l395 lab=col2_s2}
C {lab_pin.sym} 1880 4200 0 1 {name=l396 lab=col2}
C {lab_pin.sym} 1800 4150 1 0 {name=l397 lab=vddd}
C {lab_pin.sym} 1800 4250 3 0 {name=l398 lab=vss}
C {inverter.sym} 2200 4200 0 0 {name=Xcol2_drive2}
C {lab_pin.sym} 2120 4200 0 0 {name=l399 lab=col2_s2}
C {lab_pin.sym} 2280 4200 0 1 {name=l400 lab=col2}
C {lab_pin.sym} 2200 4150 1 0 {name=l401 lab=vddd}
C {lab_pin.sym} 2200 4250 3 0 {name=l402 lab=vss}
C {inverter.sym} 2600 4200 0 0 {name=Xcol2_drive3}
C {lab_pin.sym} 2520 4200 0 0 {name=l403 lab=col2_s2}
C {lab_pin.sym} 2680 4200 0 1 {name=l404 lab=col2}
C {lab_pin.sym} 2600 4150 1 0 {name=l405 lab=vddd}
C {lab_pin.sym} 2600 4250 3 0 {name=l406 lab=vss}
C {aoi21.sym} 1000 3900 0 0 {name=Xcol3_stage2}
C {lab_pin.sym} 920 3880 0 0 {name=l407 lab=d6_2}
C {lab_pin.sym} 920 3900 0 0 {name=l408 lab=vddd}
C {lab_pin.sym} 920 3920 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 1080 3900 0 1 {name=l410 lab=col3_s2}
C {lab_pin.sym} 1000 3830 1 0 {name=l411 lab=vddd}
C {lab_pin.sym} 1000 3970 3 0 {name=l412 lab=vss}
C {inverter.sym} 1400 3900 0 0 {name=Xcol3_drive0}
C {lab_pin.sym} 1320 3900 0 0 {name=l413 lab=col3_s2}
C {lab_pin.sym} 1480 3900 0 1 {name=l414 lab=col3}
C {lab_pin.sym} 1400 3850 1 0 {name=l415 lab=vddd}
C {lab_pin.sym} 1400 3950 3 0 {name=l416 lab=vss}
C {inverter.sym} 1800 3900 0 0 {name=Xcol3_drive1}
C {lab_pin.sym} 1720 3900 0 0 {name=l417 lab=col3_s2}
C {lab_pin.sym} 1880 3900 0 1 {name=l418 lab=col3}
C {lab_pin.sym} 1800 3850 1 0 {name=l419 lab=vddd}
C {lab_pin.sym} 1800 3950 3 0 {name=l420 lab=vss}
C {inverter.sym} 2200 3900 0 0 {name=Xcol3_drive2}
C {lab_pin.sym} 2120 3900 0 0 {name=l421 lab=col3_s2}
C {lab_pin.sym} 2280 3900 0 1 {name=l422 lab=col3}
C {lab_pin.sym} 2200 3850 1 0 {name=l423 lab=vddd}
C {lab_pin.sym} 2200 3950 3 0 {name=l424 lab=vss}
C {inverter.sym} 2600 3900 0 0 {name=Xcol3_drive3}
C {lab_pin.sym} 2520 3900 0 0 {name=l425 lab=col3_s2}
C {lab_pin.sym} 2680 3900 0 1 {name=l426 lab=col3}
C {lab_pin.sym} 2600 3850 1 0 {name=l427 lab=vddd}
C {lab_pin.sym} 2600 3950 3 0 {name=l428 lab=vss}
C {aoi21.sym} 600 3600 0 0 {name=Xcol4_stage1}
C {lab_pin.sym} 520 3580 0 0 {name=l429 lab=d5_1}
C {lab_pin.sym} 520 3600 0 0 {name=l430 lab=d4_1}
C {lab_pin.sym} 520 3620 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 680 3600 0 1 {name=l432 lab=col4_s1}
C {lab_pin.sym} 600 3530 1 0 {name=l433 lab=vddd}
C {lab_pin.sym} 600 3670 3 0 {name=l434 lab=vss}
C {aoi21.sym} 1000 3600 0 0 {name=Xcol4_stage2}
C {lab_pin.sym} 920 3580 0 0 {name=l435 lab=d6_2}
C {lab_pin.sym} 920 3600 0 0 {name=l436 lab=col4_s1}
C {lab_pin.sym} 920 3620 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 1080 3600 0 1 {name=l438 lab=col4_s2}
C {lab_pin.sym} 1000 3530 1 0 {name=l439 lab=vddd}
C {lab_pin.sym} 1000 3670 3 0 {name=l440 lab=vss}
C {inverter.sym} 1400 3600 0 0 {name=Xcol4_drive0}
C {lab_pin.sym} 1320 3600 0 0 {name=l441 lab=col4_s2}
C {lab_pin.sym} 1480 3600 0 1 {name=l442 lab=col4}
C {lab_pin.sym} 1400 3550 1 0 {name=l443 lab=vddd}
C {lab_pin.sym} 1400 3650 3 0 {name=l444 lab=vss}
C {inverter.sym} 1800 3600 0 0 {name=Xcol4_drive1}
C {lab_pin.sym} 1720 3600 0 0 {name=l445 lab=col4_s2}
C {lab_pin.sym} 1880 3600 0 1 {name=l446 lab=col4}
C {lab_pin.sym} 1800 3550 1 0 {name=l447 lab=vddd}
C {lab_pin.sym} 1800 3650 3 0 {name=l448 lab=vss}
C {inverter.sym} 2200 3600 0 0 {name=Xcol4_drive2}
C {lab_pin.sym} 2120 3600 0 0 {name=l449 lab=col4_s2}
C {lab_pin.sym} 2280 3600 0 1 {name=l450 lab=col4}
C {lab_pin.sym} 2200 3550 1 0 {name=l451 lab=vddd}
C {lab_pin.sym} 2200 3650 3 0 {name=l452 lab=vss}
C {inverter.sym} 2600 3600 0 0 {name=Xcol4_drive3}
C {lab_pin.sym} 2520 3600 0 0 {name=l453 lab=col4_s2}
C {lab_pin.sym} 2680 3600 0 1 {name=l454 lab=col4}
C {lab_pin.sym} 2600 3550 1 0 {name=l455 lab=vddd}
C {lab_pin.sym} 2600 3650 3 0 {name=l456 lab=vss}
C {aoi21.sym} 600 3300 0 0 {name=Xcol5_stage1}
C {lab_pin.sym} 520 3280 0 0 {name=l457 lab=d5_1}
C {lab_pin.sym} 520 3300 0 0 {name=l458 lab=vddd}
C {lab_pin.sym} 520 3320 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 680 3300 0 1 {name=l460 lab=col5_s1}
C {lab_pin.sym} 600 3230 1 0 {name=l461 lab=vddd}
C {lab_pin.sym} 600 3370 3 0 {name=l462 lab=vss}
C {aoi21.sym} 1000 3300 0 0 {name=Xcol5_stage2}
C {lab_pin.sym} 920 3280 0 0 {name=l463 lab=d6_2}
C {lab_pin.sym} 920 3300 0 0 {name=l464 lab=col5_s1}
C {lab_pin.sym} 920 3320 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 1080 3300 0 1 {name=l466 lab=col5_s2}
C {lab_pin.sym} 1000 3230 1 0 {name=l467 lab=vddd}
C {lab_pin.sym} 1000 3370 3 0 {name=l468 lab=vss}
C {inverter.sym} 1400 3300 0 0 {name=Xcol5_drive0}
C {lab_pin.sym} 1320 3300 0 0 {name=l469 lab=col5_s2}
C {lab_pin.sym} 1480 3300 0 1 {name=l470 lab=col5}
C {lab_pin.sym} 1400 3250 1 0 {name=l471 lab=vddd}
C {lab_pin.sym} 1400 3350 3 0 {name=l472 lab=vss}
C {inverter.sym} 1800 3300 0 0 {name=Xcol5_drive1}
C {lab_pin.sym} 1720 3300 0 0 {name=l473 lab=col5_s2}
C {lab_pin.sym} 1880 3300 0 1 {name=l474 lab=col5}
C {lab_pin.sym} 1800 3250 1 0 {name=l475 lab=vddd}
C {lab_pin.sym} 1800 3350 3 0 {name=l476 lab=vss}
C {inverter.sym} 2200 3300 0 0 {name=Xcol5_drive2}
C {lab_pin.sym} 2120 3300 0 0 {name=l477 lab=col5_s2}
C {lab_pin.sym} 2280 3300 0 1 {name=l478 lab=col5}
C {lab_pin.sym} 2200 3250 1 0 {name=l479 lab=vddd}
C {lab_pin.sym} 2200 3350 3 0 {name=l480 lab=vss}
C {inverter.sym} 2600 3300 0 0 {name=Xcol5_drive3}
C {lab_pin.sym} 2520 3300 0 0 {name=l481 lab=col5_s2}
C {lab_pin.sym} 2680 3300 0 1 {name=l482 lab=col5}
C {lab_pin.sym} 2600 3250 1 0 {name=l483 lab=vddd}
C {lab_pin.sym} 2600 3350 3 0 {name=l484 lab=vss}
C {aoi21.sym} 600 3000 0 0 {name=Xcol6_stage1}
C {lab_pin.sym} 520 2980 0 0 {name=l485 lab=d5_1}
C {lab_pin.sym} 520 3000 0 0 {name=l486 lab=vddd}
C {lab_pin.sym} 520 3020 0 0 {name=l487 lab=d4_1}
C {lab_pin.sym} 680 3000 0 1 {name=l488 lab=col6_s1}
C {lab_pin.sym} 600 2930 1 0 {name=l489 lab=vddd}
C {lab_pin.sym} 600 3070 3 0 {name=l490 lab=vss}
C {aoi21.sym} 1000 3000 0 0 {name=Xcol6_stage2}
C {lab_pin.sym} 920 2980 0 0 {name=l491 lab=d6_2}
C {lab_pin.sym} 920 3000 0 0 {name=l492 lab=col6_s1}
C {lab_pin.sym} 920 3020 0 0 {name=l493 lab=vss}
C {lab_pin.sym} 1080 3000 0 1 {name=l494 lab=col6_s2}
C {lab_pin.sym} 1000 2930 1 0 {name=l495 lab=vddd}
C {lab_pin.sym} 1000 3070 3 0 {name=l496 lab=vss}
C {inverter.sym} 1400 3000 0 0 {name=Xcol6_drive0}
C {lab_pin.sym} 1320 3000 0 0 {name=l497 lab=col6_s2}
C {lab_pin.sym} 1480 3000 0 1 {name=l498 lab=col6}
C {lab_pin.sym} 1400 2950 1 0 {name=l499 lab=vddd}
C {lab_pin.sym} 1400 3050 3 0 {name=l500 lab=vss}
C {inverter.sym} 1800 3000 0 0 {name=Xcol6_drive1}
C {lab_pin.sym} 1720 3000 0 0 {name=l501 lab=col6_s2}
C {lab_pin.sym} 1880 3000 0 1 {name=l502 lab=col6}
C {lab_pin.sym} 1800 2950 1 0 {name=l503 lab=vddd}
C {lab_pin.sym} 1800 3050 3 0 {name=l504 lab=vss}
C {inverter.sym} 2200 3000 0 0 {name=Xcol6_drive2}
C {lab_pin.sym} 2120 3000 0 0 {name=l505 lab=col6_s2}
C {lab_pin.sym} 2280 3000 0 1 {name=l506 lab=col6}
C {lab_pin.sym} 2200 2950 1 0 {name=l507 lab=vddd}
C {lab_pin.sym} 2200 3050 3 0 {name=l508 lab=vss}
C {inverter.sym} 2600 3000 0 0 {name=Xcol6_drive3}
C {lab_pin.sym} 2520 3000 0 0 {name=l509 lab=col6_s2}
C {lab_pin.sym} 2680 3000 0 1 {name=l510 lab=col6}
C {lab_pin.sym} 2600 2950 1 0 {name=l511 lab=vddd}
C {lab_pin.sym} 2600 3050 3 0 {name=l512 lab=vss}
C {inverter.sym} 200 2700 0 0 {name=Xin_d7}
C {lab_pin.sym} 120 2700 0 0 {name=l513 lab=d7}
C {lab_pin.sym} 280 2700 0 1 {name=l514 lab=d7_1}
C {lab_pin.sym} 200 2650 1 0 {name=l515 lab=vddd}
C {lab_pin.sym} 200 2750 3 0 {name=l516 lab=vss}
C {inverter.sym} 200 2400 0 0 {name=Xin_d8}
C {lab_pin.sym} 120 2400 0 0 {name=l517 lab=d8}
C {lab_pin.sym} 280 2400 0 1 {name=l518 lab=d8_1}
C {lab_pin.sym} 200 2350 1 0 {name=l519 lab=vddd}
C {lab_pin.sym} 200 2450 3 0 {name=l520 lab=vss}
C {inverter.sym} 200 2100 0 0 {name=Xin_d9}
C {lab_pin.sym} 120 2100 0 0 {name=l521 lab=d9}
C {lab_pin.sym} 280 2100 0 1 {name=l522 lab=d9_1}
C {lab_pin.sym} 200 2050 1 0 {name=l523 lab=vddd}
C {lab_pin.sym} 200 2150 3 0 {name=l524 lab=vss}
C {aoi21.sym} 600 2100 0 0 {name=Xpad_d9_1}
C {lab_pin.sym} 520 2080 0 0 {name=l525 lab=d9_1}
C {lab_pin.sym} 520 2100 0 0 {name=l526 lab=d9_1}
C {lab_pin.sym} 520 2120 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 680 2100 0 1 {name=l528 lab=d9_2}
C {lab_pin.sym} 600 2030 1 0 {name=l529 lab=vddd}
C {lab_pin.sym} 600 2170 3 0 {name=l530 lab=vss}
C {aoi21.sym} 600 1800 0 0 {name=Xrow0_stage1}
C {lab_pin.sym} 520 1780 0 0 {name=l531 lab=d8_1}
C {lab_pin.sym} 520 1800 0 0 {name=l532 lab=d7_1}
C {lab_pin.sym} 520 1820 0 0 {name=l533 lab=vss}
C {lab_pin.sym} 680 1800 0 1 {name=l534 lab=row0_s1}
C {lab_pin.sym} 600 1730 1 0 {name=l535 lab=vddd}
C {lab_pin.sym} 600 1870 3 0 {name=l536 lab=vss}
C {aoi21.sym} 1000 1800 0 0 {name=Xrow0_stage2}
C {lab_pin.sym} 920 1780 0 0 {name=l537 lab=d9_2}
C {lab_pin.sym} 920 1800 0 0 {name=l538 lab=vddd}
C {lab_pin.sym} 920 1820 0 0 {name=l539 lab=row0_s1}
C {lab_pin.sym} 1080 1800 0 1 {name=l540 lab=row0_s2}
C {lab_pin.sym} 1000 1730 1 0 {name=l541 lab=vddd}
C {lab_pin.sym} 1000 1870 3 0 {name=l542 lab=vss}
C {inverter.sym} 1400 1800 0 0 {name=Xrow0_drive0}
C {lab_pin.sym} 1320 1800 0 0 {name=l543 lab=row0_s2}
C {lab_pin.sym} 1480 1800 0 1 {name=l544 lab=row0}
C {lab_pin.sym} 1400 1750 1 0 {name=l545 lab=vddd}
C {lab_pin.sym} 1400 1850 3 0 {name=l546 lab=vss}
C {inverter.sym} 1800 1800 0 0 {name=Xrow0_drive1}
C {lab_pin.sym} 1720 1800 0 0 {name=l547 lab=row0_s2}
C {lab_pin.sym} 1880 1800 0 1 {name=l548 lab=row0}
C {lab_pin.sym} 1800 1750 1 0 {name=l549 lab=vddd}
C {lab_pin.sym} 1800 1850 3 0 {name=l550 lab=vss}
C {inverter.sym} 2200 1800 0 0 {name=Xrow0_drive2}
C {lab_pin.sym} 2120 1800 0 0 {name=l551 lab=row0_s2}
C {lab_pin.sym} 2280 1800 0 1 {name=l552 lab=row0}
C {lab_pin.sym} 2200 1750 1 0 {name=l553 lab=vddd}
C {lab_pin.sym} 2200 1850 3 0 {name=l554 lab=vss}
C {inverter.sym} 2600 1800 0 0 {name=Xrow0_drive3}
C {lab_pin.sym} 2520 1800 0 0 {name=l555 lab=row0_s2}
C {lab_pin.sym} 2680 1800 0 1 {name=l556 lab=row0}
C {lab_pin.sym} 2600 1750 1 0 {name=l557 lab=vddd}
C {lab_pin.sym} 2600 1850 3 0 {name=l558 lab=vss}
C {aoi21.sym} 600 1500 0 0 {name=Xrow1_stage1}
C {lab_pin.sym} 520 1480 0 0 {name=l559 lab=d8_1}
C {lab_pin.sym} 520 1500 0 0 {name=l560 lab=vddd}
C {lab_pin.sym} 520 1520 0 0 {name=l561 lab=vss}
C {lab_pin.sym} 680 1500 0 1 {name=l562 lab=row1_s1}
C {lab_pin.sym} 600 1430 1 0 {name=l563 lab=vddd}
C {lab_pin.sym} 600 1570 3 0 {name=l564 lab=vss}
C {aoi21.sym} 1000 1500 0 0 {name=Xrow1_stage2}
C {lab_pin.sym} 920 1480 0 0 {name=l565 lab=d9_2}
C {lab_pin.sym} 920 1500 0 0 {name=l566 lab=vddd}
C {lab_pin.sym} 920 1520 0 0 {name=l567 lab=row1_s1}
C {lab_pin.sym} 1080 1500 0 1 {name=l568 lab=row1_s2}
C {lab_pin.sym} 1000 1430 1 0 {name=l569 lab=vddd}
C {lab_pin.sym} 1000 1570 3 0 {name=l570 lab=vss}
C {inverter.sym} 1400 1500 0 0 {name=Xrow1_drive0}
C {lab_pin.sym} 1320 1500 0 0 {name=l571 lab=row1_s2}
C {lab_pin.sym} 1480 1500 0 1 {name=l572 lab=row1}
C {lab_pin.sym} 1400 1450 1 0 {name=l573 lab=vddd}
C {lab_pin.sym} 1400 1550 3 0 {name=l574 lab=vss}
C {inverter.sym} 1800 1500 0 0 {name=Xrow1_drive1}
C {lab_pin.sym} 1720 1500 0 0 {name=l575 lab=row1_s2}
C {lab_pin.sym} 1880 1500 0 1 {name=l576 lab=row1}
C {lab_pin.sym} 1800 1450 1 0 {name=l577 lab=vddd}
C {lab_pin.sym} 1800 1550 3 0 {name=l578 lab=vss}
C {inverter.sym} 2200 1500 0 0 {name=Xrow1_drive2}
C {lab_pin.sym} 2120 1500 0 0 {name=l579 lab=row1_s2}
C {lab_pin.sym} 2280 1500 0 1 {name=l580 lab=row1}
C {lab_pin.sym} 2200 1450 1 0 {name=l581 lab=vddd}
C {lab_pin.sym} 2200 1550 3 0 {name=l582 lab=vss}
C {inverter.sym} 2600 1500 0 0 {name=Xrow1_drive3}
C {lab_pin.sym} 2520 1500 0 0 {name=l583 lab=row1_s2}
C {lab_pin.sym} 2680 1500 0 1 {name=l584 lab=row1}
C {lab_pin.sym} 2600 1450 1 0 {name=l585 lab=vddd}
C {lab_pin.sym} 2600 1550 3 0 {name=l586 lab=vss}
C {aoi21.sym} 600 1200 0 0 {name=Xrow2_stage1}
C {lab_pin.sym} 520 1180 0 0 {name=l587 lab=d8_1}
C {lab_pin.sym} 520 1200 0 0 {name=l588 lab=vddd}
C {lab_pin.sym} 520 1220 0 0 {name=l589 lab=d7_1}
C {lab_pin.sym} 680 1200 0 1 {name=l590 lab=row2_s1}
C {lab_pin.sym} 600 1130 1 0 {name=l591 lab=vddd}
C {lab_pin.sym} 600 1270 3 0 {name=l592 lab=vss}
C {aoi21.sym} 1000 1200 0 0 {name=Xrow2_stage2}
C {lab_pin.sym} 920 1180 0 0 {name=l593 lab=d9_2}
C {lab_pin.sym} 920 1200 0 0 {name=l594 lab=vddd}
C {lab_pin.sym} 920 1220 0 0 {name=l595 lab=row2_s1}
C {lab_pin.sym} 1080 1200 0 1 {name=l596 lab=row2_s2}
C {lab_pin.sym} 1000 1130 1 0 {name=l597 lab=vddd}
C {lab_pin.sym} 1000 1270 3 0 {name=l598 lab=vss}
C {inverter.sym} 1400 1200 0 0 {name=Xrow2_drive0}
C {lab_pin.sym} 1320 1200 0 0 {name=l599 lab=row2_s2}
C {lab_pin.sym} 1480 1200 0 1 {name=l600 lab=row2}
C {lab_pin.sym} 1400 1150 1 0 {name=l601 lab=vddd}
C {lab_pin.sym} 1400 1250 3 0 {name=l602 lab=vss}
C {inverter.sym} 1800 1200 0 0 {name=Xrow2_drive1}
C {lab_pin.sym} 1720 1200 0 0 {name=l603 lab=row2_s2}
C {lab_pin.sym} 1880 1200 0 1 {name=l604 lab=row2}
C {lab_pin.sym} 1800 1150 1 0 {name=l605 lab=vddd}
C {lab_pin.sym} 1800 1250 3 0 {name=l606 lab=vss}
C {inverter.sym} 2200 1200 0 0 {name=Xrow2_drive2}
C {lab_pin.sym} 2120 1200 0 0 {name=l607 lab=row2_s2}
C {lab_pin.sym} 2280 1200 0 1 {name=l608 lab=row2}
C {lab_pin.sym} 2200 1150 1 0 {name=l609 lab=vddd}
C {lab_pin.sym} 2200 1250 3 0 {name=l610 lab=vss}
C {inverter.sym} 2600 1200 0 0 {name=Xrow2_drive3}
C {lab_pin.sym} 2520 1200 0 0 {name=l611 lab=row2_s2}
C {lab_pin.sym} 2680 1200 0 1 {name=l612 lab=row2}
C {lab_pin.sym} 2600 1150 1 0 {name=l613 lab=vddd}
C {lab_pin.sym} 2600 1250 3 0 {name=l614 lab=vss}
C {aoi21.sym} 1000 900 0 0 {name=Xrow3_stage2}
C {lab_pin.sym} 920 880 0 0 {name=l615 lab=d9_2}
C {lab_pin.sym} 920 900 0 0 {name=l616 lab=vddd}
C {lab_pin.sym} 920 920 0 0 {name=l617 lab=vss}
C {lab_pin.sym} 1080 900 0 1 {name=l618 lab=row3_s2}
C {lab_pin.sym} 1000 830 1 0 {name=l619 lab=vddd}
C {lab_pin.sym} 1000 970 3 0 {name=l620 lab=vss}
C {inverter.sym} 1400 900 0 0 {name=Xrow3_drive0}
C {lab_pin.sym} 1320 900 0 0 {name=l621 lab=row3_s2}
C {lab_pin.sym} 1480 900 0 1 {name=l622 lab=row3}
C {lab_pin.sym} 1400 850 1 0 {name=l623 lab=vddd}
C {lab_pin.sym} 1400 950 3 0 {name=l624 lab=vss}
C {inverter.sym} 1800 900 0 0 {name=Xrow3_drive1}
C {lab_pin.sym} 1720 900 0 0 {name=l625 lab=row3_s2}
C {lab_pin.sym} 1880 900 0 1 {name=l626 lab=row3}
C {lab_pin.sym} 1800 850 1 0 {name=l627 lab=vddd}
C {lab_pin.sym} 1800 950 3 0 {name=l628 lab=vss}
C {inverter.sym} 2200 900 0 0 {name=Xrow3_drive2}
C {lab_pin.sym} 2120 900 0 0 {name=l629 lab=row3_s2}
C {lab_pin.sym} 2280 900 0 1 {name=l630 lab=row3}
C {lab_pin.sym} 2200 850 1 0 {name=l631 lab=vddd}
C {lab_pin.sym} 2200 950 3 0 {name=l632 lab=vss}
C {inverter.sym} 2600 900 0 0 {name=Xrow3_drive3}
C {lab_pin.sym} 2520 900 0 0 {name=l633 lab=row3_s2}
C {lab_pin.sym} 2680 900 0 1 {name=l634 lab=row3}
C {lab_pin.sym} 2600 850 1 0 {name=l635 lab=vddd}
C {lab_pin.sym} 2600 950 3 0 {name=l636 lab=vss}
C {aoi21.sym} 600 600 0 0 {name=Xrow4_stage1}
C {lab_pin.sym} 520 580 0 0 {name=l637 lab=d8_1}
C {lab_pin.sym} 520 600 0 0 {name=l638 lab=d7_1}
C {lab_pin.sym} 520 620 0 0 {name=l639 lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l640 lab=row4_s1}
C {lab_pin.sym} 600 530 1 0 {name=l641 lab=vddd}
C {lab_pin.sym} 600 670 3 0 {name=l642 lab=vss}
C {aoi21.sym} 1000 600 0 0 {name=Xrow4_stage2}
C {lab_pin.sym} 920 580 0 0 {name=l643 lab=d9_2}
C {lab_pin.sym} 920 600 0 0 {name=l644 lab=row4_s1}
C {lab_pin.sym} 920 620 0 0 {name=l645 lab=vss}
C {lab_pin.sym} 1080 600 0 1 {name=l646 lab=row4_s2}
C {lab_pin.sym} 1000 530 1 0 {name=l647 lab=vddd}
C {lab_pin.sym} 1000 670 3 0 {name=l648 lab=vss}
C {inverter.sym} 1400 600 0 0 {name=Xrow4_drive0}
C {lab_pin.sym} 1320 600 0 0 {name=l649 lab=row4_s2}
C {lab_pin.sym} 1480 600 0 1 {name=l650 lab=row4}
C {lab_pin.sym} 1400 550 1 0 {name=l651 lab=vddd}
C {lab_pin.sym} 1400 650 3 0 {name=l652 lab=vss}
C {inverter.sym} 1800 600 0 0 {name=Xrow4_drive1}
C {lab_pin.sym} 1720 600 0 0 {name=l653 lab=row4_s2}
C {lab_pin.sym} 1880 600 0 1 {name=l654 lab=row4}
C {lab_pin.sym} 1800 550 1 0 {name=l655 lab=vddd}
C {lab_pin.sym} 1800 650 3 0 {name=l656 lab=vss}
C {inverter.sym} 2200 600 0 0 {name=Xrow4_drive2}
C {lab_pin.sym} 2120 600 0 0 {name=l657 lab=row4_s2}
C {lab_pin.sym} 2280 600 0 1 {name=l658 lab=row4}
C {lab_pin.sym} 2200 550 1 0 {name=l659 lab=vddd}
C {lab_pin.sym} 2200 650 3 0 {name=l660 lab=vss}
C {inverter.sym} 2600 600 0 0 {name=Xrow4_drive3}
C {lab_pin.sym} 2520 600 0 0 {name=l661 lab=row4_s2}
C {lab_pin.sym} 2680 600 0 1 {name=l662 lab=row4}
C {lab_pin.sym} 2600 550 1 0 {name=l663 lab=vddd}
C {lab_pin.sym} 2600 650 3 0 {name=l664 lab=vss}
C {aoi21.sym} 600 300 0 0 {name=Xrow5_stage1}
C {lab_pin.sym} 520 280 0 0 {name=l665 lab=d8_1}
C {lab_pin.sym} 520 300 0 0 {name=l666 lab=vddd}
C {lab_pin.sym} 520 320 0 0 {name=l667 lab=vss}
C {lab_pin.sym} 680 300 0 1 {name=l668 lab=row5_s1}
C {lab_pin.sym} 600 230 1 0 {name=l669 lab=vddd}
C {lab_pin.sym} 600 370 3 0 {name=l670 lab=vss}
C {aoi21.sym} 1000 300 0 0 {name=Xrow5_stage2}
C {lab_pin.sym} 920 280 0 0 {name=l671 lab=d9_2}
C {lab_pin.sym} 920 300 0 0 {name=l672 lab=row5_s1}
C {lab_pin.sym} 920 320 0 0 {name=l673 lab=vss}
C {lab_pin.sym} 1080 300 0 1 {name=l674 lab=row5_s2}
C {lab_pin.sym} 1000 230 1 0 {name=l675 lab=vddd}
C {lab_pin.sym} 1000 370 3 0 {name=l676 lab=vss}
C {inverter.sym} 1400 300 0 0 {name=Xrow5_drive0}
C {lab_pin.sym} 1320 300 0 0 {name=l677 lab=row5_s2}
C {lab_pin.sym} 1480 300 0 1 {name=l678 lab=row5}
C {lab_pin.sym} 1400 250 1 0 {name=l679 lab=vddd}
C {lab_pin.sym} 1400 350 3 0 {name=l680 lab=vss}
C {inverter.sym} 1800 300 0 0 {name=Xrow5_drive1}
C {lab_pin.sym} 1720 300 0 0 {name=l681 lab=row5_s2}
C {lab_pin.sym} 1880 300 0 1 {name=l682 lab=row5}
C {lab_pin.sym} 1800 250 1 0 {name=l683 lab=vddd}
C {lab_pin.sym} 1800 350 3 0 {name=l684 lab=vss}
C {inverter.sym} 2200 300 0 0 {name=Xrow5_drive2}
C {lab_pin.sym} 2120 300 0 0 {name=l685 lab=row5_s2}
C {lab_pin.sym} 2280 300 0 1 {name=l686 lab=row5}
C {lab_pin.sym} 2200 250 1 0 {name=l687 lab=vddd}
C {lab_pin.sym} 2200 350 3 0 {name=l688 lab=vss}
C {inverter.sym} 2600 300 0 0 {name=Xrow5_drive3}
C {lab_pin.sym} 2520 300 0 0 {name=l689 lab=row5_s2}
C {lab_pin.sym} 2680 300 0 1 {name=l690 lab=row5}
C {lab_pin.sym} 2600 250 1 0 {name=l691 lab=vddd}
C {lab_pin.sym} 2600 350 3 0 {name=l692 lab=vss}
C {aoi21.sym} 600 0 0 0 {name=Xrow6_stage1}
C {lab_pin.sym} 520 -20 0 0 {name=l693 lab=d8_1}
C {lab_pin.sym} 520 0 0 0 {name=l694 lab=vddd}
C {lab_pin.sym} 520 20 0 0 {name=l695 lab=d7_1}
C {lab_pin.sym} 680 0 0 1 {name=l696 lab=row6_s1}
C {lab_pin.sym} 600 -70 1 0 {name=l697 lab=vddd}
C {lab_pin.sym} 600 70 3 0 {name=l698 lab=vss}
C {aoi21.sym} 1000 0 0 0 {name=Xrow6_stage2}
C {lab_pin.sym} 920 -20 0 0 {name=l699 lab=d9_2}
C {lab_pin.sym} 920 0 0 0 {name=l700 lab=row6_s1}
C {lab_pin.sym} 920 20 0 0 {name=l701 lab=vss}
C {lab_pin.sym} 1080 0 0 1 {name=l702 lab=row6_s2}
C {lab_pin.sym} 1000 -70 1 0 {name=l703 lab=vddd}
C {lab_pin.sym} 1000 70 3 0 {name=l704 lab=vss}
C {inverter.sym} 1400 0 0 0 {name=Xrow6_drive0}
C {lab_pin.sym} 1320 0 0 0 {name=l705 lab=row6_s2}
C {lab_pin.sym} 1480 0 0 1 {name=l706 lab=row6}
C {lab_pin.sym} 1400 -50 1 0 {name=l707 lab=vddd}
C {lab_pin.sym} 1400 50 3 0 {name=l708 lab=vss}
C {inverter.sym} 1800 0 0 0 {name=Xrow6_drive1}
C {lab_pin.sym} 1720 0 0 0 {name=l709 lab=row6_s2}
C {lab_pin.sym} 1880 0 0 1 {name=l710 lab=row6}
C {lab_pin.sym} 1800 -50 1 0 {name=l711 lab=vddd}
C {lab_pin.sym} 1800 50 3 0 {name=l712 lab=vss}
C {inverter.sym} 2200 0 0 0 {name=Xrow6_drive2}
C {lab_pin.sym} 2120 0 0 0 {name=l713 lab=row6_s2}
C {lab_pin.sym} 2280 0 0 1 {name=l714 lab=row6}
C {lab_pin.sym} 2200 -50 1 0 {name=l715 lab=vddd}
C {lab_pin.sym} 2200 50 3 0 {name=l716 lab=vss}
C {inverter.sym} 2600 0 0 0 {name=Xrow6_drive3}
C {lab_pin.sym} 2520 0 0 0 {name=l717 lab=row6_s2}
C {lab_pin.sym} 2680 0 0 1 {name=l718 lab=row6}
C {lab_pin.sym} 2600 -50 1 0 {name=l719 lab=vddd}
C {lab_pin.sym} 2600 50 3 0 {name=l720 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=d9}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=d8}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=d7}
C {ipin.sym} -160 -20 0 0 {name=p4 lab=d6}
C {ipin.sym} -160 20 0 0 {name=p5 lab=d5}
C {ipin.sym} -160 60 0 0 {name=p6 lab=d4}
C {ipin.sym} -160 100 0 0 {name=p7 lab=d3}
C {ipin.sym} -160 140 0 0 {name=p8 lab=d2}
C {ipin.sym} -160 180 0 0 {name=p9 lab=d1}
C {ipin.sym} -160 220 0 0 {name=p10 lab=d0}
C {ipin.sym} -160 260 0 0 {name=p11 lab=clk}
C {opin.sym} 3240 -140 0 0 {name=p12 lab=row0}
C {opin.sym} 3240 -100 0 0 {name=p13 lab=row1}
C {opin.sym} 3240 -60 0 0 {name=p14 lab=row2}
C {opin.sym} 3240 -20 0 0 {name=p15 lab=row3}
C {opin.sym} 3240 20 0 0 {name=p16 lab=row4}
C {opin.sym} 3240 60 0 0 {name=p17 lab=row5}
C {opin.sym} 3240 100 0 0 {name=p18 lab=row6}
C {opin.sym} 3240 140 0 0 {name=p19 lab=col0}
C {opin.sym} 3240 180 0 0 {name=p20 lab=col1}
C {opin.sym} 3240 220 0 0 {name=p21 lab=col2}
C {opin.sym} 3240 260 0 0 {name=p22 lab=col3}
C {opin.sym} 3240 300 0 0 {name=p23 lab=col4}
C {opin.sym} 3240 340 0 0 {name=p24 lab=col5}
C {opin.sym} 3240 380 0 0 {name=p25 lab=col6}
C {opin.sym} 3240 420 0 0 {name=p26 lab=bit0}
C {opin.sym} 3240 460 0 0 {name=p27 lab=bit1}
C {opin.sym} 3240 500 0 0 {name=p28 lab=bit2}
C {opin.sym} 3240 540 0 0 {name=p29 lab=bit3}
C {opin.sym} 3240 580 0 0 {name=p30 lab=clk0}
C {opin.sym} 3240 620 0 0 {name=p31 lab=clk1}
C {opin.sym} 3240 660 0 0 {name=p32 lab=clk2}
C {opin.sym} 3240 700 0 0 {name=p33 lab=clk3}
C {opin.sym} 3240 740 0 0 {name=p34 lab=clk4}
C {opin.sym} 3240 780 0 0 {name=p35 lab=clk5}
C {opin.sym} 3240 820 0 0 {name=p36 lab=clk6}
C {opin.sym} 3240 860 0 0 {name=p37 lab=clk7}
C {opin.sym} 3240 900 0 0 {name=p38 lab=clkb}
C {iopin.sym} 3240 940 0 0 {name=p39 lab=vddd}
C {iopin.sym} 3240 980 0 0 {name=p40 lab=vss}
