v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 11540.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {inverter.sym} 200 0 0 0 {name=Xinverter_0}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=a_0}
C {lab_pin.sym} 280 0 0 1 {name=l2 lab=y_0}
C {lab_pin.sym} 200 -50 1 0 {name=l3 lab=vddd}
C {lab_pin.sym} 200 50 3 0 {name=l4 lab=vss}
C {inverter.sym} 600 0 0 0 {name=Xinverter_1}
C {lab_pin.sym} 520 0 0 0 {name=l5 lab=a_1}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=y_1}
C {lab_pin.sym} 600 -50 1 0 {name=l7 lab=vddd}
C {lab_pin.sym} 600 50 3 0 {name=l8 lab=vss}
C {inverter.sym} 200 280 0 0 {name=Xinverter_2}
C {lab_pin.sym} 120 280 0 0 {name=l9 lab=a_2}
C {lab_pin.sym} 280 280 0 1 {name=l10 lab=y_2}
C {lab_pin.sym} 200 230 1 0 {name=l11 lab=vddd}
C {lab_pin.sym} 200 330 3 0 {name=l12 lab=vss}
C {inverter.sym} 600 280 0 0 {name=Xinverter_3}
C {lab_pin.sym} 520 280 0 0 {name=l13 lab=a_3}
C {lab_pin.sym} 680 280 0 1 {name=l14 lab=y_3}
C {lab_pin.sym} 600 230 1 0 {name=l15 lab=vddd}
C {lab_pin.sym} 600 330 3 0 {name=l16 lab=vss}
C {nand2.sym} 200 560 0 0 {name=Xnand2_4}
C {lab_pin.sym} 120 550 0 0 {name=l17 lab=a_4}
C {lab_pin.sym} 120 570 0 0 {name=l18 lab=b_4}
C {lab_pin.sym} 280 560 0 1 {name=l19 lab=y_4}
C {lab_pin.sym} 200 500 1 0 {name=l20 lab=vddd}
C {lab_pin.sym} 200 620 3 0 {name=l21 lab=vss}
C {inverter.sym} 600 560 0 0 {name=Xinverter_5}
C {lab_pin.sym} 520 560 0 0 {name=l22 lab=a_5}
C {lab_pin.sym} 680 560 0 1 {name=l23 lab=y_5}
C {lab_pin.sym} 600 510 1 0 {name=l24 lab=vddd}
C {lab_pin.sym} 600 610 3 0 {name=l25 lab=vss}
C {nand2.sym} 200 840 0 0 {name=Xnand2_6}
C {lab_pin.sym} 120 830 0 0 {name=l26 lab=a_6}
C {lab_pin.sym} 120 850 0 0 {name=l27 lab=b_6}
C {lab_pin.sym} 280 840 0 1 {name=l28 lab=y_6}
C {lab_pin.sym} 200 780 1 0 {name=l29 lab=vddd}
C {lab_pin.sym} 200 900 3 0 {name=l30 lab=vss}
C {inverter.sym} 600 840 0 0 {name=Xinverter_7}
C {lab_pin.sym} 520 840 0 0 {name=l31 lab=a_7}
C {lab_pin.sym} 680 840 0 1 {name=l32 lab=y_7}
C {lab_pin.sym} 600 790 1 0 {name=l33 lab=vddd}
C {lab_pin.sym} 600 890 3 0 {name=l34 lab=vss}
C {nor2.sym} 200 1120 0 0 {name=Xnor2_8}
C {lab_pin.sym} 120 1110 0 0 {name=l35 lab=a_8}
C {lab_pin.sym} 120 1130 0 0 {name=l36 lab=b_8}
C {lab_pin.sym} 280 1120 0 1 {name=l37 lab=y_8}
C {lab_pin.sym} 200 1060 1 0 {name=l38 lab=vddd}
C {lab_pin.sym} 200 1180 3 0 {name=l39 lab=vss}
C {inverter.sym} 600 1120 0 0 {name=Xinverter_9}
C {lab_pin.sym} 520 1120 0 0 {name=l40 lab=a_9}
C {lab_pin.sym} 680 1120 0 1 {name=l41 lab=y_9}
C {lab_pin.sym} 600 1070 1 0 {name=l42 lab=vddd}
C {lab_pin.sym} 600 1170 3 0 {name=l43 lab=vss}
C {nor2.sym} 200 1400 0 0 {name=Xnor2_10}
C {lab_pin.sym} 120 1390 0 0 {name=l44 lab=a_10}
C {lab_pin.sym} 120 1410 0 0 {name=l45 lab=b_10}
C {lab_pin.sym} 280 1400 0 1 {name=l46 lab=y_10}
C {lab_pin.sym} 200 1340 1 0 {name=l47 lab=vddd}
C {lab_pin.sym} 200 1460 3 0 {name=l48 lab=vss}
C {inverter.sym} 600 1400 0 0 {name=Xinverter_11}
C {lab_pin.sym} 520 1400 0 0 {name=l49 lab=a_11}
C {lab_pin.sym} 680 1400 0 1 {name=l50 lab=y_11}
C {lab_pin.sym} 600 1350 1 0 {name=l51 lab=vddd}
C {lab_pin.sym} 600 1450 3 0 {name=l52 lab=vss}
C {latch.sym} 200 1680 0 0 {name=Xlatch_12}
C {lab_pin.sym} 120 1670 0 0 {name=l53 lab=d_12}
C {lab_pin.sym} 120 1690 0 0 {name=l54 lab=clk_12}
C {lab_pin.sym} 280 1670 0 1 {name=l55 lab=q_12}
C {lab_pin.sym} 280 1690 0 1 {name=l56 lab=qn_12}
C {lab_pin.sym} 200 1620 1 0 {name=l57 lab=vddd}
C {lab_pin.sym} 200 1740 3 0 {name=l58 lab=vss}
C {inverter.sym} 600 1680 0 0 {name=Xinverter_13}
C {lab_pin.sym} 520 1680 0 0 {name=l59 lab=a_13}
C {lab_pin.sym} 680 1680 0 1 {name=l60 lab=y_13}
C {lab_pin.sym} 600 1630 1 0 {name=l61 lab=vddd}
C {lab_pin.sym} 600 1730 3 0 {name=l62 lab=vss}
C {latch.sym} 200 1960 0 0 {name=Xlatch_14}
C {lab_pin.sym} 120 1950 0 0 {name=l63 lab=d_14}
C {lab_pin.sym} 120 1970 0 0 {name=l64 lab=clk_14}
C {lab_pin.sym} 280 1950 0 1 {name=l65 lab=q_14}
C {lab_pin.sym} 280 1970 0 1 {name=l66 lab=qn_14}
C {lab_pin.sym} 200 1900 1 0 {name=l67 lab=vddd}
C {lab_pin.sym} 200 2020 3 0 {name=l68 lab=vss}
C {inverter.sym} 600 1960 0 0 {name=Xinverter_15}
C {lab_pin.sym} 520 1960 0 0 {name=l69 lab=a_15}
C {lab_pin.sym} 680 1960 0 1 {name=l70 lab=y_15}
C {lab_pin.sym} 600 1910 1 0 {name=l71 lab=vddd}
C {lab_pin.sym} 600 2010 3 0 {name=l72 lab=vss}
C {inverter.sym} 200 2240 0 0 {name=Xinverter_16}
C {lab_pin.sym} 120 2240 0 0 {name=l73 lab=a_16}
C {lab_pin.sym} 280 2240 0 1 {name=l74 lab=y_16}
C {lab_pin.sym} 200 2190 1 0 {name=l75 lab=vddd}
C {lab_pin.sym} 200 2290 3 0 {name=l76 lab=vss}
C {nand2.sym} 600 2240 0 0 {name=Xnand2_17}
C {lab_pin.sym} 520 2230 0 0 {name=l77 lab=a_17}
C {lab_pin.sym} 520 2250 0 0 {name=l78 lab=b_17}
C {lab_pin.sym} 680 2240 0 1 {name=l79 lab=y_17}
C {lab_pin.sym} 600 2180 1 0 {name=l80 lab=vddd}
C {lab_pin.sym} 600 2300 3 0 {name=l81 lab=vss}
C {inverter.sym} 200 2520 0 0 {name=Xinverter_18}
C {lab_pin.sym} 120 2520 0 0 {name=l82 lab=a_18}
C {lab_pin.sym} 280 2520 0 1 {name=l83 lab=y_18}
C {lab_pin.sym} 200 2470 1 0 {name=l84 lab=vddd}
C {lab_pin.sym} 200 2570 3 0 {name=l85 lab=vss}
C {nand2.sym} 600 2520 0 0 {name=Xnand2_19}
C {lab_pin.sym} 520 2510 0 0 {name=l86 lab=a_19}
C {lab_pin.sym} 520 2530 0 0 {name=l87 lab=b_19}
C {lab_pin.sym} 680 2520 0 1 {name=l88 lab=y_19}
C {lab_pin.sym} 600 2460 1 0 {name=l89 lab=vddd}
C {lab_pin.sym} 600 2580 3 0 {name=l90 lab=vss}
C {inverter.sym} 200 2800 0 0 {name=Xinverter_20}
C {lab_pin.sym} 120 2800 0 0 {name=l91 lab=a_20}
C {lab_pin.sym} 280 2800 0 1 {name=l92 lab=y_20}
C {lab_pin.sym} 200 2750 1 0 {name=l93 lab=vddd}
C {lab_pin.sym} 200 2850 3 0 {name=l94 lab=vss}
C {nor2.sym} 600 2800 0 0 {name=Xnor2_21}
C {lab_pin.sym} 520 2790 0 0 {name=l95 lab=a_21}
C {lab_pin.sym} 520 2810 0 0 {name=l96 lab=b_21}
C {lab_pin.sym} 680 2800 0 1 {name=l97 lab=y_21}
C {lab_pin.sym} 600 2740 1 0 {name=l98 lab=vddd}
C {lab_pin.sym} 600 2860 3 0 {name=l99 lab=vss}
C {inverter.sym} 200 3080 0 0 {name=Xinverter_22}
C {lab_pin.sym} 120 3080 0 0 {name=l100 lab=a_22}
C {lab_pin.sym} 280 3080 0 1 {name=l101 lab=y_22}
C {lab_pin.sym} 200 3030 1 0 {name=l102 lab=vddd}
C {lab_pin.sym} 200 3130 3 0 {name=l103 lab=vss}
C {nor2.sym} 600 3080 0 0 {name=Xnor2_23}
C {lab_pin.sym} 520 3070 0 0 {name=l104 lab=a_23}
C {lab_pin.sym} 520 3090 0 0 {name=l105 lab=b_23}
C {lab_pin.sym} 680 3080 0 1 {name=l106 lab=y_23}
C {lab_pin.sym} 600 3020 1 0 {name=l107 lab=vddd}
C {lab_pin.sym} 600 3140 3 0 {name=l108 lab=vss}
C {inverter.sym} 200 3360 0 0 {name=Xinverter_24}
C {lab_pin.sym} 120 3360 0 0 {name=l109 lab=a_24}
C {lab_pin.sym} 280 3360 0 1 {name=l110 lab=y_24}
C {lab_pin.sym} 200 3310 1 0 {name=l111 lab=vddd}
C {lab_pin.sym} 200 3410 3 0 {name=l112 lab=vss}
C {latch.sym} 600 3360 0 0 {name=Xlatch_25}
C {lab_pin.sym} 520 3350 0 0 {name=l113 lab=d_25}
C {lab_pin.sym} 520 3370 0 0 {name=l114 lab=clk_25}
C {lab_pin.sym} 680 3350 0 1 {name=l115 lab=q_25}
C {lab_pin.sym} 680 3370 0 1 {name=l116 lab=qn_25}
C {lab_pin.sym} 600 3300 1 0 {name=l117 lab=vddd}
C {lab_pin.sym} 600 3420 3 0 {name=l118 lab=vss}
C {inverter.sym} 200 3640 0 0 {name=Xinverter_26}
C {lab_pin.sym} 120 3640 0 0 {name=l119 lab=a_26}
C {lab_pin.sym} 280 3640 0 1 {name=l120 lab=y_26}
C {lab_pin.sym} 200 3590 1 0 {name=l121 lab=vddd}
C {lab_pin.sym} 200 3690 3 0 {name=l122 lab=vss}
C {latch.sym} 600 3640 0 0 {name=Xlatch_27}
C {lab_pin.sym} 520 3630 0 0 {name=l123 lab=d_27}
C {lab_pin.sym} 520 3650 0 0 {name=l124 lab=clk_27}
C {lab_pin.sym} 680 3630 0 1 {name=l125 lab=q_27}
C {lab_pin.sym} 680 3650 0 1 {name=l126 lab=qn_27}
C {lab_pin.sym} 600 3580 1 0 {name=l127 lab=vddd}
C {lab_pin.sym} 600 3700 3 0 {name=l128 lab=vss}
C {nand2.sym} 200 3920 0 0 {name=Xnand2_28}
C {lab_pin.sym} 120 3910 0 0 {name=l129 lab=a_28}
C {lab_pin.sym} 120 3930 0 0 {name=l130 lab=b_28}
C {lab_pin.sym} 280 3920 0 1 {name=l131 lab=y_28}
C {lab_pin.sym} 200 3860 1 0 {name=l132 lab=vddd}
C {lab_pin.sym} 200 3980 3 0 {name=l133 lab=vss}
C {nand2.sym} 600 3920 0 0 {name=Xnand2_29}
C {lab_pin.sym} 520 3910 0 0 {name=l134 lab=a_29}
C {lab_pin.sym} 520 3930 0 0 {name=l135 lab=b_29}
C {lab_pin.sym} 680 3920 0 1 {name=l136 lab=y_29}
C {lab_pin.sym} 600 3860 1 0 {name=l137 lab=vddd}
C {lab_pin.sym} 600 3980 3 0 {name=l138 lab=vss}
C {nand2.sym} 200 4200 0 0 {name=Xnand2_30}
C {lab_pin.sym} 120 4190 0 0 {name=l139 lab=a_30}
C {lab_pin.sym} 120 4210 0 0 {name=l140 lab=b_30}
C {lab_pin.sym} 280 4200 0 1 {name=l141 lab=y_30}
C {lab_pin.sym} 200 4140 1 0 {name=l142 lab=vddd}
C {lab_pin.sym} 200 4260 3 0 {name=l143 lab=vss}
C {nand2.sym} 600 4200 0 0 {name=Xnand2_31}
C {lab_pin.sym} 520 4190 0 0 {name=l144 lab=a_31}
C {lab_pin.sym} 520 4210 0 0 {name=l145 lab=b_31}
C {lab_pin.sym} 680 4200 0 1 {name=l146 lab=y_31}
C {lab_pin.sym} 600 4140 1 0 {name=l147 lab=vddd}
C {lab_pin.sym} 600 4260 3 0 {name=l148 lab=vss}
C {nor2.sym} 200 4480 0 0 {name=Xnor2_32}
C {lab_pin.sym} 120 4470 0 0 {name=l149 lab=a_32}
C {lab_pin.sym} 120 4490 0 0 {name=l150 lab=b_32}
C {lab_pin.sym} 280 4480 0 1 {name=l151 lab=y_32}
C {lab_pin.sym} 200 4420 1 0 {name=l152 lab=vddd}
C {lab_pin.sym} 200 4540 3 0 {name=l153 lab=vss}
C {nand2.sym} 600 4480 0 0 {name=Xnand2_33}
C {lab_pin.sym} 520 4470 0 0 {name=l154 lab=a_33}
C {lab_pin.sym} 520 4490 0 0 {name=l155 lab=b_33}
C {lab_pin.sym} 680 4480 0 1 {name=l156 lab=y_33}
C {lab_pin.sym} 600 4420 1 0 {name=l157 lab=vddd}
C {lab_pin.sym} 600 4540 3 0 {name=l158 lab=vss}
C {nor2.sym} 200 4760 0 0 {name=Xnor2_34}
C {lab_pin.sym} 120 4750 0 0 {name=l159 lab=a_34}
C {lab_pin.sym} 120 4770 0 0 {name=l160 lab=b_34}
C {lab_pin.sym} 280 4760 0 1 {name=l161 lab=y_34}
C {lab_pin.sym} 200 4700 1 0 {name=l162 lab=vddd}
C {lab_pin.sym} 200 4820 3 0 {name=l163 lab=vss}
C {nand2.sym} 600 4760 0 0 {name=Xnand2_35}
C {lab_pin.sym} 520 4750 0 0 {name=l164 lab=a_35}
C {lab_pin.sym} 520 4770 0 0 {name=l165 lab=b_35}
C {lab_pin.sym} 680 4760 0 1 {name=l166 lab=y_35}
C {lab_pin.sym} 600 4700 1 0 {name=l167 lab=vddd}
C {lab_pin.sym} 600 4820 3 0 {name=l168 lab=vss}
C {latch.sym} 200 5040 0 0 {name=Xlatch_36}
C {lab_pin.sym} 120 5030 0 0 {name=l169 lab=d_36}
C {lab_pin.sym} 120 5050 0 0 {name=l170 lab=clk_36}
C {lab_pin.sym} 280 5030 0 1 {name=l171 lab=q_36}
C {lab_pin.sym} 280 5050 0 1 {name=l172 lab=qn_36}
C {lab_pin.sym} 200 4980 1 0 {name=l173 lab=vddd}
C {lab_pin.sym} 200 5100 3 0 {name=l174 lab=vss}
C {nand2.sym} 600 5040 0 0 {name=Xnand2_37}
C {lab_pin.sym} 520 5030 0 0 {name=l175 lab=a_37}
C {lab_pin.sym} 520 5050 0 0 {name=l176 lab=b_37}
C {lab_pin.sym} 680 5040 0 1 {name=l177 lab=y_37}
C {lab_pin.sym} 600 4980 1 0 {name=l178 lab=vddd}
C {lab_pin.sym} 600 5100 3 0 {name=l179 lab=vss}
C {latch.sym} 200 5320 0 0 {name=Xlatch_38}
C {lab_pin.sym} 120 5310 0 0 {name=l180 lab=d_38}
C {lab_pin.sym} 120 5330 0 0 {name=l181 lab=clk_38}
C {lab_pin.sym} 280 5310 0 1 {name=l182 lab=q_38}
C {lab_pin.sym} 280 5330 0 1 {name=l183 lab=qn_38}
C {lab_pin.sym} 200 5260 1 0 {name=l184 lab=vddd}
C {lab_pin.sym} 200 5380 3 0 {name=l185 lab=vss}
C {nand2.sym} 600 5320 0 0 {name=Xnand2_39}
C {lab_pin.sym} 520 5310 0 0 {name=l186 lab=a_39}
C {lab_pin.sym} 520 5330 0 0 {name=l187 lab=b_39}
C {lab_pin.sym} 680 5320 0 1 {name=l188 lab=y_39}
C {lab_pin.sym} 600 5260 1 0 {name=l189 lab=vddd}
C {lab_pin.sym} 600 5380 3 0 {name=l190 lab=vss}
C {nand2.sym} 200 5600 0 0 {name=Xnand2_40}
C {lab_pin.sym} 120 5590 0 0 {name=l191 lab=a_40}
C {lab_pin.sym} 120 5610 0 0 {name=l192 lab=b_40}
C {lab_pin.sym} 280 5600 0 1 {name=l193 lab=y_40}
C {lab_pin.sym} 200 5540 1 0 {name=l194 lab=vddd}
C {lab_pin.sym} 200 5660 3 0 {name=l195 lab=vss}
C {nor2.sym} 600 5600 0 0 {name=Xnor2_41}
C {lab_pin.sym} 520 5590 0 0 {name=l196 lab=a_41}
C {lab_pin.sym} 520 5610 0 0 {name=l197 lab=b_41}
C {lab_pin.sym} 680 5600 0 1 {name=l198 lab=y_41}
C {lab_pin.sym} 600 5540 1 0 {name=l199 lab=vddd}
C {lab_pin.sym} 600 5660 3 0 {name=l200 lab=vss}
C {nand2.sym} 200 5880 0 0 {name=Xnand2_42}
C {lab_pin.sym} 120 5870 0 0 {name=l201 lab=a_42}
C {lab_pin.sym} 120 5890 0 0 {name=l202 lab=b_42}
C {lab_pin.sym} 280 5880 0 1 {name=l203 lab=y_42}
C {lab_pin.sym} 200 5820 1 0 {name=l204 lab=vddd}
C {lab_pin.sym} 200 5940 3 0 {name=l205 lab=vss}
C {nor2.sym} 600 5880 0 0 {name=Xnor2_43}
C {lab_pin.sym} 520 5870 0 0 {name=l206 lab=a_43}
C {lab_pin.sym} 520 5890 0 0 {name=l207 lab=b_43}
C {lab_pin.sym} 680 5880 0 1 {name=l208 lab=y_43}
C {lab_pin.sym} 600 5820 1 0 {name=l209 lab=vddd}
C {lab_pin.sym} 600 5940 3 0 {name=l210 lab=vss}
C {nand2.sym} 200 6160 0 0 {name=Xnand2_44}
C {lab_pin.sym} 120 6150 0 0 {name=l211 lab=a_44}
C {lab_pin.sym} 120 6170 0 0 {name=l212 lab=b_44}
C {lab_pin.sym} 280 6160 0 1 {name=l213 lab=y_44}
C {lab_pin.sym} 200 6100 1 0 {name=l214 lab=vddd}
C {lab_pin.sym} 200 6220 3 0 {name=l215 lab=vss}
C {latch.sym} 600 6160 0 0 {name=Xlatch_45}
C {lab_pin.sym} 520 6150 0 0 {name=l216 lab=d_45}
C {lab_pin.sym} 520 6170 0 0 {name=l217 lab=clk_45}
C {lab_pin.sym} 680 6150 0 1 {name=l218 lab=q_45}
C {lab_pin.sym} 680 6170 0 1 {name=l219 lab=qn_45}
C {lab_pin.sym} 600 6100 1 0 {name=l220 lab=vddd}
C {lab_pin.sym} 600 6220 3 0 {name=l221 lab=vss}
C {nand2.sym} 200 6440 0 0 {name=Xnand2_46}
C {lab_pin.sym} 120 6430 0 0 {name=l222 lab=a_46}
C {lab_pin.sym} 120 6450 0 0 {name=l223 lab=b_46}
C {lab_pin.sym} 280 6440 0 1 {name=l224 lab=y_46}
C {lab_pin.sym} 200 6380 1 0 {name=l225 lab=vddd}
C {lab_pin.sym} 200 6500 3 0 {name=l226 lab=vss}
C {latch.sym} 600 6440 0 0 {name=Xlatch_47}
C {lab_pin.sym} 520 6430 0 0 {name=l227 lab=d_47}
C {lab_pin.sym} 520 6450 0 0 {name=l228 lab=clk_47}
C {lab_pin.sym} 680 6430 0 1 {name=l229 lab=q_47}
C {lab_pin.sym} 680 6450 0 1 {name=l230 lab=qn_47}
C {lab_pin.sym} 600 6380 1 0 {name=l231 lab=vddd}
C {lab_pin.sym} 600 6500 3 0 {name=l232 lab=vss}
C {nor2.sym} 200 6720 0 0 {name=Xnor2_48}
C {lab_pin.sym} 120 6710 0 0 {name=l233 lab=a_48}
C {lab_pin.sym} 120 6730 0 0 {name=l234 lab=b_48}
C {lab_pin.sym} 280 6720 0 1 {name=l235 lab=y_48}
C {lab_pin.sym} 200 6660 1 0 {name=l236 lab=vddd}
C {lab_pin.sym} 200 6780 3 0 {name=l237 lab=vss}
C {nor2.sym} 600 6720 0 0 {name=Xnor2_49}
C {lab_pin.sym} 520 6710 0 0 {name=l238 lab=a_49}
C {lab_pin.sym} 520 6730 0 0 {name=l239 lab=b_49}
C {lab_pin.sym} 680 6720 0 1 {name=l240 lab=y_49}
C {lab_pin.sym} 600 6660 1 0 {name=l241 lab=vddd}
C {lab_pin.sym} 600 6780 3 0 {name=l242 lab=vss}
C {nor2.sym} 200 7000 0 0 {name=Xnor2_50}
C {lab_pin.sym} 120 6990 0 0 {name=l243 lab=a_50}
C {lab_pin.sym} 120 7010 0 0 {name=l244 lab=b_50}
C {lab_pin.sym} 280 7000 0 1 {name=l245 lab=y_50}
C {lab_pin.sym} 200 6940 1 0 {name=l246 lab=vddd}
C {lab_pin.sym} 200 7060 3 0 {name=l247 lab=vss}
C {nor2.sym} 600 7000 0 0 {name=Xnor2_51}
C {lab_pin.sym} 520 6990 0 0 {name=l248 lab=a_51}
C {lab_pin.sym} 520 7010 0 0 {name=l249 lab=b_51}
C {lab_pin.sym} 680 7000 0 1 {name=l250 lab=y_51}
C {lab_pin.sym} 600 6940 1 0 {name=l251 lab=vddd}
C {lab_pin.sym} 600 7060 3 0 {name=l252 lab=vss}
C {latch.sym} 200 7280 0 0 {name=Xlatch_52}
C {lab_pin.sym} 120 7270 0 0 {name=l253 lab=d_52}
C {lab_pin.sym} 120 7290 0 0 {name=l254 lab=clk_52}
C {lab_pin.sym} 280 7270 0 1 {name=l255 lab=q_52}
C {lab_pin.sym} 280 7290 0 1 {name=l256 lab=qn_52}
C {lab_pin.sym} 200 7220 1 0 {name=l257 lab=vddd}
C {lab_pin.sym} 200 7340 3 0 {name=l258 lab=vss}
C {nor2.sym} 600 7280 0 0 {name=Xnor2_53}
C {lab_pin.sym} 520 7270 0 0 {name=l259 lab=a_53}
C {lab_pin.sym} 520 7290 0 0 {name=l260 lab=b_53}
C {lab_pin.sym} 680 7280 0 1 {name=l261 lab=y_53}
C {lab_pin.sym} 600 7220 1 0 {name=l262 lab=vddd}
C {lab_pin.sym} 600 7340 3 0 {name=l263 lab=vss}
C {latch.sym} 200 7560 0 0 {name=Xlatch_54}
C {lab_pin.sym} 120 7550 0 0 {name=l264 lab=d_54}
C {lab_pin.sym} 120 7570 0 0 {name=l265 lab=clk_54}
C {lab_pin.sym} 280 7550 0 1 {name=l266 lab=q_54}
C {lab_pin.sym} 280 7570 0 1 {name=l267 lab=qn_54}
C {lab_pin.sym} 200 7500 1 0 {name=l268 lab=vddd}
C {lab_pin.sym} 200 7620 3 0 {name=l269 lab=vss}
C {nor2.sym} 600 7560 0 0 {name=Xnor2_55}
C {lab_pin.sym} 520 7550 0 0 {name=l270 lab=a_55}
C {lab_pin.sym} 520 7570 0 0 {name=l271 lab=b_55}
C {lab_pin.sym} 680 7560 0 1 {name=l272 lab=y_55}
C {lab_pin.sym} 600 7500 1 0 {name=l273 lab=vddd}
C {lab_pin.sym} 600 7620 3 0 {name=l274 lab=vss}
C {nor2.sym} 200 7840 0 0 {name=Xnor2_56}
C {lab_pin.sym} 120 7830 0 0 {name=l275 lab=a_56}
C {lab_pin.sym} 120 7850 0 0 {name=l276 lab=b_56}
C {lab_pin.sym} 280 7840 0 1 {name=l277 lab=y_56}
C {lab_pin.sym} 200 7780 1 0 {name=l278 lab=vddd}
C {lab_pin.sym} 200 7900 3 0 {name=l279 lab=vss}
C {latch.sym} 600 7840 0 0 {name=Xlatch_57}
C {lab_pin.sym} 520 7830 0 0 {name=l280 lab=d_57}
C {lab_pin.sym} 520 7850 0 0 {name=l281 lab=clk_57}
C {lab_pin.sym} 680 7830 0 1 {name=l282 lab=q_57}
C {lab_pin.sym} 680 7850 0 1 {name=l283 lab=qn_57}
C {lab_pin.sym} 600 7780 1 0 {name=l284 lab=vddd}
C {lab_pin.sym} 600 7900 3 0 {name=l285 lab=vss}
C {nor2.sym} 200 8120 0 0 {name=Xnor2_58}
C {lab_pin.sym} 120 8110 0 0 {name=l286 lab=a_58}
C {lab_pin.sym} 120 8130 0 0 {name=l287 lab=b_58}
C {lab_pin.sym} 280 8120 0 1 {name=l288 lab=y_58}
C {lab_pin.sym} 200 8060 1 0 {name=l289 lab=vddd}
C {lab_pin.sym} 200 8180 3 0 {name=l290 lab=vss}
C {latch.sym} 600 8120 0 0 {name=Xlatch_59}
C {lab_pin.sym} 520 8110 0 0 {name=l291 lab=d_59}
C {lab_pin.sym} 520 8130 0 0 {name=l292 lab=clk_59}
C {lab_pin.sym} 680 8110 0 1 {name=l293 lab=q_59}
C {lab_pin.sym} 680 8130 0 1 {name=l294 lab=qn_59}
C {lab_pin.sym} 600 8060 1 0 {name=l295 lab=vddd}
C {lab_pin.sym} 600 8180 3 0 {name=l296 lab=vss}
C {latch.sym} 200 8400 0 0 {name=Xlatch_60}
C {lab_pin.sym} 120 8390 0 0 {name=l297 lab=d_60}
C {lab_pin.sym} 120 8410 0 0 {name=l298 lab=clk_60}
C {lab_pin.sym} 280 8390 0 1 {name=l299 lab=q_60}
C {lab_pin.sym} 280 8410 0 1 {name=l300 lab=qn_60}
C {lab_pin.sym} 200 8340 1 0 {name=l301 lab=vddd}
C {lab_pin.sym} 200 8460 3 0 {name=l302 lab=vss}
C {latch.sym} 600 8400 0 0 {name=Xlatch_61}
C {lab_pin.sym} 520 8390 0 0 {name=l303 lab=d_61}
C {lab_pin.sym} 520 8410 0 0 {name=l304 lab=clk_61}
C {lab_pin.sym} 680 8390 0 1 {name=l305 lab=q_61}
C {lab_pin.sym} 680 8410 0 1 {name=l306 lab=qn_61}
C {lab_pin.sym} 600 8340 1 0 {name=l307 lab=vddd}
C {lab_pin.sym} 600 8460 3 0 {name=l308 lab=vss}
C {latch.sym} 200 8680 0 0 {name=Xlatch_62}
C {lab_pin.sym} 120 8670 0 0 {name=l309 lab=d_62}
C {lab_pin.sym} 120 8690 0 0 {name=l310 lab=clk_62}
C {lab_pin.sym} 280 8670 0 1 {name=l311 lab=q_62}
C {lab_pin.sym} 280 8690 0 1 {name=l312 lab=qn_62}
C {lab_pin.sym} 200 8620 1 0 {name=l313 lab=vddd}
C {lab_pin.sym} 200 8740 3 0 {name=l314 lab=vss}
C {latch.sym} 600 8680 0 0 {name=Xlatch_63}
C {lab_pin.sym} 520 8670 0 0 {name=l315 lab=d_63}
C {lab_pin.sym} 520 8690 0 0 {name=l316 lab=clk_63}
C {lab_pin.sym} 680 8670 0 1 {name=l317 lab=q_63}
C {lab_pin.sym} 680 8690 0 1 {name=l318 lab=qn_63}
C {lab_pin.sym} 600 8620 1 0 {name=l319 lab=vddd}
C {lab_pin.sym} 600 8740 3 0 {name=l320 lab=vss}
C {inverter.sym} 200 8960 0 0 {name=Xinverter_64}
C {lab_pin.sym} 120 8960 0 0 {name=l321 lab=a_64}
C {lab_pin.sym} 280 8960 0 1 {name=l322 lab=y_64}
C {lab_pin.sym} 200 8910 1 0 {name=l323 lab=vddd}
C {lab_pin.sym} 200 9010 3 0 {name=l324 lab=vss}
C {inverter.sym} 600 8960 0 0 {name=Xinverter_65}
C {lab_pin.sym} 520 8960 0 0 {name=l325 lab=a_65}
C {lab_pin.sym} 680 8960 0 1 {name=l326 lab=y_65}
C {lab_pin.sym} 600 8910 1 0 {name=l327 lab=vddd}
C {lab_pin.sym} 600 9010 3 0 {name=l328 lab=vss}
C {inverter.sym} 200 9240 0 0 {name=Xinverter_66}
C {lab_pin.sym} 120 9240 0 0 {name=l329 lab=a_66}
C {lab_pin.sym} 280 9240 0 1 {name=l330 lab=y_66}
C {lab_pin.sym} 200 9190 1 0 {name=l331 lab=vddd}
C {lab_pin.sym} 200 9290 3 0 {name=l332 lab=vss}
C {nand2.sym} 600 9240 0 0 {name=Xnand2_67}
C {lab_pin.sym} 520 9230 0 0 {name=l333 lab=a_67}
C {lab_pin.sym} 520 9250 0 0 {name=l334 lab=b_67}
C {lab_pin.sym} 680 9240 0 1 {name=l335 lab=y_67}
C {lab_pin.sym} 600 9180 1 0 {name=l336 lab=vddd}
C {lab_pin.sym} 600 9300 3 0 {name=l337 lab=vss}
C {nand2.sym} 200 9520 0 0 {name=Xnand2_68}
C {lab_pin.sym} 120 9510 0 0 {name=l338 lab=a_68}
C {lab_pin.sym} 120 9530 0 0 {name=l339 lab=b_68}
C {lab_pin.sym} 280 9520 0 1 {name=l340 lab=y_68}
C {lab_pin.sym} 200 9460 1 0 {name=l341 lab=vddd}
C {lab_pin.sym} 200 9580 3 0 {name=l342 lab=vss}
C {nor2.sym} 600 9520 0 0 {name=Xnor2_69}
C {lab_pin.sym} 520 9510 0 0 {name=l343 lab=a_69}
C {lab_pin.sym} 520 9530 0 0 {name=l344 lab=b_69}
C {lab_pin.sym} 680 9520 0 1 {name=l345 lab=y_69}
C {lab_pin.sym} 600 9460 1 0 {name=l346 lab=vddd}
C {lab_pin.sym} 600 9580 3 0 {name=l347 lab=vss}
C {nor2.sym} 200 9800 0 0 {name=Xnor2_70}
C {lab_pin.sym} 120 9790 0 0 {name=l348 lab=a_70}
C {lab_pin.sym} 120 9810 0 0 {name=l349 lab=b_70}
C {lab_pin.sym} 280 9800 0 1 {name=l350 lab=y_70}
C {lab_pin.sym} 200 9740 1 0 {name=l351 lab=vddd}
C {lab_pin.sym} 200 9860 3 0 {name=l352 lab=vss}
C {latch.sym} 600 9800 0 0 {name=Xlatch_71}
C {lab_pin.sym} 520 9790 0 0 {name=l353 lab=d_71}
C {lab_pin.sym} 520 9810 0 0 {name=l354 lab=clk_71}
C {lab_pin.sym} 680 9790 0 1 {name=l355 lab=q_71}
C {lab_pin.sym} 680 9810 0 1 {name=l356 lab=qn_71}
C {lab_pin.sym} 600 9740 1 0 {name=l357 lab=vddd}
C {lab_pin.sym} 600 9860 3 0 {name=l358 lab=vss}
C {latch.sym} 200 10080 0 0 {name=Xlatch_72}
C {lab_pin.sym} 120 10070 0 0 {name=l359 lab=d_72}
C {lab_pin.sym} 120 10090 0 0 {name=l360 lab=clk_72}
C {lab_pin.sym} 280 10070 0 1 {name=l361 lab=q_72}
C {lab_pin.sym} 280 10090 0 1 {name=l362 lab=qn_72}
C {lab_pin.sym} 200 10020 1 0 {name=l363 lab=vddd}
C {lab_pin.sym} 200 10140 3 0 {name=l364 lab=vss}
C {latch.sym} 600 10080 0 0 {name=Xlatch_73}
C {lab_pin.sym} 520 10070 0 0 {name=l365 lab=d_73}
C {lab_pin.sym} 520 10090 0 0 {name=l366 lab=clk_73}
C {lab_pin.sym} 680 10070 0 1 {name=l367 lab=q_73}
C {lab_pin.sym} 680 10090 0 1 {name=l368 lab=qn_73}
C {lab_pin.sym} 600 10020 1 0 {name=l369 lab=vddd}
C {lab_pin.sym} 600 10140 3 0 {name=l370 lab=vss}
C {latch.sym} 200 10360 0 0 {name=Xlatch_74}
C {lab_pin.sym} 120 10350 0 0 {name=l371 lab=d_74}
C {lab_pin.sym} 120 10370 0 0 {name=l372 lab=clk_74}
C {lab_pin.sym} 280 10350 0 1 {name=l373 lab=q_74}
C {lab_pin.sym} 280 10370 0 1 {name=l374 lab=qn_74}
C {lab_pin.sym} 200 10300 1 0 {name=l375 lab=vddd}
C {lab_pin.sym} 200 10420 3 0 {name=l376 lab=vss}
C {nor2.sym} 600 10360 0 0 {name=Xnor2_75}
C {lab_pin.sym} 520 10350 0 0 {name=l377 lab=a_75}
C {lab_pin.sym} 520 10370 0 0 {name=l378 lab=b_75}
C {lab_pin.sym} 680 10360 0 1 {name=l379 lab=y_75}
C {lab_pin.sym} 600 10300 1 0 {name=l380 lab=vddd}
C {lab_pin.sym} 600 10420 3 0 {name=l381 lab=vss}
C {nor2.sym} 200 10640 0 0 {name=Xnor2_76}
C {lab_pin.sym} 120 10630 0 0 {name=l382 lab=a_76}
C {lab_pin.sym} 120 10650 0 0 {name=l383 lab=b_76}
C {lab_pin.sym} 280 10640 0 1 {name=l384 lab=y_76}
C {lab_pin.sym} 200 10580 1 0 {name=l385 lab=vddd}
C {lab_pin.sym} 200 10700 3 0 {name=l386 lab=vss}
C {nand2.sym} 600 10640 0 0 {name=Xnand2_77}
C {lab_pin.sym} 520 10630 0 0 {name=l387 lab=a_77}
C {lab_pin.sym} 520 10650 0 0 {name=l388 lab=b_77}
C {lab_pin.sym} 680 10640 0 1 {name=l389 lab=y_77}
C {lab_pin.sym} 600 10580 1 0 {name=l390 lab=vddd}
C {lab_pin.sym} 600 10700 3 0 {name=l391 lab=vss}
C {nand2.sym} 200 10920 0 0 {name=Xnand2_78}
C {lab_pin.sym} 120 10910 0 0 {name=l392 lab=a_78}
C {lab_pin.sym} 120 10930 0 0 {name=l393 lab=b_78}
C {lab_pin.sym} 280 10920 0 1 {name=l394 lab=y_78}
C {lab_pin.sym} 200 10860 1 0 {name=l395 lab=vddd}
C {lab_pin.sym} 200 10980 3 0 {name=l396 lab=vss}
C {inverter.sym} 600 10920 0 0 {name=Xinverter_79}
C {lab_pin.sym} 520 10920 0 0 {name=l397 lab=a_79}
C {lab_pin.sym} 680 10920 0 1 {name=l398 lab=y_79}
C {lab_pin.sym} 600 10870 1 0 {name=l399 lab=vddd}
C {lab_pin.sym} 600 10970 3 0 {name=l400 lab=vss}
C {inverter.sym} 200 11200 0 0 {name=Xinverter_80}
C {lab_pin.sym} 120 11200 0 0 {name=l401 lab=a_80}
C {lab_pin.sym} 280 11200 0 1 {name=l402 lab=y_80}
C {lab_pin.sym} 200 11150 1 0 {name=l403 lab=vddd}
C {lab_pin.sym} 200 11250 3 0 {name=l404 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=a_0}
C {opin.sym} 840 -140 0 0 {name=p2 lab=y_0}
C {ipin.sym} -160 -100 0 0 {name=p3 lab=a_1}
C {opin.sym} 840 -100 0 0 {name=p4 lab=y_1}
C {ipin.sym} -160 -60 0 0 {name=p5 lab=a_2}
C {opin.sym} 840 -60 0 0 {name=p6 lab=y_2}
C {ipin.sym} -160 -20 0 0 {name=p7 lab=a_3}
C {opin.sym} 840 -20 0 0 {name=p8 lab=y_3}
C {ipin.sym} -160 20 0 0 {name=p9 lab=a_4}
C {ipin.sym} -160 60 0 0 {name=p10 lab=b_4}
C {opin.sym} 840 20 0 0 {name=p11 lab=y_4}
C {ipin.sym} -160 100 0 0 {name=p12 lab=a_5}
C {opin.sym} 840 60 0 0 {name=p13 lab=y_5}
C {ipin.sym} -160 140 0 0 {name=p14 lab=a_6}
C {ipin.sym} -160 180 0 0 {name=p15 lab=b_6}
C {opin.sym} 840 100 0 0 {name=p16 lab=y_6}
C {ipin.sym} -160 220 0 0 {name=p17 lab=a_7}
C {opin.sym} 840 140 0 0 {name=p18 lab=y_7}
C {ipin.sym} -160 260 0 0 {name=p19 lab=a_8}
C {ipin.sym} -160 300 0 0 {name=p20 lab=b_8}
C {opin.sym} 840 180 0 0 {name=p21 lab=y_8}
C {ipin.sym} -160 340 0 0 {name=p22 lab=a_9}
C {opin.sym} 840 220 0 0 {name=p23 lab=y_9}
C {ipin.sym} -160 380 0 0 {name=p24 lab=a_10}
C {ipin.sym} -160 420 0 0 {name=p25 lab=b_10}
C {opin.sym} 840 260 0 0 {name=p26 lab=y_10}
C {ipin.sym} -160 460 0 0 {name=p27 lab=a_11}
C {opin.sym} 840 300 0 0 {name=p28 lab=y_11}
C {ipin.sym} -160 500 0 0 {name=p29 lab=d_12}
C {ipin.sym} -160 540 0 0 {name=p30 lab=clk_12}
C {opin.sym} 840 340 0 0 {name=p31 lab=q_12}
C {opin.sym} 840 380 0 0 {name=p32 lab=qn_12}
C {ipin.sym} -160 580 0 0 {name=p33 lab=a_13}
C {opin.sym} 840 420 0 0 {name=p34 lab=y_13}
C {ipin.sym} -160 620 0 0 {name=p35 lab=d_14}
C {ipin.sym} -160 660 0 0 {name=p36 lab=clk_14}
C {opin.sym} 840 460 0 0 {name=p37 lab=q_14}
C {opin.sym} 840 500 0 0 {name=p38 lab=qn_14}
C {ipin.sym} -160 700 0 0 {name=p39 lab=a_15}
C {opin.sym} 840 540 0 0 {name=p40 lab=y_15}
C {ipin.sym} -160 740 0 0 {name=p41 lab=a_16}
C {opin.sym} 840 580 0 0 {name=p42 lab=y_16}
C {ipin.sym} -160 780 0 0 {name=p43 lab=a_17}
C {ipin.sym} -160 820 0 0 {name=p44 lab=b_17}
C {opin.sym} 840 620 0 0 {name=p45 lab=y_17}
C {ipin.sym} -160 860 0 0 {name=p46 lab=a_18}
C {opin.sym} 840 660 0 0 {name=p47 lab=y_18}
C {ipin.sym} -160 900 0 0 {name=p48 lab=a_19}
C {ipin.sym} -160 940 0 0 {name=p49 lab=b_19}
C {opin.sym} 840 700 0 0 {name=p50 lab=y_19}
C {ipin.sym} -160 980 0 0 {name=p51 lab=a_20}
C {opin.sym} 840 740 0 0 {name=p52 lab=y_20}
C {ipin.sym} -160 1020 0 0 {name=p53 lab=a_21}
C {ipin.sym} -160 1060 0 0 {name=p54 lab=b_21}
C {opin.sym} 840 780 0 0 {name=p55 lab=y_21}
C {ipin.sym} -160 1100 0 0 {name=p56 lab=a_22}
C {opin.sym} 840 820 0 0 {name=p57 lab=y_22}
C {ipin.sym} -160 1140 0 0 {name=p58 lab=a_23}
C {ipin.sym} -160 1180 0 0 {name=p59 lab=b_23}
C {opin.sym} 840 860 0 0 {name=p60 lab=y_23}
C {ipin.sym} -160 1220 0 0 {name=p61 lab=a_24}
C {opin.sym} 840 900 0 0 {name=p62 lab=y_24}
C {ipin.sym} -160 1260 0 0 {name=p63 lab=d_25}
C {ipin.sym} -160 1300 0 0 {name=p64 lab=clk_25}
C {opin.sym} 840 940 0 0 {name=p65 lab=q_25}
C {opin.sym} 840 980 0 0 {name=p66 lab=qn_25}
C {ipin.sym} -160 1340 0 0 {name=p67 lab=a_26}
C {opin.sym} 840 1020 0 0 {name=p68 lab=y_26}
C {ipin.sym} -160 1380 0 0 {name=p69 lab=d_27}
C {ipin.sym} -160 1420 0 0 {name=p70 lab=clk_27}
C {opin.sym} 840 1060 0 0 {name=p71 lab=q_27}
C {opin.sym} 840 1100 0 0 {name=p72 lab=qn_27}
C {ipin.sym} -160 1460 0 0 {name=p73 lab=a_28}
C {ipin.sym} -160 1500 0 0 {name=p74 lab=b_28}
C {opin.sym} 840 1140 0 0 {name=p75 lab=y_28}
C {ipin.sym} -160 1540 0 0 {name=p76 lab=a_29}
C {ipin.sym} -160 1580 0 0 {name=p77 lab=b_29}
C {opin.sym} 840 1180 0 0 {name=p78 lab=y_29}
C {ipin.sym} -160 1620 0 0 {name=p79 lab=a_30}
C {ipin.sym} -160 1660 0 0 {name=p80 lab=b_30}
C {opin.sym} 840 1220 0 0 {name=p81 lab=y_30}
C {ipin.sym} -160 1700 0 0 {name=p82 lab=a_31}
C {ipin.sym} -160 1740 0 0 {name=p83 lab=b_31}
C {opin.sym} 840 1260 0 0 {name=p84 lab=y_31}
C {ipin.sym} -160 1780 0 0 {name=p85 lab=a_32}
C {ipin.sym} -160 1820 0 0 {name=p86 lab=b_32}
C {opin.sym} 840 1300 0 0 {name=p87 lab=y_32}
C {ipin.sym} -160 1860 0 0 {name=p88 lab=a_33}
C {ipin.sym} -160 1900 0 0 {name=p89 lab=b_33}
C {opin.sym} 840 1340 0 0 {name=p90 lab=y_33}
C {ipin.sym} -160 1940 0 0 {name=p91 lab=a_34}
C {ipin.sym} -160 1980 0 0 {name=p92 lab=b_34}
C {opin.sym} 840 1380 0 0 {name=p93 lab=y_34}
C {ipin.sym} -160 2020 0 0 {name=p94 lab=a_35}
C {ipin.sym} -160 2060 0 0 {name=p95 lab=b_35}
C {opin.sym} 840 1420 0 0 {name=p96 lab=y_35}
C {ipin.sym} -160 2100 0 0 {name=p97 lab=d_36}
C {ipin.sym} -160 2140 0 0 {name=p98 lab=clk_36}
C {opin.sym} 840 1460 0 0 {name=p99 lab=q_36}
C {opin.sym} 840 1500 0 0 {name=p100 lab=qn_36}
C {ipin.sym} -160 2180 0 0 {name=p101 lab=a_37}
C {ipin.sym} -160 2220 0 0 {name=p102 lab=b_37}
C {opin.sym} 840 1540 0 0 {name=p103 lab=y_37}
C {ipin.sym} -160 2260 0 0 {name=p104 lab=d_38}
C {ipin.sym} -160 2300 0 0 {name=p105 lab=clk_38}
C {opin.sym} 840 1580 0 0 {name=p106 lab=q_38}
C {opin.sym} 840 1620 0 0 {name=p107 lab=qn_38}
C {ipin.sym} -160 2340 0 0 {name=p108 lab=a_39}
C {ipin.sym} -160 2380 0 0 {name=p109 lab=b_39}
C {opin.sym} 840 1660 0 0 {name=p110 lab=y_39}
C {ipin.sym} -160 2420 0 0 {name=p111 lab=a_40}
C {ipin.sym} -160 2460 0 0 {name=p112 lab=b_40}
C {opin.sym} 840 1700 0 0 {name=p113 lab=y_40}
C {ipin.sym} -160 2500 0 0 {name=p114 lab=a_41}
C {ipin.sym} -160 2540 0 0 {name=p115 lab=b_41}
C {opin.sym} 840 1740 0 0 {name=p116 lab=y_41}
C {ipin.sym} -160 2580 0 0 {name=p117 lab=a_42}
C {ipin.sym} -160 2620 0 0 {name=p118 lab=b_42}
C {opin.sym} 840 1780 0 0 {name=p119 lab=y_42}
C {ipin.sym} -160 2660 0 0 {name=p120 lab=a_43}
C {ipin.sym} -160 2700 0 0 {name=p121 lab=b_43}
C {opin.sym} 840 1820 0 0 {name=p122 lab=y_43}
C {ipin.sym} -160 2740 0 0 {name=p123 lab=a_44}
C {ipin.sym} -160 2780 0 0 {name=p124 lab=b_44}
C {opin.sym} 840 1860 0 0 {name=p125 lab=y_44}
C {ipin.sym} -160 2820 0 0 {name=p126 lab=d_45}
C {ipin.sym} -160 2860 0 0 {name=p127 lab=clk_45}
C {opin.sym} 840 1900 0 0 {name=p128 lab=q_45}
C {opin.sym} 840 1940 0 0 {name=p129 lab=qn_45}
C {ipin.sym} -160 2900 0 0 {name=p130 lab=a_46}
C {ipin.sym} -160 2940 0 0 {name=p131 lab=b_46}
C {opin.sym} 840 1980 0 0 {name=p132 lab=y_46}
C {ipin.sym} -160 2980 0 0 {name=p133 lab=d_47}
C {ipin.sym} -160 3020 0 0 {name=p134 lab=clk_47}
C {opin.sym} 840 2020 0 0 {name=p135 lab=q_47}
C {opin.sym} 840 2060 0 0 {name=p136 lab=qn_47}
C {ipin.sym} -160 3060 0 0 {name=p137 lab=a_48}
C {ipin.sym} -160 3100 0 0 {name=p138 lab=b_48}
C {opin.sym} 840 2100 0 0 {name=p139 lab=y_48}
C {ipin.sym} -160 3140 0 0 {name=p140 lab=a_49}
C {ipin.sym} -160 3180 0 0 {name=p141 lab=b_49}
C {opin.sym} 840 2140 0 0 {name=p142 lab=y_49}
C {ipin.sym} -160 3220 0 0 {name=p143 lab=a_50}
C {ipin.sym} -160 3260 0 0 {name=p144 lab=b_50}
C {opin.sym} 840 2180 0 0 {name=p145 lab=y_50}
C {ipin.sym} -160 3300 0 0 {name=p146 lab=a_51}
C {ipin.sym} -160 3340 0 0 {name=p147 lab=b_51}
C {opin.sym} 840 2220 0 0 {name=p148 lab=y_51}
C {ipin.sym} -160 3380 0 0 {name=p149 lab=d_52}
C {ipin.sym} -160 3420 0 0 {name=p150 lab=clk_52}
C {opin.sym} 840 2260 0 0 {name=p151 lab=q_52}
C {opin.sym} 840 2300 0 0 {name=p152 lab=qn_52}
C {ipin.sym} -160 3460 0 0 {name=p153 lab=a_53}
C {ipin.sym} -160 3500 0 0 {name=p154 lab=b_53}
C {opin.sym} 840 2340 0 0 {name=p155 lab=y_53}
C {ipin.sym} -160 3540 0 0 {name=p156 lab=d_54}
C {ipin.sym} -160 3580 0 0 {name=p157 lab=clk_54}
C {opin.sym} 840 2380 0 0 {name=p158 lab=q_54}
C {opin.sym} 840 2420 0 0 {name=p159 lab=qn_54}
C {ipin.sym} -160 3620 0 0 {name=p160 lab=a_55}
C {ipin.sym} -160 3660 0 0 {name=p161 lab=b_55}
C {opin.sym} 840 2460 0 0 {name=p162 lab=y_55}
C {ipin.sym} -160 3700 0 0 {name=p163 lab=a_56}
C {ipin.sym} -160 3740 0 0 {name=p164 lab=b_56}
C {opin.sym} 840 2500 0 0 {name=p165 lab=y_56}
C {ipin.sym} -160 3780 0 0 {name=p166 lab=d_57}
C {ipin.sym} -160 3820 0 0 {name=p167 lab=clk_57}
C {opin.sym} 840 2540 0 0 {name=p168 lab=q_57}
C {opin.sym} 840 2580 0 0 {name=p169 lab=qn_57}
C {ipin.sym} -160 3860 0 0 {name=p170 lab=a_58}
C {ipin.sym} -160 3900 0 0 {name=p171 lab=b_58}
C {opin.sym} 840 2620 0 0 {name=p172 lab=y_58}
C {ipin.sym} -160 3940 0 0 {name=p173 lab=d_59}
C {ipin.sym} -160 3980 0 0 {name=p174 lab=clk_59}
C {opin.sym} 840 2660 0 0 {name=p175 lab=q_59}
C {opin.sym} 840 2700 0 0 {name=p176 lab=qn_59}
C {ipin.sym} -160 4020 0 0 {name=p177 lab=d_60}
C {ipin.sym} -160 4060 0 0 {name=p178 lab=clk_60}
C {opin.sym} 840 2740 0 0 {name=p179 lab=q_60}
C {opin.sym} 840 2780 0 0 {name=p180 lab=qn_60}
C {ipin.sym} -160 4100 0 0 {name=p181 lab=d_61}
C {ipin.sym} -160 4140 0 0 {name=p182 lab=clk_61}
C {opin.sym} 840 2820 0 0 {name=p183 lab=q_61}
C {opin.sym} 840 2860 0 0 {name=p184 lab=qn_61}
C {ipin.sym} -160 4180 0 0 {name=p185 lab=d_62}
C {ipin.sym} -160 4220 0 0 {name=p186 lab=clk_62}
C {opin.sym} 840 2900 0 0 {name=p187 lab=q_62}
C {opin.sym} 840 2940 0 0 {name=p188 lab=qn_62}
C {ipin.sym} -160 4260 0 0 {name=p189 lab=d_63}
C {ipin.sym} -160 4300 0 0 {name=p190 lab=clk_63}
C {opin.sym} 840 2980 0 0 {name=p191 lab=q_63}
C {opin.sym} 840 3020 0 0 {name=p192 lab=qn_63}
C {ipin.sym} -160 4340 0 0 {name=p193 lab=a_64}
C {opin.sym} 840 3060 0 0 {name=p194 lab=y_64}
C {ipin.sym} -160 4380 0 0 {name=p195 lab=a_65}
C {opin.sym} 840 3100 0 0 {name=p196 lab=y_65}
C {ipin.sym} -160 4420 0 0 {name=p197 lab=a_66}
C {opin.sym} 840 3140 0 0 {name=p198 lab=y_66}
C {ipin.sym} -160 4460 0 0 {name=p199 lab=a_67}
C {ipin.sym} -160 4500 0 0 {name=p200 lab=b_67}
C {opin.sym} 840 3180 0 0 {name=p201 lab=y_67}
C {ipin.sym} -160 4540 0 0 {name=p202 lab=a_68}
C {ipin.sym} -160 4580 0 0 {name=p203 lab=b_68}
C {opin.sym} 840 3220 0 0 {name=p204 lab=y_68}
C {ipin.sym} -160 4620 0 0 {name=p205 lab=a_69}
C {ipin.sym} -160 4660 0 0 {name=p206 lab=b_69}
C {opin.sym} 840 3260 0 0 {name=p207 lab=y_69}
C {ipin.sym} -160 4700 0 0 {name=p208 lab=a_70}
C {ipin.sym} -160 4740 0 0 {name=p209 lab=b_70}
C {opin.sym} 840 3300 0 0 {name=p210 lab=y_70}
C {ipin.sym} -160 4780 0 0 {name=p211 lab=d_71}
C {ipin.sym} -160 4820 0 0 {name=p212 lab=clk_71}
C {opin.sym} 840 3340 0 0 {name=p213 lab=q_71}
C {opin.sym} 840 3380 0 0 {name=p214 lab=qn_71}
C {ipin.sym} -160 4860 0 0 {name=p215 lab=d_72}
C {ipin.sym} -160 4900 0 0 {name=p216 lab=clk_72}
C {opin.sym} 840 3420 0 0 {name=p217 lab=q_72}
C {opin.sym} 840 3460 0 0 {name=p218 lab=qn_72}
C {ipin.sym} -160 4940 0 0 {name=p219 lab=d_73}
C {ipin.sym} -160 4980 0 0 {name=p220 lab=clk_73}
C {opin.sym} 840 3500 0 0 {name=p221 lab=q_73}
C {opin.sym} 840 3540 0 0 {name=p222 lab=qn_73}
C {ipin.sym} -160 5020 0 0 {name=p223 lab=d_74}
C {ipin.sym} -160 5060 0 0 {name=p224 lab=clk_74}
C {opin.sym} 840 3580 0 0 {name=p225 lab=q_74}
C {opin.sym} 840 3620 0 0 {name=p226 lab=qn_74}
C {ipin.sym} -160 5100 0 0 {name=p227 lab=a_75}
C {ipin.sym} -160 5140 0 0 {name=p228 lab=b_75}
C {opin.sym} 840 3660 0 0 {name=p229 lab=y_75}
C {ipin.sym} -160 5180 0 0 {name=p230 lab=a_76}
C {ipin.sym} -160 5220 0 0 {name=p231 lab=b_76}
C {opin.sym} 840 3700 0 0 {name=p232 lab=y_76}
C {ipin.sym} -160 5260 0 0 {name=p233 lab=a_77}
C {ipin.sym} -160 5300 0 0 {name=p234 lab=b_77}
C {opin.sym} 840 3740 0 0 {name=p235 lab=y_77}
C {ipin.sym} -160 5340 0 0 {name=p236 lab=a_78}
C {ipin.sym} -160 5380 0 0 {name=p237 lab=b_78}
C {opin.sym} 840 3780 0 0 {name=p238 lab=y_78}
C {ipin.sym} -160 5420 0 0 {name=p239 lab=a_79}
C {opin.sym} 840 3820 0 0 {name=p240 lab=y_79}
C {ipin.sym} -160 5460 0 0 {name=p241 lab=a_80}
C {opin.sym} 840 3860 0 0 {name=p242 lab=y_80}
C {iopin.sym} 840 3900 0 0 {name=p243 lab=vddd}
C {iopin.sym} 840 3940 0 0 {name=p244 lab=vss}
