v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 24360.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {inverter.sym} 200 0 0 0 {name=Xin_d0}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 280 0 0 1 {name=l2 lab=d0_1}
C {lab_pin.sym} 200 -50 1 0 {name=l3 lab=vddd}
C {lab_pin.sym} 200 50 3 0 {name=l4 lab=vss}
C {aoi21.sym} 600 0 0 0 {name=Xpad_d0_1}
C {lab_pin.sym} 520 -20 0 0 {name=l5 lab=d0_1}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=d0_1}
C {lab_pin.sym} 520 20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l8 lab=d0_2}
C {lab_pin.sym} 600 -70 1 0 {name=l9 lab=vddd}
C {lab_pin.sym} 600 70 3 0 {name=l10 lab=vss}
C {aoi21.sym} 200 300 0 0 {name=Xpad_d0_2}
C {lab_pin.sym} 120 280 0 0 {name=l11 lab=d0_2}
C {lab_pin.sym} 120 300 0 0 {name=l12 lab=d0_2}
C {lab_pin.sym} 120 320 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 280 300 0 1 {name=l14 lab=d0_3}
C {lab_pin.sym} 200 230 1 0 {name=l15 lab=vddd}
C {lab_pin.sym} 200 370 3 0 {name=l16 lab=vss}
C {inverter.sym} 600 300 0 0 {name=Xbit0_drive0}
C {lab_pin.sym} 520 300 0 0 {name=l17 lab=d0_3}
C {lab_pin.sym} 680 300 0 1 {name=l18 lab=bit0}
C {lab_pin.sym} 600 250 1 0 {name=l19 lab=vddd}
C {lab_pin.sym} 600 350 3 0 {name=l20 lab=vss}
C {inverter.sym} 200 600 0 0 {name=Xbit0_drive1}
C {lab_pin.sym} 120 600 0 0 {name=l21 lab=d0_3}
C {lab_pin.sym} 280 600 0 1 {name=l22 lab=bit0}
C {lab_pin.sym} 200 550 1 0 {name=l23 lab=vddd}
C {lab_pin.sym} 200 650 3 0 {name=l24 lab=vss}
C {inverter.sym} 600 600 0 0 {name=Xbit0_drive2}
C {lab_pin.sym} 520 600 0 0 {name=l25 lab=d0_3}
C {lab_pin.sym} 680 600 0 1 {name=l26 lab=bit0}
C {lab_pin.sym} 600 550 1 0 {name=l27 lab=vddd}
C {lab_pin.sym} 600 650 3 0 {name=l28 lab=vss}
C {inverter.sym} 200 900 0 0 {name=Xbit0_drive3}
C {lab_pin.sym} 120 900 0 0 {name=l29 lab=d0_3}
C {lab_pin.sym} 280 900 0 1 {name=l30 lab=bit0}
C {lab_pin.sym} 200 850 1 0 {name=l31 lab=vddd}
C {lab_pin.sym} 200 950 3 0 {name=l32 lab=vss}
C {inverter.sym} 600 900 0 0 {name=Xin_d1}
C {lab_pin.sym} 520 900 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 680 900 0 1 {name=l34 lab=d1_1}
C {lab_pin.sym} 600 850 1 0 {name=l35 lab=vddd}
C {lab_pin.sym} 600 950 3 0 {name=l36 lab=vss}
C {aoi21.sym} 200 1200 0 0 {name=Xpad_d1_1}
C {lab_pin.sym} 120 1180 0 0 {name=l37 lab=d1_1}
C {lab_pin.sym} 120 1200 0 0 {name=l38 lab=d1_1}
C {lab_pin.sym} 120 1220 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 1200 0 1 {name=l40 lab=d1_2}
C {lab_pin.sym} 200 1130 1 0 {name=l41 lab=vddd}
C {lab_pin.sym} 200 1270 3 0 {name=l42 lab=vss}
C {aoi21.sym} 600 1200 0 0 {name=Xpad_d1_2}
C {lab_pin.sym} 520 1180 0 0 {name=l43 lab=d1_2}
C {lab_pin.sym} 520 1200 0 0 {name=l44 lab=d1_2}
C {lab_pin.sym} 520 1220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 680 1200 0 1 {name=l46 lab=d1_3}
C {lab_pin.sym} 600 1130 1 0 {name=l47 lab=vddd}
C {lab_pin.sym} 600 1270 3 0 {name=l48 lab=vss}
C {inverter.sym} 200 1500 0 0 {name=Xbit1_drive0}
C {lab_pin.sym} 120 1500 0 0 {name=l49 lab=d1_3}
C {lab_pin.sym} 280 1500 0 1 {name=l50 lab=bit1}
C {lab_pin.sym} 200 1450 1 0 {name=l51 lab=vddd}
C {lab_pin.sym} 200 1550 3 0 {name=l52 lab=vss}
C {inverter.sym} 600 1500 0 0 {name=Xbit1_drive1}
C {lab_pin.sym} 520 1500 0 0 {name=l53 lab=d1_3}
C {lab_pin.sym} 680 1500 0 1 {name=l54 lab=bit1}
C {lab_pin.sym} 600 1450 1 0 {name=l55 lab=vddd}
C {lab_pin.sym} 600 1550 3 0 {name=l56 lab=vss}
C {inverter.sym} 200 1800 0 0 {name=Xbit1_drive2}
C {lab_pin.sym} 120 1800 0 0 {name=l57 lab=d1_3}
C {lab_pin.sym} 280 1800 0 1 {name=l58 lab=bit1}
C {lab_pin.sym} 200 1750 1 0 {name=l59 lab=vddd}
C {lab_pin.sym} 200 1850 3 0 {name=l60 lab=vss}
C {inverter.sym} 600 1800 0 0 {name=Xbit1_drive3}
C {lab_pin.sym} 520 1800 0 0 {name=l61 lab=d1_3}
C {lab_pin.sym} 680 1800 0 1 {name=l62 lab=bit1}
C {lab_pin.sym} 600 1750 1 0 {name=l63 lab=vddd}
C {lab_pin.sym} 600 1850 3 0 {name=l64 lab=vss}
C {inverter.sym} 200 2100 0 0 {name=Xin_d2}
C {lab_pin.sym} 120 2100 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 280 2100 0 1 {name=l66 lab=d2_1}
C {lab_pin.sym} 200 2050 1 0 {name=l67 lab=vddd}
C {lab_pin.sym} 200 2150 3 0 {name=l68 lab=vss}
C {aoi21.sym} 600 2100 0 0 {name=Xpad_d2_1}
C {lab_pin.sym} 520 2080 0 0 {name=l69 lab=d2_1}
C {lab_pin.sym} 520 2100 0 0 {name=l70 lab=d2_1}
C {lab_pin.sym} 520 2120 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 680 2100 0 1 {name=l72 lab=d2_2}
C {lab_pin.sym} 600 2030 1 0 {name=l73 lab=vddd}
C {lab_pin.sym} 600 2170 3 0 {name=l74 lab=vss}
C {aoi21.sym} 200 2400 0 0 {name=Xpad_d2_2}
C {lab_pin.sym} 120 2380 0 0 {name=l75 lab=d2_2}
C {lab_pin.sym} 120 2400 0 0 {name=l76 lab=d2_2}
C {lab_pin.sym} 120 2420 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 280 2400 0 1 {name=l78 lab=d2_3}
C {lab_pin.sym} 200 2330 1 0 {name=l79 lab=vddd}
C {lab_pin.sym} 200 2470 3 0 {name=l80 lab=vss}
C {inverter.sym} 600 2400 0 0 {name=Xbit2_drive0}
C {lab_pin.sym} 520 2400 0 0 {name=l81 lab=d2_3}
C {lab_pin.sym} 680 2400 0 1 {name=l82 lab=bit2}
C {lab_pin.sym} 600 2350 1 0 {name=l83 lab=vddd}
C {lab_pin.sym} 600 2450 3 0 {name=l84 lab=vss}
C {inverter.sym} 200 2700 0 0 {name=Xbit2_drive1}
C {lab_pin.sym} 120 2700 0 0 {name=l85 lab=d2_3}
C {lab_pin.sym} 280 2700 0 1 {name=l86 lab=bit2}
C {lab_pin.sym} 200 2650 1 0 {name=l87 lab=vddd}
C {lab_pin.sym} 200 2750 3 0 {name=l88 lab=vss}
C {inverter.sym} 600 2700 0 0 {name=Xbit2_drive2}
C {lab_pin.sym} 520 2700 0 0 {name=l89 lab=d2_3}
C {lab_pin.sym} 680 2700 0 1 {name=l90 lab=bit2}
C {lab_pin.sym} 600 2650 1 0 {name=l91 lab=vddd}
C {lab_pin.sym} 600 2750 3 0 {name=l92 lab=vss}
C {inverter.sym} 200 3000 0 0 {name=Xbit2_drive3}
C {lab_pin.sym} 120 3000 0 0 {name=l93 lab=d2_3}
C {lab_pin.sym} 280 3000 0 1 {name=l94 lab=bit2}
C {lab_pin.sym} 200 2950 1 0 {name=l95 lab=vddd}
C {lab_pin.sym} 200 3050 3 0 {name=l96 lab=vss}
C {inverter.sym} 600 3000 0 0 {name=Xin_d3}
C {lab_pin.sym} 520 3000 0 0 {name=l97 lab=d3}
C {lab_pin.sym} 680 3000 0 1 {name=l98 lab=d3_1}
C {lab_pin.sym} 600 2950 1 0 {name=l99 lab=vddd}
C {lab_pin.sym} 600 3050 3 0 {name=l100 lab=vss}
C {aoi21.sym} 200 3300 0 0 {name=Xpad_d3_1}
C {lab_pin.sym} 120 3280 0 0 {name=l101 lab=d3_1}
C {lab_pin.sym} 120 3300 0 0 {name=l102 lab=d3_1}
C {lab_pin.sym} 120 3320 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 3300 0 1 {name=l104 lab=d3_2}
C {lab_pin.sym} 200 3230 1 0 {name=l105 lab=vddd}
C {lab_pin.sym} 200 3370 3 0 {name=l106 lab=vss}
C {aoi21.sym} 600 3300 0 0 {name=Xpad_d3_2}
C {lab_pin.sym} 520 3280 0 0 {name=l107 lab=d3_2}
C {lab_pin.sym} 520 3300 0 0 {name=l108 lab=d3_2}
C {lab_pin.sym} 520 3320 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 680 3300 0 1 {name=l110 lab=d3_3}
C {lab_pin.sym} 600 3230 1 0 {name=l111 lab=vddd}
C {lab_pin.sym} 600 3370 3 0 {name=l112 lab=vss}
C {inverter.sym} 200 3600 0 0 {name=Xbit3_drive0}
C {lab_pin.sym} 120 3600 0 0 {name=l113 lab=d3_3}
C {lab_pin.sym} 280 3600 0 1 {name=l114 lab=bit3}
C {lab_pin.sym} 200 3550 1 0 {name=l115 lab=vddd}
C {lab_pin.sym} 200 3650 3 0 {name=l116 lab=vss}
C {inverter.sym} 600 3600 0 0 {name=Xbit3_drive1}
C {lab_pin.sym} 520 3600 0 0 {name=l117 lab=d3_3}
C {lab_pin.sym} 680 3600 0 1 {name=l118 lab=bit3}
C {lab_pin.sym} 600 3550 1 0 {name=l119 lab=vddd}
C {lab_pin.sym} 600 3650 3 0 {name=l120 lab=vss}
C {inverter.sym} 200 3900 0 0 {name=Xbit3_drive2}
C {lab_pin.sym} 120 3900 0 0 {name=l121 lab=d3_3}
C {lab_pin.sym} 280 3900 0 1 {name=l122 lab=bit3}
C {lab_pin.sym} 200 3850 1 0 {name=l123 lab=vddd}
C {lab_pin.sym} 200 3950 3 0 {name=l124 lab=vss}
C {inverter.sym} 600 3900 0 0 {name=Xbit3_drive3}
C {lab_pin.sym} 520 3900 0 0 {name=l125 lab=d3_3}
C {lab_pin.sym} 680 3900 0 1 {name=l126 lab=bit3}
C {lab_pin.sym} 600 3850 1 0 {name=l127 lab=vddd}
C {lab_pin.sym} 600 3950 3 0 {name=l128 lab=vss}
C {inverter.sym} 200 4200 0 0 {name=Xclock_root0}
C {lab_pin.sym} 120 4200 0 0 {name=l129 lab=clk}
C {lab_pin.sym} 280 4200 0 1 {name=l130 lab=clk_root}
C {lab_pin.sym} 200 4150 1 0 {name=l131 lab=vddd}
C {lab_pin.sym} 200 4250 3 0 {name=l132 lab=vss}
C {inverter.sym} 600 4200 0 0 {name=Xclock_root1}
C {lab_pin.sym} 520 4200 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 680 4200 0 1 {name=l134 lab=clk_root}
C {lab_pin.sym} 600 4150 1 0 {name=l135 lab=vddd}
C {lab_pin.sym} 600 4250 3 0 {name=l136 lab=vss}
C {inverter.sym} 200 4500 0 0 {name=Xclock_root2}
C {lab_pin.sym} 120 4500 0 0 {name=l137 lab=clk}
C {lab_pin.sym} 280 4500 0 1 {name=l138 lab=clk_root}
C {lab_pin.sym} 200 4450 1 0 {name=l139 lab=vddd}
C {lab_pin.sym} 200 4550 3 0 {name=l140 lab=vss}
C {inverter.sym} 600 4500 0 0 {name=Xclock_root3}
C {lab_pin.sym} 520 4500 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 680 4500 0 1 {name=l142 lab=clk_root}
C {lab_pin.sym} 600 4450 1 0 {name=l143 lab=vddd}
C {lab_pin.sym} 600 4550 3 0 {name=l144 lab=vss}
C {inverter.sym} 200 4800 0 0 {name=Xclock_root4}
C {lab_pin.sym} 120 4800 0 0 {name=l145 lab=clk}
C {lab_pin.sym} 280 4800 0 1 {name=l146 lab=clk_root}
C {lab_pin.sym} 200 4750 1 0 {name=l147 lab=vddd}
C {lab_pin.sym} 200 4850 3 0 {name=l148 lab=vss}
C {inverter.sym} 600 4800 0 0 {name=Xclock_root5}
C {lab_pin.sym} 520 4800 0 0 {name=l149 lab=clk}
C {lab_pin.sym} 680 4800 0 1 {name=l150 lab=clk_root}
C {lab_pin.sym} 600 4750 1 0 {name=l151 lab=vddd}
C {lab_pin.sym} 600 4850 3 0 {name=l152 lab=vss}
C {inverter.sym} 200 5100 0 0 {name=Xclock_root6}
C {lab_pin.sym} 120 5100 0 0 {name=l153 lab=clk}
C {lab_pin.sym} 280 5100 0 1 {name=l154 lab=clk_root}
C {lab_pin.sym} 200 5050 1 0 {name=l155 lab=vddd}
C {lab_pin.sym} 200 5150 3 0 {name=l156 lab=vss}
C {inverter.sym} 600 5100 0 0 {name=Xclock_root7}
C {lab_pin.sym} 520 5100 0 0 {name=l157 lab=clk}
C {lab_pin.sym} 680 5100 0 1 {name=l158 lab=clk_root}
C {lab_pin.sym} 600 5050 1 0 {name=l159 lab=vddd}
C {lab_pin.sym} 600 5150 3 0 {name=l160 lab=vss}
C {inverter.sym} 200 5400 0 0 {name=Xclkb_drive0}
C {lab_pin.sym} 120 5400 0 0 {name=l161 lab=clk_root}
C {lab_pin.sym} 280 5400 0 1 {name=l162 lab=clkb}
C {lab_pin.sym} 200 5350 1 0 {name=l163 lab=vddd}
C {lab_pin.sym} 200 5450 3 0 {name=l164 lab=vss}
C {inverter.sym} 600 5400 0 0 {name=Xclkb_drive1}
C {lab_pin.sym} 520 5400 0 0 {name=l165 lab=clk_root}
C {lab_pin.sym} 680 5400 0 1 {name=l166 lab=clkb}
C {lab_pin.sym} 600 5350 1 0 {name=l167 lab=vddd}
C {lab_pin.sym} 600 5450 3 0 {name=l168 lab=vss}
C {inverter.sym} 200 5700 0 0 {name=Xclkb_drive2}
C {lab_pin.sym} 120 5700 0 0 {name=l169 lab=clk_root}
C {lab_pin.sym} 280 5700 0 1 {name=l170 lab=clkb}
C {lab_pin.sym} 200 5650 1 0 {name=l171 lab=vddd}
C {lab_pin.sym} 200 5750 3 0 {name=l172 lab=vss}
C {inverter.sym} 600 5700 0 0 {name=Xclkb_drive3}
C {lab_pin.sym} 520 5700 0 0 {name=l173 lab=clk_root}
C {lab_pin.sym} 680 5700 0 1 {name=l174 lab=clkb}
C {lab_pin.sym} 600 5650 1 0 {name=l175 lab=vddd}
C {lab_pin.sym} 600 5750 3 0 {name=l176 lab=vss}
C {inverter.sym} 200 6000 0 0 {name=Xclk0_drive0}
C {lab_pin.sym} 120 6000 0 0 {name=l177 lab=clk_root}
C {lab_pin.sym} 280 6000 0 1 {name=l178 lab=clk0}
C {lab_pin.sym} 200 5950 1 0 {name=l179 lab=vddd}
C {lab_pin.sym} 200 6050 3 0 {name=l180 lab=vss}
C {inverter.sym} 600 6000 0 0 {name=Xclk0_drive1}
C {lab_pin.sym} 520 6000 0 0 {name=l181 lab=clk_root}
C {lab_pin.sym} 680 6000 0 1 {name=l182 lab=clk0}
C {lab_pin.sym} 600 5950 1 0 {name=l183 lab=vddd}
C {lab_pin.sym} 600 6050 3 0 {name=l184 lab=vss}
C {inverter.sym} 200 6300 0 0 {name=Xclk0_drive2}
C {lab_pin.sym} 120 6300 0 0 {name=l185 lab=clk_root}
C {lab_pin.sym} 280 6300 0 1 {name=l186 lab=clk0}
C {lab_pin.sym} 200 6250 1 0 {name=l187 lab=vddd}
C {lab_pin.sym} 200 6350 3 0 {name=l188 lab=vss}
C {inverter.sym} 600 6300 0 0 {name=Xclk0_drive3}
C {lab_pin.sym} 520 6300 0 0 {name=l189 lab=clk_root}
C {lab_pin.sym} 680 6300 0 1 {name=l190 lab=clk0}
C {lab_pin.sym} 600 6250 1 0 {name=l191 lab=vddd}
C {lab_pin.sym} 600 6350 3 0 {name=l192 lab=vss}
C {inverter.sym} 200 6600 0 0 {name=Xclk1_drive0}
C {lab_pin.sym} 120 6600 0 0 {name=l193 lab=clk_root}
C {lab_pin.sym} 280 6600 0 1 {name=l194 lab=clk1}
C {lab_pin.sym} 200 6550 1 0 {name=l195 lab=vddd}
C {lab_pin.sym} 200 6650 3 0 {name=l196 lab=vss}
C {inverter.sym} 600 6600 0 0 {name=Xclk1_drive1}
C {lab_pin.sym} 520 6600 0 0 {name=l197 lab=clk_root}
C {lab_pin.sym} 680 6600 0 1 {name=l198 lab=clk1}
C {lab_pin.sym} 600 6550 1 0 {name=l199 lab=vddd}
C {lab_pin.sym} 600 6650 3 0 {name=l200 lab=vss}
C {inverter.sym} 200 6900 0 0 {name=Xclk1_drive2}
C {lab_pin.sym} 120 6900 0 0 {name=l201 lab=clk_root}
C {lab_pin.sym} 280 6900 0 1 {name=l202 lab=clk1}
C {lab_pin.sym} 200 6850 1 0 {name=l203 lab=vddd}
C {lab_pin.sym} 200 6950 3 0 {name=l204 lab=vss}
C {inverter.sym} 600 6900 0 0 {name=Xclk1_drive3}
C {lab_pin.sym} 520 6900 0 0 {name=l205 lab=clk_root}
C {lab_pin.sym} 680 6900 0 1 {name=l206 lab=clk1}
C {lab_pin.sym} 600 6850 1 0 {name=l207 lab=vddd}
C {lab_pin.sym} 600 6950 3 0 {name=l208 lab=vss}
C {inverter.sym} 200 7200 0 0 {name=Xclk2_drive0}
C {lab_pin.sym} 120 7200 0 0 {name=l209 lab=clk_root}
C {lab_pin.sym} 280 7200 0 1 {name=l210 lab=clk2}
C {lab_pin.sym} 200 7150 1 0 {name=l211 lab=vddd}
C {lab_pin.sym} 200 7250 3 0 {name=l212 lab=vss}
C {inverter.sym} 600 7200 0 0 {name=Xclk2_drive1}
C {lab_pin.sym} 520 7200 0 0 {name=l213 lab=clk_root}
C {lab_pin.sym} 680 7200 0 1 {name=l214 lab=clk2}
C {lab_pin.sym} 600 7150 1 0 {name=l215 lab=vddd}
C {lab_pin.sym} 600 7250 3 0 {name=l216 lab=vss}
C {inverter.sym} 200 7500 0 0 {name=Xclk2_drive2}
C {lab_pin.sym} 120 7500 0 0 {name=l217 lab=clk_root}
C {lab_pin.sym} 280 7500 0 1 {name=l218 lab=clk2}
C {lab_pin.sym} 200 7450 1 0 {name=l219 lab=vddd}
C {lab_pin.sym} 200 7550 3 0 {name=l220 lab=vss}
C {inverter.sym} 600 7500 0 0 {name=Xclk2_drive3}
C {lab_pin.sym} 520 7500 0 0 {name=l221 lab=clk_root}
C {lab_pin.sym} 680 7500 0 1 {name=l222 lab=clk2}
C {lab_pin.sym} 600 7450 1 0 {name=l223 lab=vddd}
C {lab_pin.sym} 600 7550 3 0 {name=l224 lab=vss}
C {inverter.sym} 200 7800 0 0 {name=Xclk3_drive0}
C {lab_pin.sym} 120 7800 0 0 {name=l225 lab=clk_root}
C {lab_pin.sym} 280 7800 0 1 {name=l226 lab=clk3}
C {lab_pin.sym} 200 7750 1 0 {name=l227 lab=vddd}
C {lab_pin.sym} 200 7850 3 0 {name=l228 lab=vss}
C {inverter.sym} 600 7800 0 0 {name=Xclk3_drive1}
C {lab_pin.sym} 520 7800 0 0 {name=l229 lab=clk_root}
C {lab_pin.sym} 680 7800 0 1 {name=l230 lab=clk3}
C {lab_pin.sym} 600 7750 1 0 {name=l231 lab=vddd}
C {lab_pin.sym} 600 7850 3 0 {name=l232 lab=vss}
C {inverter.sym} 200 8100 0 0 {name=Xclk3_drive2}
C {lab_pin.sym} 120 8100 0 0 {name=l233 lab=clk_root}
C {lab_pin.sym} 280 8100 0 1 {name=l234 lab=clk3}
C {lab_pin.sym} 200 8050 1 0 {name=l235 lab=vddd}
C {lab_pin.sym} 200 8150 3 0 {name=l236 lab=vss}
C {inverter.sym} 600 8100 0 0 {name=Xclk3_drive3}
C {lab_pin.sym} 520 8100 0 0 {name=l237 lab=clk_root}
C {lab_pin.sym} 680 8100 0 1 {name=l238 lab=clk3}
C {lab_pin.sym} 600 8050 1 0 {name=l239 lab=vddd}
C {lab_pin.sym} 600 8150 3 0 {name=l240 lab=vss}
C {inverter.sym} 200 8400 0 0 {name=Xclk4_drive0}
C {lab_pin.sym} 120 8400 0 0 {name=l241 lab=clk_root}
C {lab_pin.sym} 280 8400 0 1 {name=l242 lab=clk4}
C {lab_pin.sym} 200 8350 1 0 {name=l243 lab=vddd}
C {lab_pin.sym} 200 8450 3 0 {name=l244 lab=vss}
C {inverter.sym} 600 8400 0 0 {name=Xclk4_drive1}
C {lab_pin.sym} 520 8400 0 0 {name=l245 lab=clk_root}
C {lab_pin.sym} 680 8400 0 1 {name=l246 lab=clk4}
C {lab_pin.sym} 600 8350 1 0 {name=l247 lab=vddd}
C {lab_pin.sym} 600 8450 3 0 {name=l248 lab=vss}
C {inverter.sym} 200 8700 0 0 {name=Xclk4_drive2}
C {lab_pin.sym} 120 8700 0 0 {name=l249 lab=clk_root}
C {lab_pin.sym} 280 8700 0 1 {name=l250 lab=clk4}
C {lab_pin.sym} 200 8650 1 0 {name=l251 lab=vddd}
C {lab_pin.sym} 200 8750 3 0 {name=l252 lab=vss}
C {inverter.sym} 600 8700 0 0 {name=Xclk4_drive3}
C {lab_pin.sym} 520 8700 0 0 {name=l253 lab=clk_root}
C {lab_pin.sym} 680 8700 0 1 {name=l254 lab=clk4}
C {lab_pin.sym} 600 8650 1 0 {name=l255 lab=vddd}
C {lab_pin.sym} 600 8750 3 0 {name=l256 lab=vss}
C {inverter.sym} 200 9000 0 0 {name=Xclk5_drive0}
C {lab_pin.sym} 120 9000 0 0 {name=l257 lab=clk_root}
C {lab_pin.sym} 280 9000 0 1 {name=l258 lab=clk5}
C {lab_pin.sym} 200 8950 1 0 {name=l259 lab=vddd}
C {lab_pin.sym} 200 9050 3 0 {name=l260 lab=vss}
C {inverter.sym} 600 9000 0 0 {name=Xclk5_drive1}
C {lab_pin.sym} 520 9000 0 0 {name=l261 lab=clk_root}
C {lab_pin.sym} 680 9000 0 1 {name=l262 lab=clk5}
C {lab_pin.sym} 600 8950 1 0 {name=l263 lab=vddd}
C {lab_pin.sym} 600 9050 3 0 {name=l264 lab=vss}
C {inverter.sym} 200 9300 0 0 {name=Xclk5_drive2}
C {lab_pin.sym} 120 9300 0 0 {name=l265 lab=clk_root}
C {lab_pin.sym} 280 9300 0 1 {name=l266 lab=clk5}
C {lab_pin.sym} 200 9250 1 0 {name=l267 lab=vddd}
C {lab_pin.sym} 200 9350 3 0 {name=l268 lab=vss}
C {inverter.sym} 600 9300 0 0 {name=Xclk5_drive3}
C {lab_pin.sym} 520 9300 0 0 {name=l269 lab=clk_root}
C {lab_pin.sym} 680 9300 0 1 {name=l270 lab=clk5}
C {lab_pin.sym} 600 9250 1 0 {name=l271 lab=vddd}
C {lab_pin.sym} 600 9350 3 0 {name=l272 lab=vss}
C {inverter.sym} 200 9600 0 0 {name=Xclk6_drive0}
C {lab_pin.sym} 120 9600 0 0 {name=l273 lab=clk_root}
C {lab_pin.sym} 280 9600 0 1 {name=l274 lab=clk6}
C {lab_pin.sym} 200 9550 1 0 {name=l275 lab=vddd}
C {lab_pin.sym} 200 9650 3 0 {name=l276 lab=vss}
C {inverter.sym} 600 9600 0 0 {name=Xclk6_drive1}
C {lab_pin.sym} 520 9600 0 0 {name=l277 lab=clk_root}
C {lab_pin.sym} 680 9600 0 1 {name=l278 lab=clk6}
C {lab_pin.sym} 600 9550 1 0 {name=l279 lab=vddd}
C {lab_pin.sym} 600 9650 3 0 {name=l280 lab=vss}
C {inverter.sym} 200 9900 0 0 {name=Xclk6_drive2}
C {lab_pin.sym} 120 9900 0 0 {name=l281 lab=clk_root}
C {lab_pin.sym} 280 9900 0 1 {name=l282 lab=clk6}
C {lab_pin.sym} 200 9850 1 0 {name=l283 lab=vddd}
C {lab_pin.sym} 200 9950 3 0 {name=l284 lab=vss}
C {inverter.sym} 600 9900 0 0 {name=Xclk6_drive3}
C {lab_pin.sym} 520 9900 0 0 {name=l285 lab=clk_root}
C {lab_pin.sym} 680 9900 0 1 {name=l286 lab=clk6}
C {lab_pin.sym} 600 9850 1 0 {name=l287 lab=vddd}
C {lab_pin.sym} 600 9950 3 0 {name=l288 lab=vss}
C {inverter.sym} 200 10200 0 0 {name=Xclk7_drive0}
C {lab_pin.sym} 120 10200 0 0 {name=l289 lab=clk_root}
C {lab_pin.sym} 280 10200 0 1 {name=l290 lab=clk7}
C {lab_pin.sym} 200 10150 1 0 {name=l291 lab=vddd}
C {lab_pin.sym} 200 10250 3 0 {name=l292 lab=vss}
C {inverter.sym} 600 10200 0 0 {name=Xclk7_drive1}
C {lab_pin.sym} 520 10200 0 0 {name=l293 lab=clk_root}
C {lab_pin.sym} 680 10200 0 1 {name=l294 lab=clk7}
C {lab_pin.sym} 600 10150 1 0 {name=l295 lab=vddd}
C {lab_pin.sym} 600 10250 3 0 {name=l296 lab=vss}
C {inverter.sym} 200 10500 0 0 {name=Xclk7_drive2}
C {lab_pin.sym} 120 10500 0 0 {name=l297 lab=clk_root}
C {lab_pin.sym} 280 10500 0 1 {name=l298 lab=clk7}
C {lab_pin.sym} 200 10450 1 0 {name=l299 lab=vddd}
C {lab_pin.sym} 200 10550 3 0 {name=l300 lab=vss}
C {inverter.sym} 600 10500 0 0 {name=Xclk7_drive3}
C {lab_pin.sym} 520 10500 0 0 {name=l301 lab=clk_root}
C {lab_pin.sym} 680 10500 0 1 {name=l302 lab=clk7}
C {lab_pin.sym} 600 10450 1 0 {name=l303 lab=vddd}
C {lab_pin.sym} 600 10550 3 0 {name=l304 lab=vss}
C {inverter.sym} 200 10800 0 0 {name=Xin_d4}
C {lab_pin.sym} 120 10800 0 0 {name=l305 lab=d4}
C {lab_pin.sym} 280 10800 0 1 {name=l306 lab=d4_1}
C {lab_pin.sym} 200 10750 1 0 {name=l307 lab=vddd}
C {lab_pin.sym} 200 10850 3 0 {name=l308 lab=vss}
C {inverter.sym} 600 10800 0 0 {name=Xin_d5}
C {lab_pin.sym} 520 10800 0 0 {name=l309 lab=d5}
C {lab_pin.sym} 680 10800 0 1 {name=l310 lab=d5_1}
C {lab_pin.sym} 600 10750 1 0 {name=l311 lab=vddd}
C {lab_pin.sym} 600 10850 3 0 {name=l312 lab=vss}
C {inverter.sym} 200 11100 0 0 {name=Xin_d6}
C {lab_pin.sym} 120 11100 0 0 {name=l313 lab=d6}
C {lab_pin.sym} 280 11100 0 1 {name=l314 lab=d6_1}
C {lab_pin.sym} 200 11050 1 0 {name=l315 lab=vddd}
C {lab_pin.sym} 200 11150 3 0 {name=l316 lab=vss}
C {aoi21.sym} 600 11100 0 0 {name=Xpad_d6_1}
C {lab_pin.sym} 520 11080 0 0 {name=l317 lab=d6_1}
C {lab_pin.sym} 520 11100 0 0 {name=l318 lab=d6_1}
C {lab_pin.sym} 520 11120 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 680 11100 0 1 {name=l320 lab=d6_2}
C {lab_pin.sym} 600 11030 1 0 {name=l321 lab=vddd}
C {lab_pin.sym} 600 11170 3 0 {name=l322 lab=vss}
C {aoi21.sym} 200 11400 0 0 {name=Xcol0_stage1}
C {lab_pin.sym} 120 11380 0 0 {name=l323 lab=d5_1}
C {lab_pin.sym} 120 11400 0 0 {name=l324 lab=d4_1}
C {lab_pin.sym} 120 11420 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 280 11400 0 1 {name=l326 lab=col0_s1}
C {lab_pin.sym} 200 11330 1 0 {name=l327 lab=vddd}
C {lab_pin.sym} 200 11470 3 0 {name=l328 lab=vss}
C {aoi21.sym} 600 11400 0 0 {name=Xcol0_stage2}
C {lab_pin.sym} 520 11380 0 0 {name=l329 lab=d6_2}
C {lab_pin.sym} 520 11400 0 0 {name=l330 lab=vddd}
C {lab_pin.sym} 520 11420 0 0 {name=l331 lab=col0_s1}
C {lab_pin.sym} 680 11400 0 1 {name=l332 lab=col0_s2}
C {lab_pin.sym} 600 11330 1 0 {name=l333 lab=vddd}
C {lab_pin.sym} 600 11470 3 0 {name=l334 lab=vss}
C {inverter.sym} 200 11700 0 0 {name=Xcol0_drive0}
C {lab_pin.sym} 120 11700 0 0 {name=l335 lab=col0_s2}
C {lab_pin.sym} 280 11700 0 1 {name=l336 lab=col0}
C {lab_pin.sym} 200 11650 1 0 {name=l337 lab=vddd}
C {lab_pin.sym} 200 11750 3 0 {name=l338 lab=vss}
C {inverter.sym} 600 11700 0 0 {name=Xcol0_drive1}
C {lab_pin.sym} 520 11700 0 0 {name=l339 lab=col0_s2}
C {lab_pin.sym} 680 11700 0 1 {name=l340 lab=col0}
C {lab_pin.sym} 600 11650 1 0 {name=l341 lab=vddd}
C {lab_pin.sym} 600 11750 3 0 {name=l342 lab=vss}
C {inverter.sym} 200 12000 0 0 {name=Xcol0_drive2}
C {lab_pin.sym} 120 12000 0 0 {name=l343 lab=col0_s2}
C {lab_pin.sym} 280 12000 0 1 {name=l344 lab=col0}
C {lab_pin.sym} 200 11950 1 0 {name=l345 lab=vddd}
C {lab_pin.sym} 200 12050 3 0 {name=l346 lab=vss}
C {inverter.sym} 600 12000 0 0 {name=Xcol0_drive3}
C {lab_pin.sym} 520 12000 0 0 {name=l347 lab=col0_s2}
C {lab_pin.sym} 680 12000 0 1 {name=l348 lab=col0}
C {lab_pin.sym} 600 11950 1 0 {name=l349 lab=vddd}
C {lab_pin.sym} 600 12050 3 0 {name=l350 lab=vss}
C {aoi21.sym} 200 12300 0 0 {name=Xcol1_stage1}
C {lab_pin.sym} 120 12280 0 0 {name=l351 lab=d5_1}
C {lab_pin.sym} 120 12300 0 0 {name=l352 lab=vddd}
C {lab_pin.sym} 120 12320 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 280 12300 0 1 {name=l354 lab=col1_s1}
C {lab_pin.sym} 200 12230 1 0 {name=l355 lab=vddd}
C {lab_pin.sym} 200 12370 3 0 {name=l356 lab=vss}
C {aoi21.sym} 600 12300 0 0 {name=Xcol1_stage2}
C {lab_pin.sym} 520 12280 0 0 {name=l357 lab=d6_2}
C {lab_pin.sym} 520 12300 0 0 {name=l358 lab=vddd}
C {lab_pin.sym} 520 12320 0 0 {name=l359 lab=col1_s1}
C {lab_pin.sym} 680 12300 0 1 {name=l360 lab=col1_s2}
C {lab_pin.sym} 600 12230 1 0 {name=l361 lab=vddd}
C {lab_pin.sym} 600 12370 3 0 {name=l362 lab=vss}
C {inverter.sym} 200 12600 0 0 {name=Xcol1_drive0}
C {lab_pin.sym} 120 12600 0 0 {name=l363 lab=col1_s2}
C {lab_pin.sym} 280 12600 0 1 {name=l364 lab=col1}
C {lab_pin.sym} 200 12550 1 0 {name=l365 lab=vddd}
C {lab_pin.sym} 200 12650 3 0 {name=l366 lab=vss}
C {inverter.sym} 600 12600 0 0 {name=Xcol1_drive1}
C {lab_pin.sym} 520 12600 0 0 {name=l367 lab=col1_s2}
C {lab_pin.sym} 680 12600 0 1 {name=l368 lab=col1}
C {lab_pin.sym} 600 12550 1 0 {name=l369 lab=vddd}
C {lab_pin.sym} 600 12650 3 0 {name=l370 lab=vss}
C {inverter.sym} 200 12900 0 0 {name=Xcol1_drive2}
C {lab_pin.sym} 120 12900 0 0 {name=l371 lab=col1_s2}
C {lab_pin.sym} 280 12900 0 1 {name=l372 lab=col1}
C {lab_pin.sym} 200 12850 1 0 {name=l373 lab=vddd}
C {lab_pin.sym} 200 12950 3 0 {name=l374 lab=vss}
C {inverter.sym} 600 12900 0 0 {name=Xcol1_drive3}
C {lab_pin.sym} 520 12900 0 0 {name=l375 lab=col1_s2}
C {lab_pin.sym} 680 12900 0 1 {name=l376 lab=col1}
C {lab_pin.sym} 600 12850 1 0 {name=l377 lab=vddd}
C {lab_pin.sym} 600 12950 3 0 {name=l378 lab=vss}
C {aoi21.sym} 200 13200 0 0 {name=Xcol2_stage1}
C {lab_pin.sym} 120 13180 0 0 {name=l379 lab=d5_1}
C {lab_pin.sym} 120 13200 0 0 {name=l380 lab=vddd}
C {lab_pin.sym} 120 13220 0 0 {name=l381 lab=d4_1}
C {lab_pin.sym} 280 13200 0 1 {name=l382 lab=col2_s1}
C {lab_pin.sym} 200 13130 1 0 {name=l383 lab=vddd}
C {lab_pin.sym} 200 13270 3 0 {name=l384 lab=vss}
C {aoi21.sym} 600 13200 0 0 {name=Xcol2_stage2}
C {lab_pin.sym} 520 13180 0 0 {name=l385 lab=d6_2}
C {lab_pin.sym} 520 13200 0 0 {name=l386 lab=vddd}
C {lab_pin.sym} 520 13220 0 0 {name=l387 lab=col2_s1}
C {lab_pin.sym} 680 13200 0 1 {name=l388 lab=col2_s2}
C {lab_pin.sym} 600 13130 1 0 {name=l389 lab=vddd}
C {lab_pin.sym} 600 13270 3 0 {name=l390 lab=vss}
C {inverter.sym} 200 13500 0 0 {name=Xcol2_drive0}
C {lab_pin.sym} 120 13500 0 0 {name=l391 lab=col2_s2}
C {lab_pin.sym} 280 13500 0 1 {name=l392 lab=col2}
C {lab_pin.sym} 200 13450 1 0 {name=l393 lab=vddd}
C {lab_pin.sym} 200 13550 3 0 {name=l394 lab=vss}
C {inverter.sym} 600 13500 0 0 {name=Xcol2_drive1}
C {lab_pin.sym} 520 13500 0 0 {name=l395 lab=col2_s2}
C {lab_pin.sym} 680 13500 0 1 {name=l396 lab=col2}
C {lab_pin.sym} 600 13450 1 0 {name=l397 lab=vddd}
C {lab_pin.sym} 600 13550 3 0 {name=l398 lab=vss}
C {inverter.sym} 200 13800 0 0 {name=Xcol2_drive2}
C {lab_pin.sym} 120 13800 0 0 {name=l399 lab=col2_s2}
C {lab_pin.sym} 280 13800 0 1 {name=l400 lab=col2}
C {lab_pin.sym} 200 13750 1 0 {name=l401 lab=vddd}
C {lab_pin.sym} 200 13850 3 0 {name=l402 lab=vss}
C {inverter.sym} 600 13800 0 0 {name=Xcol2_drive3}
C {lab_pin.sym} 520 13800 0 0 {name=l403 lab=col2_s2}
C {lab_pin.sym} 680 13800 0 1 {name=l404 lab=col2}
C {lab_pin.sym} 600 13750 1 0 {name=l405 lab=vddd}
C {lab_pin.sym} 600 13850 3 0 {name=l406 lab=vss}
C {aoi21.sym} 200 14100 0 0 {name=Xcol3_stage2}
C {lab_pin.sym} 120 14080 0 0 {name=l407 lab=d6_2}
C {lab_pin.sym} 120 14100 0 0 {name=l408 lab=vddd}
C {lab_pin.sym} 120 14120 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 280 14100 0 1 {name=l410 lab=col3_s2}
C {lab_pin.sym} 200 14030 1 0 {name=l411 lab=vddd}
C {lab_pin.sym} 200 14170 3 0 {name=l412 lab=vss}
C {inverter.sym} 600 14100 0 0 {name=Xcol3_drive0}
C {lab_pin.sym} 520 14100 0 0 {name=l413 lab=col3_s2}
C {lab_pin.sym} 680 14100 0 1 {name=l414 lab=col3}
C {lab_pin.sym} 600 14050 1 0 {name=l415 lab=vddd}
C {lab_pin.sym} 600 14150 3 0 {name=l416 lab=vss}
C {inverter.sym} 200 14400 0 0 {name=Xcol3_drive1}
C {lab_pin.sym} 120 14400 0 0 {name=l417 lab=col3_s2}
C {lab_pin.sym} 280 14400 0 1 {name=l418 lab=col3}
C {lab_pin.sym} 200 14350 1 0 {name=l419 lab=vddd}
C {lab_pin.sym} 200 14450 3 0 {name=l420 lab=vss}
C {inverter.sym} 600 14400 0 0 {name=Xcol3_drive2}
C {lab_pin.sym} 520 14400 0 0 {name=l421 lab=col3_s2}
C {lab_pin.sym} 680 14400 0 1 {name=l422 lab=col3}
C {lab_pin.sym} 600 14350 1 0 {name=l423 lab=vddd}
C {lab_pin.sym} 600 14450 3 0 {name=l424 lab=vss}
C {inverter.sym} 200 14700 0 0 {name=Xcol3_drive3}
C {lab_pin.sym} 120 14700 0 0 {name=l425 lab=col3_s2}
C {lab_pin.sym} 280 14700 0 1 {name=l426 lab=col3}
C {lab_pin.sym} 200 14650 1 0 {name=l427 lab=vddd}
C {lab_pin.sym} 200 14750 3 0 {name=l428 lab=vss}
C {aoi21.sym} 600 14700 0 0 {name=Xcol4_stage1}
C {lab_pin.sym} 520 14680 0 0 {name=l429 lab=d5_1}
C {lab_pin.sym} 520 14700 0 0 {name=l430 lab=d4_1}
C {lab_pin.sym} 520 14720 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 680 14700 0 1 {name=l432 lab=col4_s1}
C {lab_pin.sym} 600 14630 1 0 {name=l433 lab=vddd}
C {lab_pin.sym} 600 14770 3 0 {name=l434 lab=vss}
C {aoi21.sym} 200 15000 0 0 {name=Xcol4_stage2}
C {lab_pin.sym} 120 14980 0 0 {name=l435 lab=d6_2}
C {lab_pin.sym} 120 15000 0 0 {name=l436 lab=col4_s1}
C {lab_pin.sym} 120 15020 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 280 15000 0 1 {name=l438 lab=col4_s2}
C {lab_pin.sym} 200 14930 1 0 {name=l439 lab=vddd}
C {lab_pin.sym} 200 15070 3 0 {name=l440 lab=vss}
C {inverter.sym} 600 15000 0 0 {name=Xcol4_drive0}
C {lab_pin.sym} 520 15000 0 0 {name=l441 lab=col4_s2}
C {lab_pin.sym} 680 15000 0 1 {name=l442 lab=col4}
C {lab_pin.sym} 600 14950 1 0 {name=l443 lab=vddd}
C {lab_pin.sym} 600 15050 3 0 {name=l444 lab=vss}
C {inverter.sym} 200 15300 0 0 {name=Xcol4_drive1}
C {lab_pin.sym} 120 15300 0 0 {name=l445 lab=col4_s2}
C {lab_pin.sym} 280 15300 0 1 {name=l446 lab=col4}
C {lab_pin.sym} 200 15250 1 0 {name=l447 lab=vddd}
C {lab_pin.sym} 200 15350 3 0 {name=l448 lab=vss}
C {inverter.sym} 600 15300 0 0 {name=Xcol4_drive2}
C {lab_pin.sym} 520 15300 0 0 {name=l449 lab=col4_s2}
C {lab_pin.sym} 680 15300 0 1 {name=l450 lab=col4}
C {lab_pin.sym} 600 15250 1 0 {name=l451 lab=vddd}
C {lab_pin.sym} 600 15350 3 0 {name=l452 lab=vss}
C {inverter.sym} 200 15600 0 0 {name=Xcol4_drive3}
C {lab_pin.sym} 120 15600 0 0 {name=l453 lab=col4_s2}
C {lab_pin.sym} 280 15600 0 1 {name=l454 lab=col4}
C {lab_pin.sym} 200 15550 1 0 {name=l455 lab=vddd}
C {lab_pin.sym} 200 15650 3 0 {name=l456 lab=vss}
C {aoi21.sym} 600 15600 0 0 {name=Xcol5_stage1}
C {lab_pin.sym} 520 15580 0 0 {name=l457 lab=d5_1}
C {lab_pin.sym} 520 15600 0 0 {name=l458 lab=vddd}
C {lab_pin.sym} 520 15620 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 680 15600 0 1 {name=l460 lab=col5_s1}
C {lab_pin.sym} 600 15530 1 0 {name=l461 lab=vddd}
C {lab_pin.sym} 600 15670 3 0 {name=l462 lab=vss}
C {aoi21.sym} 200 15900 0 0 {name=Xcol5_stage2}
C {lab_pin.sym} 120 15880 0 0 {name=l463 lab=d6_2}
C {lab_pin.sym} 120 15900 0 0 {name=l464 lab=col5_s1}
C {lab_pin.sym} 120 15920 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 280 15900 0 1 {name=l466 lab=col5_s2}
C {lab_pin.sym} 200 15830 1 0 {name=l467 lab=vddd}
C {lab_pin.sym} 200 15970 3 0 {name=l468 lab=vss}
C {inverter.sym} 600 15900 0 0 {name=Xcol5_drive0}
C {lab_pin.sym} 520 15900 0 0 {name=l469 lab=col5_s2}
C {lab_pin.sym} 680 15900 0 1 {name=l470 lab=col5}
C {lab_pin.sym} 600 15850 1 0 {name=l471 lab=vddd}
C {lab_pin.sym} 600 15950 3 0 {name=l472 lab=vss}
C {inverter.sym} 200 16200 0 0 {name=Xcol5_drive1}
C {lab_pin.sym} 120 16200 0 0 {name=l473 lab=col5_s2}
C {lab_pin.sym} 280 16200 0 1 {name=l474 lab=col5}
C {lab_pin.sym} 200 16150 1 0 {name=l475 lab=vddd}
C {lab_pin.sym} 200 16250 3 0 {name=l476 lab=vss}
C {inverter.sym} 600 16200 0 0 {name=Xcol5_drive2}
C {lab_pin.sym} 520 16200 0 0 {name=l477 lab=col5_s2}
C {lab_pin.sym} 680 16200 0 1 {name=l478 lab=col5}
C {lab_pin.sym} 600 16150 1 0 {name=l479 lab=vddd}
C {lab_pin.sym} 600 16250 3 0 {name=l480 lab=vss}
C {inverter.sym} 200 16500 0 0 {name=Xcol5_drive3}
C {lab_pin.sym} 120 16500 0 0 {name=l481 lab=col5_s2}
C {lab_pin.sym} 280 16500 0 1 {name=l482 lab=col5}
C {lab_pin.sym} 200 16450 1 0 {name=l483 lab=vddd}
C {lab_pin.sym} 200 16550 3 0 {name=l484 lab=vss}
C {aoi21.sym} 600 16500 0 0 {name=Xcol6_stage1}
C {lab_pin.sym} 520 16480 0 0 {name=l485 lab=d5_1}
C {lab_pin.sym} 520 16500 0 0 {name=l486 lab=vddd}
C {lab_pin.sym} 520 16520 0 0 {name=l487 lab=d4_1}
C {lab_pin.sym} 680 16500 0 1 {name=l488 lab=col6_s1}
C {lab_pin.sym} 600 16430 1 0 {name=l489 lab=vddd}
C {lab_pin.sym} 600 16570 3 0 {name=l490 lab=vss}
C {aoi21.sym} 200 16800 0 0 {name=Xcol6_stage2}
C {lab_pin.sym} 120 16780 0 0 {name=l491 lab=d6_2}
C {lab_pin.sym} 120 16800 0 0 {name=l492 lab=col6_s1}
C {lab_pin.sym} 120 16820 0 0 {name=l493 lab=vss}
C {lab_pin.sym} 280 16800 0 1 {name=l494 lab=col6_s2}
C {lab_pin.sym} 200 16730 1 0 {name=l495 lab=vddd}
C {lab_pin.sym} 200 16870 3 0 {name=l496 lab=vss}
C {inverter.sym} 600 16800 0 0 {name=Xcol6_drive0}
C {lab_pin.sym} 520 16800 0 0 {name=l497 lab=col6_s2}
C {lab_pin.sym} 680 16800 0 1 {name=l498 lab=col6}
C {lab_pin.sym} 600 16750 1 0 {name=l499 lab=vddd}
C {lab_pin.sym} 600 16850 3 0 {name=l500 lab=vss}
C {inverter.sym} 200 17100 0 0 {name=Xcol6_drive1}
C {lab_pin.sym} 120 17100 0 0 {name=l501 lab=col6_s2}
C {lab_pin.sym} 280 17100 0 1 {name=l502 lab=col6}
C {lab_pin.sym} 200 17050 1 0 {name=l503 lab=vddd}
C {lab_pin.sym} 200 17150 3 0 {name=l504 lab=vss}
C {inverter.sym} 600 17100 0 0 {name=Xcol6_drive2}
C {lab_pin.sym} 520 17100 0 0 {name=l505 lab=col6_s2}
C {lab_pin.sym} 680 17100 0 1 {name=l506 lab=col6}
C {lab_pin.sym} 600 17050 1 0 {name=l507 lab=vddd}
C {lab_pin.sym} 600 17150 3 0 {name=l508 lab=vss}
C {inverter.sym} 200 17400 0 0 {name=Xcol6_drive3}
C {lab_pin.sym} 120 17400 0 0 {name=l509 lab=col6_s2}
C {lab_pin.sym} 280 17400 0 1 {name=l510 lab=col6}
C {lab_pin.sym} 200 17350 1 0 {name=l511 lab=vddd}
C {lab_pin.sym} 200 17450 3 0 {name=l512 lab=vss}
C {inverter.sym} 600 17400 0 0 {name=Xin_d7}
C {lab_pin.sym} 520 17400 0 0 {name=l513 lab=d7}
C {lab_pin.sym} 680 17400 0 1 {name=l514 lab=d7_1}
C {lab_pin.sym} 600 17350 1 0 {name=l515 lab=vddd}
C {lab_pin.sym} 600 17450 3 0 {name=l516 lab=vss}
C {inverter.sym} 200 17700 0 0 {name=Xin_d8}
C {lab_pin.sym} 120 17700 0 0 {name=l517 lab=d8}
C {lab_pin.sym} 280 17700 0 1 {name=l518 lab=d8_1}
C {lab_pin.sym} 200 17650 1 0 {name=l519 lab=vddd}
C {lab_pin.sym} 200 17750 3 0 {name=l520 lab=vss}
C {inverter.sym} 600 17700 0 0 {name=Xin_d9}
C {lab_pin.sym} 520 17700 0 0 {name=l521 lab=d9}
C {lab_pin.sym} 680 17700 0 1 {name=l522 lab=d9_1}
C {lab_pin.sym} 600 17650 1 0 {name=l523 lab=vddd}
C {lab_pin.sym} 600 17750 3 0 {name=l524 lab=vss}
C {aoi21.sym} 200 18000 0 0 {name=Xpad_d9_1}
C {lab_pin.sym} 120 17980 0 0 {name=l525 lab=d9_1}
C {lab_pin.sym} 120 18000 0 0 {name=l526 lab=d9_1}
C {lab_pin.sym} 120 18020 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 280 18000 0 1 {name=l528 lab=d9_2}
C {lab_pin.sym} 200 17930 1 0 {name=l529 lab=vddd}
C {lab_pin.sym} 200 18070 3 0 {name=l530 lab=vss}
C {aoi21.sym} 600 18000 0 0 {name=Xrow0_stage1}
C {lab_pin.sym} 520 17980 0 0 {name=l531 lab=d8_1}
C {lab_pin.sym} 520 18000 0 0 {name=l532 lab=d7_1}
C {lab_pin.sym} 520 18020 0 0 {name=l533 lab=vss}
C {lab_pin.sym} 680 18000 0 1 {name=l534 lab=row0_s1}
C {lab_pin.sym} 600 17930 1 0 {name=l535 lab=vddd}
C {lab_pin.sym} 600 18070 3 0 {name=l536 lab=vss}
C {aoi21.sym} 200 18300 0 0 {name=Xrow0_stage2}
C {lab_pin.sym} 120 18280 0 0 {name=l537 lab=d9_2}
C {lab_pin.sym} 120 18300 0 0 {name=l538 lab=vddd}
C {lab_pin.sym} 120 18320 0 0 {name=l539 lab=row0_s1}
C {lab_pin.sym} 280 18300 0 1 {name=l540 lab=row0_s2}
C {lab_pin.sym} 200 18230 1 0 {name=l541 lab=vddd}
C {lab_pin.sym} 200 18370 3 0 {name=l542 lab=vss}
C {inverter.sym} 600 18300 0 0 {name=Xrow0_drive0}
C {lab_pin.sym} 520 18300 0 0 {name=l543 lab=row0_s2}
C {lab_pin.sym} 680 18300 0 1 {name=l544 lab=row0}
C {lab_pin.sym} 600 18250 1 0 {name=l545 lab=vddd}
C {lab_pin.sym} 600 18350 3 0 {name=l546 lab=vss}
C {inverter.sym} 200 18600 0 0 {name=Xrow0_drive1}
C {lab_pin.sym} 120 18600 0 0 {name=l547 lab=row0_s2}
C {lab_pin.sym} 280 18600 0 1 {name=l548 lab=row0}
C {lab_pin.sym} 200 18550 1 0 {name=l549 lab=vddd}
C {lab_pin.sym} 200 18650 3 0 {name=l550 lab=vss}
C {inverter.sym} 600 18600 0 0 {name=Xrow0_drive2}
C {lab_pin.sym} 520 18600 0 0 {name=l551 lab=row0_s2}
C {lab_pin.sym} 680 18600 0 1 {name=l552 lab=row0}
C {lab_pin.sym} 600 18550 1 0 {name=l553 lab=vddd}
C {lab_pin.sym} 600 18650 3 0 {name=l554 lab=vss}
C {inverter.sym} 200 18900 0 0 {name=Xrow0_drive3}
C {lab_pin.sym} 120 18900 0 0 {name=l555 lab=row0_s2}
C {lab_pin.sym} 280 18900 0 1 {name=l556 lab=row0}
C {lab_pin.sym} 200 18850 1 0 {name=l557 lab=vddd}
C {lab_pin.sym} 200 18950 3 0 {name=l558 lab=vss}
C {aoi21.sym} 600 18900 0 0 {name=Xrow1_stage1}
C {lab_pin.sym} 520 18880 0 0 {name=l559 lab=d8_1}
C {lab_pin.sym} 520 18900 0 0 {name=l560 lab=vddd}
C {lab_pin.sym} 520 18920 0 0 {name=l561 lab=vss}
C {lab_pin.sym} 680 18900 0 1 {name=l562 lab=row1_s1}
C {lab_pin.sym} 600 18830 1 0 {name=l563 lab=vddd}
C {lab_pin.sym} 600 18970 3 0 {name=l564 lab=vss}
C {aoi21.sym} 200 19200 0 0 {name=Xrow1_stage2}
C {lab_pin.sym} 120 19180 0 0 {name=l565 lab=d9_2}
C {lab_pin.sym} 120 19200 0 0 {name=l566 lab=vddd}
C {lab_pin.sym} 120 19220 0 0 {name=l567 lab=row1_s1}
C {lab_pin.sym} 280 19200 0 1 {name=l568 lab=row1_s2}
C {lab_pin.sym} 200 19130 1 0 {name=l569 lab=vddd}
C {lab_pin.sym} 200 19270 3 0 {name=l570 lab=vss}
C {inverter.sym} 600 19200 0 0 {name=Xrow1_drive0}
C {lab_pin.sym} 520 19200 0 0 {name=l571 lab=row1_s2}
C {lab_pin.sym} 680 19200 0 1 {name=l572 lab=row1}
C {lab_pin.sym} 600 19150 1 0 {name=l573 lab=vddd}
C {lab_pin.sym} 600 19250 3 0 {name=l574 lab=vss}
C {inverter.sym} 200 19500 0 0 {name=Xrow1_drive1}
C {lab_pin.sym} 120 19500 0 0 {name=l575 lab=row1_s2}
C {lab_pin.sym} 280 19500 0 1 {name=l576 lab=row1}
C {lab_pin.sym} 200 19450 1 0 {name=l577 lab=vddd}
C {lab_pin.sym} 200 19550 3 0 {name=l578 lab=vss}
C {inverter.sym} 600 19500 0 0 {name=Xrow1_drive2}
C {lab_pin.sym} 520 19500 0 0 {name=l579 lab=row1_s2}
C {lab_pin.sym} 680 19500 0 1 {name=l580 lab=row1}
C {lab_pin.sym} 600 19450 1 0 {name=l581 lab=vddd}
C {lab_pin.sym} 600 19550 3 0 {name=l582 lab=vss}
C {inverter.sym} 200 19800 0 0 {name=Xrow1_drive3}
C {lab_pin.sym} 120 19800 0 0 {name=l583 lab=row1_s2}
C {lab_pin.sym} 280 19800 0 1 {name=l584 lab=row1}
C {lab_pin.sym} 200 19750 1 0 {name=l585 lab=vddd}
C {lab_pin.sym} 200 19850 3 0 {name=l586 lab=vss}
C {aoi21.sym} 600 19800 0 0 {name=Xrow2_stage1}
C {lab_pin.sym} 520 19780 0 0 {name=l587 lab=d8_1}
C {lab_pin.sym} 520 19800 0 0 {name=l588 lab=vddd}
C {lab_pin.sym} 520 19820 0 0 {name=l589 lab=d7_1}
C {lab_pin.sym} 680 19800 0 1 {name=l590 lab=row2_s1}
C {lab_pin.sym} 600 19730 1 0 {name=l591 lab=vddd}
C {lab_pin.sym} 600 19870 3 0 {name=l592 lab=vss}
C {aoi21.sym} 200 20100 0 0 {name=Xrow2_stage2}
C {lab_pin.sym} 120 20080 0 0 {name=l593 lab=d9_2}
C {lab_pin.sym} 120 20100 0 0 {name=l594 lab=vddd}
C {lab_pin.sym} 120 20120 0 0 {name=l595 lab=row2_s1}
C {lab_pin.sym} 280 20100 0 1 {name=l596 lab=row2_s2}
C {lab_pin.sym} 200 20030 1 0 {name=l597 lab=vddd}
C {lab_pin.sym} 200 20170 3 0 {name=l598 lab=vss}
C {inverter.sym} 600 20100 0 0 {name=Xrow2_drive0}
C {lab_pin.sym} 520 20100 0 0 {name=l599 lab=row2_s2}
C {lab_pin.sym} 680 20100 0 1 {name=l600 lab=row2}
C {lab_pin.sym} 600 20050 1 0 {name=l601 lab=vddd}
C {lab_pin.sym} 600 20150 3 0 {name=l602 lab=vss}
C {inverter.sym} 200 20400 0 0 {name=Xrow2_drive1}
C {lab_pin.sym} 120 20400 0 0 {name=l603 lab=row2_s2}
C {lab_pin.sym} 280 20400 0 1 {name=l604 lab=row2}
C {lab_pin.sym} 200 20350 1 0 {name=l605 lab=vddd}
C {lab_pin.sym} 200 20450 3 0 {name=l606 lab=vss}
C {inverter.sym} 600 20400 0 0 {name=Xrow2_drive2}
C {lab_pin.sym} 520 20400 0 0 {name=l607 lab=row2_s2}
C {lab_pin.sym} 680 20400 0 1 {name=l608 lab=row2}
C {lab_pin.sym} 600 20350 1 0 {name=l609 lab=vddd}
C {lab_pin.sym} 600 20450 3 0 {name=l610 lab=vss}
C {inverter.sym} 200 20700 0 0 {name=Xrow2_drive3}
C {lab_pin.sym} 120 20700 0 0 {name=l611 lab=row2_s2}
C {lab_pin.sym} 280 20700 0 1 {name=l612 lab=row2}
C {lab_pin.sym} 200 20650 1 0 {name=l613 lab=vddd}
C {lab_pin.sym} 200 20750 3 0 {name=l614 lab=vss}
C {aoi21.sym} 600 20700 0 0 {name=Xrow3_stage2}
C {lab_pin.sym} 520 20680 0 0 {name=l615 lab=d9_2}
C {lab_pin.sym} 520 20700 0 0 {name=l616 lab=vddd}
C {lab_pin.sym} 520 20720 0 0 {name=l617 lab=vss}
C {lab_pin.sym} 680 20700 0 1 {name=l618 lab=row3_s2}
C {lab_pin.sym} 600 20630 1 0 {name=l619 lab=vddd}
C {lab_pin.sym} 600 20770 3 0 {name=l620 lab=vss}
C {inverter.sym} 200 21000 0 0 {name=Xrow3_drive0}
C {lab_pin.sym} 120 21000 0 0 {name=l621 lab=row3_s2}
C {lab_pin.sym} 280 21000 0 1 {name=l622 lab=row3}
C {lab_pin.sym} 200 20950 1 0 {name=l623 lab=vddd}
C {lab_pin.sym} 200 21050 3 0 {name=l624 lab=vss}
C {inverter.sym} 600 21000 0 0 {name=Xrow3_drive1}
C {lab_pin.sym} 520 21000 0 0 {name=l625 lab=row3_s2}
C {lab_pin.sym} 680 21000 0 1 {name=l626 lab=row3}
C {lab_pin.sym} 600 20950 1 0 {name=l627 lab=vddd}
C {lab_pin.sym} 600 21050 3 0 {name=l628 lab=vss}
C {inverter.sym} 200 21300 0 0 {name=Xrow3_drive2}
C {lab_pin.sym} 120 21300 0 0 {name=l629 lab=row3_s2}
C {lab_pin.sym} 280 21300 0 1 {name=l630 lab=row3}
C {lab_pin.sym} 200 21250 1 0 {name=l631 lab=vddd}
C {lab_pin.sym} 200 21350 3 0 {name=l632 lab=vss}
C {inverter.sym} 600 21300 0 0 {name=Xrow3_drive3}
C {lab_pin.sym} 520 21300 0 0 {name=l633 lab=row3_s2}
C {lab_pin.sym} 680 21300 0 1 {name=l634 lab=row3}
C {lab_pin.sym} 600 21250 1 0 {name=l635 lab=vddd}
C {lab_pin.sym} 600 21350 3 0 {name=l636 lab=vss}
C {aoi21.sym} 200 21600 0 0 {name=Xrow4_stage1}
C {lab_pin.sym} 120 21580 0 0 {name=l637 lab=d8_1}
C {lab_pin.sym} 120 21600 0 0 {name=l638 lab=d7_1}
C {lab_pin.sym} 120 21620 0 0 {name=l639 lab=vss}
C {lab_pin.sym} 280 21600 0 1 {name=l640 lab=row4_s1}
C {lab_pin.sym} 200 21530 1 0 {name=l641 lab=vddd}
C {lab_pin.sym} 200 21670 3 0 {name=l642 lab=vss}
C {aoi21.sym} 600 21600 0 0 {name=Xrow4_stage2}
C {lab_pin.sym} 520 21580 0 0 {name=l643 lab=d9_2}
C {lab_pin.sym} 520 21600 0 0 {name=l644 lab=row4_s1}
C {lab_pin.sym} 520 21620 0 0 {name=l645 lab=vss}
C {lab_pin.sym} 680 21600 0 1 {name=l646 lab=row4_s2}
C {lab_pin.sym} 600 21530 1 0 {name=l647 lab=vddd}
C {lab_pin.sym} 600 21670 3 0 {name=l648 lab=vss}
C {inverter.sym} 200 21900 0 0 {name=Xrow4_drive0}
C {lab_pin.sym} 120 21900 0 0 {name=l649 lab=row4_s2}
C {lab_pin.sym} 280 21900 0 1 {name=l650 lab=row4}
C {lab_pin.sym} 200 21850 1 0 {name=l651 lab=vddd}
C {lab_pin.sym} 200 21950 3 0 {name=l652 lab=vss}
C {inverter.sym} 600 21900 0 0 {name=Xrow4_drive1}
C {lab_pin.sym} 520 21900 0 0 {name=l653 lab=row4_s2}
C {lab_pin.sym} 680 21900 0 1 {name=l654 lab=row4}
C {lab_pin.sym} 600 21850 1 0 {name=l655 lab=vddd}
C {lab_pin.sym} 600 21950 3 0 {name=l656 lab=vss}
C {inverter.sym} 200 22200 0 0 {name=Xrow4_drive2}
C {lab_pin.sym} 120 22200 0 0 {name=l657 lab=row4_s2}
C {lab_pin.sym} 280 22200 0 1 {name=l658 lab=row4}
C {lab_pin.sym} 200 22150 1 0 {name=l659 lab=vddd}
C {lab_pin.sym} 200 22250 3 0 {name=l660 lab=vss}
C {inverter.sym} 600 22200 0 0 {name=Xrow4_drive3}
C {lab_pin.sym} 520 22200 0 0 {name=l661 lab=row4_s2}
C {lab_pin.sym} 680 22200 0 1 {name=l662 lab=row4}
C {lab_pin.sym} 600 22150 1 0 {name=l663 lab=vddd}
C {lab_pin.sym} 600 22250 3 0 {name=l664 lab=vss}
C {aoi21.sym} 200 22500 0 0 {name=Xrow5_stage1}
C {lab_pin.sym} 120 22480 0 0 {name=l665 lab=d8_1}
C {lab_pin.sym} 120 22500 0 0 {name=l666 lab=vddd}
C {lab_pin.sym} 120 22520 0 0 {name=l667 lab=vss}
C {lab_pin.sym} 280 22500 0 1 {name=l668 lab=row5_s1}
C {lab_pin.sym} 200 22430 1 0 {name=l669 lab=vddd}
C {lab_pin.sym} 200 22570 3 0 {name=l670 lab=vss}
C {aoi21.sym} 600 22500 0 0 {name=Xrow5_stage2}
C {lab_pin.sym} 520 22480 0 0 {name=l671 lab=d9_2}
C {lab_pin.sym} 520 22500 0 0 {name=l672 lab=row5_s1}
C {lab_pin.sym} 520 22520 0 0 {name=l673 lab=vss}
C {lab_pin.sym} 680 22500 0 1 {name=l674 lab=row5_s2}
C {lab_pin.sym} 600 22430 1 0 {name=l675 lab=vddd}
C {lab_pin.sym} 600 22570 3 0 {name=l676 lab=vss}
C {inverter.sym} 200 22800 0 0 {name=Xrow5_drive0}
C {lab_pin.sym} 120 22800 0 0 {name=l677 lab=row5_s2}
C {lab_pin.sym} 280 22800 0 1 {name=l678 lab=row5}
C {lab_pin.sym} 200 22750 1 0 {name=l679 lab=vddd}
C {lab_pin.sym} 200 22850 3 0 {name=l680 lab=vss}
C {inverter.sym} 600 22800 0 0 {name=Xrow5_drive1}
C {lab_pin.sym} 520 22800 0 0 {name=l681 lab=row5_s2}
C {lab_pin.sym} 680 22800 0 1 {name=l682 lab=row5}
C {lab_pin.sym} 600 22750 1 0 {name=l683 lab=vddd}
C {lab_pin.sym} 600 22850 3 0 {name=l684 lab=vss}
C {inverter.sym} 200 23100 0 0 {name=Xrow5_drive2}
C {lab_pin.sym} 120 23100 0 0 {name=l685 lab=row5_s2}
C {lab_pin.sym} 280 23100 0 1 {name=l686 lab=row5}
C {lab_pin.sym} 200 23050 1 0 {name=l687 lab=vddd}
C {lab_pin.sym} 200 23150 3 0 {name=l688 lab=vss}
C {inverter.sym} 600 23100 0 0 {name=Xrow5_drive3}
C {lab_pin.sym} 520 23100 0 0 {name=l689 lab=row5_s2}
C {lab_pin.sym} 680 23100 0 1 {name=l690 lab=row5}
C {lab_pin.sym} 600 23050 1 0 {name=l691 lab=vddd}
C {lab_pin.sym} 600 23150 3 0 {name=l692 lab=vss}
C {aoi21.sym} 200 23400 0 0 {name=Xrow6_stage1}
C {lab_pin.sym} 120 23380 0 0 {name=l693 lab=d8_1}
C {lab_pin.sym} 120 23400 0 0 {name=l694 lab=vddd}
C {lab_pin.sym} 120 23420 0 0 {name=l695 lab=d7_1}
C {lab_pin.sym} 280 23400 0 1 {name=l696 lab=row6_s1}
C {lab_pin.sym} 200 23330 1 0 {name=l697 lab=vddd}
C {lab_pin.sym} 200 23470 3 0 {name=l698 lab=vss}
C {aoi21.sym} 600 23400 0 0 {name=Xrow6_stage2}
C {lab_pin.sym} 520 23380 0 0 {name=l699 lab=d9_2}
C {lab_pin.sym} 520 23400 0 0 {name=l700 lab=row6_s1}
C {lab_pin.sym} 520 23420 0 0 {name=l701 lab=vss}
C {lab_pin.sym} 680 23400 0 1 {name=l702 lab=row6_s2}
C {lab_pin.sym} 600 23330 1 0 {name=l703 lab=vddd}
C {lab_pin.sym} 600 23470 3 0 {name=l704 lab=vss}
C {inverter.sym} 200 23700 0 0 {name=Xrow6_drive0}
C {lab_pin.sym} 120 23700 0 0 {name=l705 lab=row6_s2}
C {lab_pin.sym} 280 23700 0 1 {name=l706 lab=row6}
C {lab_pin.sym} 200 23650 1 0 {name=l707 lab=vddd}
C {lab_pin.sym} 200 23750 3 0 {name=l708 lab=vss}
C {inverter.sym} 600 23700 0 0 {name=Xrow6_drive1}
C {lab_pin.sym} 520 23700 0 0 {name=l709 lab=row6_s2}
C {lab_pin.sym} 680 23700 0 1 {name=l710 lab=row6}
C {lab_pin.sym} 600 23650 1 0 {name=l711 lab=vddd}
C {lab_pin.sym} 600 23750 3 0 {name=l712 lab=vss}
C {inverter.sym} 200 24000 0 0 {name=Xrow6_drive2}
C {lab_pin.sym} 120 24000 0 0 {name=l713 lab=row6_s2}
C {lab_pin.sym} 280 24000 0 1 {name=l714 lab=row6}
C {lab_pin.sym} 200 23950 1 0 {name=l715 lab=vddd}
C {lab_pin.sym} 200 24050 3 0 {name=l716 lab=vss}
C {inverter.sym} 600 24000 0 0 {name=Xrow6_drive3}
C {lab_pin.sym} 520 24000 0 0 {name=l717 lab=row6_s2}
C {lab_pin.sym} 680 24000 0 1 {name=l718 lab=row6}
C {lab_pin.sym} 600 23950 1 0 {name=l719 lab=vddd}
C {lab_pin.sym} 600 24050 3 0 {name=l720 lab=vss}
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
C {opin.sym} 840 -140 0 0 {name=p12 lab=row0}
C {opin.sym} 840 -100 0 0 {name=p13 lab=row1}
C {opin.sym} 840 -60 0 0 {name=p14 lab=row2}
C {opin.sym} 840 -20 0 0 {name=p15 lab=row3}
C {opin.sym} 840 20 0 0 {name=p16 lab=row4}
C {opin.sym} 840 60 0 0 {name=p17 lab=row5}
C {opin.sym} 840 100 0 0 {name=p18 lab=row6}
C {opin.sym} 840 140 0 0 {name=p19 lab=col0}
C {opin.sym} 840 180 0 0 {name=p20 lab=col1}
C {opin.sym} 840 220 0 0 {name=p21 lab=col2}
C {opin.sym} 840 260 0 0 {name=p22 lab=col3}
C {opin.sym} 840 300 0 0 {name=p23 lab=col4}
C {opin.sym} 840 340 0 0 {name=p24 lab=col5}
C {opin.sym} 840 380 0 0 {name=p25 lab=col6}
C {opin.sym} 840 420 0 0 {name=p26 lab=bit0}
C {opin.sym} 840 460 0 0 {name=p27 lab=bit1}
C {opin.sym} 840 500 0 0 {name=p28 lab=bit2}
C {opin.sym} 840 540 0 0 {name=p29 lab=bit3}
C {opin.sym} 840 580 0 0 {name=p30 lab=clk0}
C {opin.sym} 840 620 0 0 {name=p31 lab=clk1}
C {opin.sym} 840 660 0 0 {name=p32 lab=clk2}
C {opin.sym} 840 700 0 0 {name=p33 lab=clk3}
C {opin.sym} 840 740 0 0 {name=p34 lab=clk4}
C {opin.sym} 840 780 0 0 {name=p35 lab=clk5}
C {opin.sym} 840 820 0 0 {name=p36 lab=clk6}
C {opin.sym} 840 860 0 0 {name=p37 lab=clk7}
C {opin.sym} 840 900 0 0 {name=p38 lab=clkb}
C {iopin.sym} 840 940 0 0 {name=p39 lab=vddd}
C {iopin.sym} 840 980 0 0 {name=p40 lab=vss}
