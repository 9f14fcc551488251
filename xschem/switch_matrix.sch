v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 26580.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {decoder.sym} 200 0 0 0 {name=Xdecode}
C {lab_pin.sym} 120 -100 1 0 {name=l1 lab=d9}
C {lab_pin.sym} 120 -80 0 0 {name=l2 lab=d8}
C {lab_pin.sym} 120 -60 0 0 {name=l3 lab=d7}
C {lab_pin.sym} 120 -40 0 0 {name=l4 lab=d6}
C {lab_pin.sym} 120 -20 0 0 {name=l5 lab=d5}
C {lab_pin.sym} 120 0 0 0 {name=l6 lab=d4}
C {lab_pin.sym} 120 20 0 0 {name=l7 lab=d3}
C {lab_pin.sym} 120 40 0 0 {name=l8 lab=d2}
C {lab_pin.sym} 120 60 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 120 80 0 0 {name=l10 lab=d0}
C {lab_pin.sym} 120 100 3 0 {name=l11 lab=clk}
C {lab_pin.sym} 280 -260 1 0 {name=l12 lab=row0}
C {lab_pin.sym} 280 -240 1 0 {name=l13 lab=row1}
C {lab_pin.sym} 280 -220 1 0 {name=l14 lab=row2}
C {lab_pin.sym} 280 -200 1 0 {name=l15 lab=row3}
C {lab_pin.sym} 280 -180 1 0 {name=l16 lab=row4}
C {lab_pin.sym} 280 -160 1 0 {name=l17 lab=row5}
C {lab_pin.sym} 280 -140 1 0 {name=l18 lab=row6}
C {lab_pin.sym} 280 -120 1 0 {name=l19 lab=col0}
C {lab_pin.sym} 280 -100 1 0 {name=l20 lab=col1}
C {lab_pin.sym} 280 -80 0 1 {name=l21 lab=col2}
C {lab_pin.sym} 280 -60 0 1 {name=l22 lab=col3}
C {lab_pin.sym} 280 -40 0 1 {name=l23 lab=col4}
C {lab_pin.sym} 280 -20 0 1 {name=l24 lab=col5}
C {lab_pin.sym} 280 0 0 1 {name=l25 lab=col6}
C {lab_pin.sym} 280 20 0 1 {name=l26 lab=bit0}
C {lab_pin.sym} 280 40 0 1 {name=l27 lab=bit1}
C {lab_pin.sym} 280 60 0 1 {name=l28 lab=bit2}
C {lab_pin.sym} 280 80 0 1 {name=l29 lab=bit3}
C {lab_pin.sym} 280 100 3 0 {name=l30 lab=clk0}
C {lab_pin.sym} 280 120 3 0 {name=l31 lab=clk1}
C {lab_pin.sym} 280 140 3 0 {name=l32 lab=clk2}
C {lab_pin.sym} 280 160 3 0 {name=l33 lab=clk3}
C {lab_pin.sym} 280 180 3 0 {name=l34 lab=clk4}
C {lab_pin.sym} 280 200 3 0 {name=l35 lab=clk5}
C {lab_pin.sym} 280 220 3 0 {name=l36 lab=clk6}
C {lab_pin.sym} 280 240 3 0 {name=l37 lab=clk7}
C {lab_pin.sym} 280 260 3 0 {name=l38 lab=clkb}
C {lab_pin.sym} 200 -310 1 0 {name=l39 lab=vddd}
C {lab_pin.sym} 200 310 3 0 {name=l40 lab=vss}
C {switch_msb.sym} 600 0 0 0 {name=Xcell1}
C {lab_pin.sym} 680 -20 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 680 0 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 680 20 0 1 {name=l43 lab=k1}
C {lab_pin.sym} 520 -40 0 0 {name=l44 lab=vb2}
C {lab_pin.sym} 520 -20 0 0 {name=l45 lab=row0}
C {lab_pin.sym} 520 0 0 0 {name=l46 lab=vddd}
C {lab_pin.sym} 520 20 0 0 {name=l47 lab=col0}
C {lab_pin.sym} 520 40 0 0 {name=l48 lab=clk0}
C {lab_pin.sym} 600 -90 1 0 {name=l49 lab=vddd}
C {lab_pin.sym} 600 90 3 0 {name=l50 lab=vss}
C {switch_msb.sym} 200 780 0 0 {name=Xcell2}
C {lab_pin.sym} 280 760 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 280 780 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 280 800 0 1 {name=l53 lab=k2}
C {lab_pin.sym} 120 740 0 0 {name=l54 lab=vb2}
C {lab_pin.sym} 120 760 0 0 {name=l55 lab=row0}
C {lab_pin.sym} 120 780 0 0 {name=l56 lab=vddd}
C {lab_pin.sym} 120 800 0 0 {name=l57 lab=col1}
C {lab_pin.sym} 120 820 0 0 {name=l58 lab=clk0}
C {lab_pin.sym} 200 690 1 0 {name=l59 lab=vddd}
C {lab_pin.sym} 200 870 3 0 {name=l60 lab=vss}
C {switch_msb.sym} 600 780 0 0 {name=Xcell3}
C {lab_pin.sym} 680 760 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 680 780 0 1 {name=l62 lab=outn}
C {lab_pin.sym} 680 800 0 1 {name=l63 lab=k3}
C {lab_pin.sym} 520 740 0 0 {name=l64 lab=vb2}
C {lab_pin.sym} 520 760 0 0 {name=l65 lab=row0}
C {lab_pin.sym} 520 780 0 0 {name=l66 lab=vddd}
C {lab_pin.sym} 520 800 0 0 {name=l67 lab=col2}
C {lab_pin.sym} 520 820 0 0 {name=l68 lab=clk0}
C {lab_pin.sym} 600 690 1 0 {name=l69 lab=vddd}
C {lab_pin.sym} 600 870 3 0 {name=l70 lab=vss}
C {switch_msb.sym} 200 1560 0 0 {name=Xcell4}
C {lab_pin.sym} 280 1540 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 280 1560 0 1 {name=l72 lab=outn}
C {lab_pin.sym} 280 1580 0 1 {name=l73 lab=k4}
C {lab_pin.sym} 120 1520 0 0 {name=l74 lab=vb2}
C {lab_pin.sym} 120 1540 0 0 {name=l75 lab=row0}
C {lab_pin.sym} 120 1560 0 0 {name=l76 lab=vddd}
C {lab_pin.sym} 120 1580 0 0 {name=l77 lab=col3}
C {lab_pin.sym} 120 1600 0 0 {name=l78 lab=clk0}
C {lab_pin.sym} 200 1470 1 0 {name=l79 lab=vddd}
C {lab_pin.sym} 200 1650 3 0 {name=l80 lab=vss}
C {switch_msb.sym} 600 1560 0 0 {name=Xcell5}
C {lab_pin.sym} 680 1540 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 680 1560 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 680 1580 0 1 {name=l83 lab=k5}
C {lab_pin.sym} 520 1520 0 0 {name=l84 lab=vb2}
C {lab_pin.sym} 520 1540 0 0 {name=l85 lab=row0}
C {lab_pin.sym} 520 1560 0 0 {name=l86 lab=vddd}
C {lab_pin.sym} 520 1580 0 0 {name=l87 lab=col4}
C {lab_pin.sym} 520 1600 0 0 {name=l88 lab=clk0}
C {lab_pin.sym} 600 1470 1 0 {name=l89 lab=vddd}
C {lab_pin.sym} 600 1650 3 0 {name=l90 lab=vss}
C {switch_msb.sym} 200 2340 0 0 {name=Xcell6}
C {lab_pin.sym} 280 2320 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 280 2340 0 1 {name=l92 lab=outn}
C {lab_pin.sym} 280 2360 0 1 {name=l93 lab=k6}
C {lab_pin.sym} 120 2300 0 0 {name=l94 lab=vb2}
C {lab_pin.sym} 120 2320 0 0 {name=l95 lab=row0}
C {lab_pin.sym} 120 2340 0 0 {name=l96 lab=vddd}
C {lab_pin.sym} 120 2360 0 0 {name=l97 lab=col5}
C {lab_pin.sym} 120 2380 0 0 {name=l98 lab=clk0}
C {lab_pin.sym} 200 2250 1 0 {name=l99 lab=vddd}
C {lab_pin.sym} 200 2430 3 0 {name=l100 lab=vss}
C {switch_msb.sym} 600 2340 0 0 {name=Xcell7}
C {lab_pin.sym} 680 2320 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 680 2340 0 1 {name=l102 lab=outn}
C {lab_pin.sym} 680 2360 0 1 {name=l103 lab=k7}
C {lab_pin.sym} 520 2300 0 0 {name=l104 lab=vb2}
C {lab_pin.sym} 520 2320 0 0 {name=l105 lab=row0}
C {lab_pin.sym} 520 2340 0 0 {name=l106 lab=vddd}
C {lab_pin.sym} 520 2360 0 0 {name=l107 lab=col6}
C {lab_pin.sym} 520 2380 0 0 {name=l108 lab=clk0}
C {lab_pin.sym} 600 2250 1 0 {name=l109 lab=vddd}
C {lab_pin.sym} 600 2430 3 0 {name=l110 lab=vss}
C {switch_msb.sym} 200 3120 0 0 {name=Xcell8}
C {lab_pin.sym} 280 3100 0 1 {name=l111 lab=outp}
C {lab_pin.sym} 280 3120 0 1 {name=l112 lab=outn}
C {lab_pin.sym} 280 3140 0 1 {name=l113 lab=k8}
C {lab_pin.sym} 120 3080 0 0 {name=l114 lab=vb2}
C {lab_pin.sym} 120 3100 0 0 {name=l115 lab=row0}
C {lab_pin.sym} 120 3120 0 0 {name=l116 lab=vddd}
C {lab_pin.sym} 120 3140 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 120 3160 0 0 {name=l118 lab=clk0}
C {lab_pin.sym} 200 3030 1 0 {name=l119 lab=vddd}
C {lab_pin.sym} 200 3210 3 0 {name=l120 lab=vss}
C {switch_msb.sym} 600 3120 0 0 {name=Xcell9}
C {lab_pin.sym} 680 3100 0 1 {name=l121 lab=outp}
C {lab_pin.sym} 680 3120 0 1 {name=l122 lab=outn}
C {lab_pin.sym} 680 3140 0 1 {name=l123 lab=k9}
C {lab_pin.sym} 520 3080 0 0 {name=l124 lab=vb2}
C {lab_pin.sym} 520 3100 0 0 {name=l125 lab=row1}
C {lab_pin.sym} 520 3120 0 0 {name=l126 lab=row0}
C {lab_pin.sym} 520 3140 0 0 {name=l127 lab=col0}
C {lab_pin.sym} 520 3160 0 0 {name=l128 lab=clk1}
C {lab_pin.sym} 600 3030 1 0 {name=l129 lab=vddd}
C {lab_pin.sym} 600 3210 3 0 {name=l130 lab=vss}
C {switch_msb.sym} 200 3900 0 0 {name=Xcell10}
C {lab_pin.sym} 280 3880 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 280 3900 0 1 {name=l132 lab=outn}
C {lab_pin.sym} 280 3920 0 1 {name=l133 lab=k10}
C {lab_pin.sym} 120 3860 0 0 {name=l134 lab=vb2}
C {lab_pin.sym} 120 3880 0 0 {name=l135 lab=row1}
C {lab_pin.sym} 120 3900 0 0 {name=l136 lab=row0}
C {lab_pin.sym} 120 3920 0 0 {name=l137 lab=col1}
C {lab_pin.sym} 120 3940 0 0 {name=l138 lab=clk1}
C {lab_pin.sym} 200 3810 1 0 {name=l139 lab=vddd}
C {lab_pin.sym} 200 3990 3 0 {name=l140 lab=vss}
C {switch_msb.sym} 600 3900 0 0 {name=Xcell11}
C {lab_pin.sym} 680 3880 0 1 {name=l141 lab=outp}
C {lab_pin.sym} 680 3900 0 1 {name=l142 lab=outn}
C {lab_pin.sym} 680 3920 0 1 {name=l143 lab=k11}
C {lab_pin.sym} 520 3860 0 0 {name=l144 lab=vb2}
C {lab_pin.sym} 520 3880 0 0 {name=l145 lab=row1}
C {lab_pin.sym} 520 3900 0 0 {name=l146 lab=row0}
C {lab_pin.sym} 520 3920 0 0 {name=l147 lab=col2}
C {lab_pin.sym} 520 3940 0 0 {name=l148 lab=clk1}
C {lab_pin.sym} 600 3810 1 0 {name=l149 lab=vddd}
C {lab_pin.sym} 600 3990 3 0 {name=l150 lab=vss}
C {switch_msb.sym} 200 4680 0 0 {name=Xcell12}
C {lab_pin.sym} 280 4660 0 1 {name=l151 lab=outp}
C {lab_pin.sym} 280 4680 0 1 {name=l152 lab=outn}
C {lab_pin.sym} 280 4700 0 1 {name=l153 lab=k12}
C {lab_pin.sym} 120 4640 0 0 {name=l154 lab=vb2}
C {lab_pin.sym} 120 4660 0 0 {name=l155 lab=row1}
C {lab_pin.sym} 120 4680 0 0 {name=l156 lab=row0}
C {lab_pin.sym} 120 4700 0 0 {name=l157 lab=col3}
C {lab_pin.sym} 120 4720 0 0 {name=l158 lab=clk1}
C {lab_pin.sym} 200 4590 1 0 {name=l159 lab=vddd}
C {lab_pin.sym} 200 4770 3 0 {name=l160 lab=vss}
C {switch_msb.sym} 600 4680 0 0 {name=Xcell13}
C {lab_pin.sym} 680 4660 0 1 {name=l161 lab=outp}
C {lab_pin.sym} 680 4680 0 1 {name=l162 lab=outn}
C {lab_pin.sym} 680 4700 0 1 {name=l163 lab=k13}
C {lab_pin.sym} 520 4640 0 0 {name=l164 lab=vb2}
C {lab_pin.sym} 520 4660 0 0 {name=l165 lab=row1}
C {lab_pin.sym} 520 4680 0 0 {name=l166 lab=row0}
C {lab_pin.sym} 520 4700 0 0 {name=l167 lab=col4}
C {lab_pin.sym} 520 4720 0 0 {name=l168 lab=clk1}
C {lab_pin.sym} 600 4590 1 0 {name=l169 lab=vddd}
C {lab_pin.sym} 600 4770 3 0 {name=l170 lab=vss}
C {switch_msb.sym} 200 5460 0 0 {name=Xcell14}
C {lab_pin.sym} 280 5440 0 1 {name=l171 lab=outp}
C {lab_pin.sym} 280 5460 0 1 {name=l172 lab=outn}
C {lab_pin.sym} 280 5480 0 1 {name=l173 lab=k14}
C {lab_pin.sym} 120 5420 0 0 {name=l174 lab=vb2}
C {lab_pin.sym} 120 5440 0 0 {name=l175 lab=row1}
C {lab_pin.sym} 120 5460 0 0 {name=l176 lab=row0}
C {lab_pin.sym} 120 5480 0 0 {name=l177 lab=col5}
C {lab_pin.sym} 120 5500 0 0 {name=l178 lab=clk1}
C {lab_pin.sym} 200 5370 1 0 {name=l179 lab=vddd}
C {lab_pin.sym} 200 5550 3 0 {name=l180 lab=vss}
C {switch_msb.sym} 600 5460 0 0 {name=Xcell15}
C {lab_pin.sym} 680 5440 0 1 {name=l181 lab=outp}
C {lab_pin.sym} 680 5460 0 1 {name=l182 lab=outn}
C {lab_pin.sym} 680 5480 0 1 {name=l183 lab=k15}
C {lab_pin.sym} 520 5420 0 0 {name=l184 lab=vb2}
C {lab_pin.sym} 520 5440 0 0 {name=l185 lab=row1}
C {lab_pin.sym} 520 5460 0 0 {name=l186 lab=row0}
C {lab_pin.sym} 520 5480 0 0 {name=l187 lab=col6}
C {lab_pin.sym} 520 5500 0 0 {name=l188 lab=clk1}
C {lab_pin.sym} 600 5370 1 0 {name=l189 lab=vddd}
C {lab_pin.sym} 600 5550 3 0 {name=l190 lab=vss}
C {switch_msb.sym} 200 6240 0 0 {name=Xcell16}
C {lab_pin.sym} 280 6220 0 1 {name=l191 lab=outp}
C {lab_pin.sym} 280 6240 0 1 {name=l192 lab=outn}
C {lab_pin.sym} 280 6260 0 1 {name=l193 lab=k16}
C {lab_pin.sym} 120 6200 0 0 {name=l194 lab=vb2}
C {lab_pin.sym} 120 6220 0 0 {name=l195 lab=row1}
C {lab_pin.sym} 120 6240 0 0 {name=l196 lab=row0}
C {lab_pin.sym} 120 6260 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 120 6280 0 0 {name=l198 lab=clk1}
C {lab_pin.sym} 200 6150 1 0 {name=l199 lab=vddd}
C {lab_pin.sym} 200 6330 3 0 {name=l200 lab=vss}
C {switch_msb.sym} 600 6240 0 0 {name=Xcell17}
C {lab_pin.sym} 680 6220 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 680 6240 0 1 {name=l202 lab=outn}
C {lab_pin.sym} 680 6260 0 1 {name=l203 lab=k17}
C {lab_pin.sym} 520 6200 0 0 {name=l204 lab=vb2}
C {lab_pin.sym} 520 6220 0 0 {name=l205 lab=row2}
C {lab_pin.sym} 520 6240 0 0 {name=l206 lab=row1}
C {lab_pin.sym} 520 6260 0 0 {name=l207 lab=col0}
C {lab_pin.sym} 520 6280 0 0 {name=l208 lab=clk2}
C {lab_pin.sym} 600 6150 1 0 {name=l209 lab=vddd}
C {lab_pin.sym} 600 6330 3 0 {name=l210 lab=vss}
C {switch_msb.sym} 200 7020 0 0 {name=Xcell18}
C {lab_pin.sym} 280 7000 0 1 {name=l211 lab=outp}
C {lab_pin.sym} 280 7020 0 1 {name=l212 lab=outn}
C {lab_pin.sym} 280 7040 0 1 {name=l213 lab=k18}
C {lab_pin.sym} 120 6980 0 0 {name=l214 lab=vb2}
C {lab_pin.sym} 120 7000 0 0 {name=l215 lab=row2}
C {lab_pin.sym} 120 7020 0 0 {name=l216 lab=row1}
C {lab_pin.sym} 120 7040 0 0 {name=l217 lab=col1}
C {lab_pin.sym} 120 7060 0 0 {name=l218 lab=clk2}
C {lab_pin.sym} 200 6930 1 0 {name=l219 lab=vddd}
C {lab_pin.sym} 200 7110 3 0 {name=l220 lab=vss}
C {switch_msb.sym} 600 7020 0 0 {name=Xcell19}
C {lab_pin.sym} 680 7000 0 1 {name=l221 lab=outp}
C {lab_pin.sym} 680 7020 0 1 {name=l222 lab=outn}
C {lab_pin.sym} 680 7040 0 1 {name=l223 lab=k19}
C {lab_pin.sym} 520 6980 0 0 {name=l224 lab=vb2}
C {lab_pin.sym} 520 7000 0 0 {name=l225 lab=row2}
C {lab_pin.sym} 520 7020 0 0 {name=l226 lab=row1}
C {lab_pin.sym} 520 7040 0 0 {name=l227 lab=col2}
C {lab_pin.sym} 520 7060 0 0 {name=l228 lab=clk2}
C {lab_pin.sym} 600 6930 1 0 {name=l229 lab=vddd}
C {lab_pin.sym} 600 7110 3 0 {name=l230 lab=vss}
C {switch_msb.sym} 200 7800 0 0 {name=Xcell20}
C {lab_pin.sym} 280 7780 0 1 {name=l231 lab=outp}
C {lab_pin.sym} 280 7800 0 1 {name=l232 lab=outn}
C {lab_pin.sym} 280 7820 0 1 {name=l233 lab=k20}
C {lab_pin.sym} 120 7760 0 0 {name=l234 lab=vb2}
C {lab_pin.sym} 120 7780 0 0 {name=l235 lab=row2}
C {lab_pin.sym} 120 7800 0 0 {name=l236 lab=row1}
C {lab_pin.sym} 120 7820 0 0 {name=l237 lab=col3}
C {lab_pin.sym} 120 7840 0 0 {name=l238 lab=clk2}
C {lab_pin.sym} 200 7710 1 0 {name=l239 lab=vddd}
C {lab_pin.sym} 200 7890 3 0 {name=l240 lab=vss}
C {switch_msb.sym} 600 7800 0 0 {name=Xcell21}
C {lab_pin.sym} 680 7780 0 1 {name=l241 lab=outp}
C {lab_pin.sym} 680 7800 0 1 {name=l242 lab=outn}
C {lab_pin.sym} 680 7820 0 1 {name=l243 lab=k21}
C {lab_pin.sym} 520 7760 0 0 {name=l244 lab=vb2}
C {lab_pin.sym} 520 7780 0 0 {name=l245 lab=row2}
C {lab_pin.sym} 520 7800 0 0 {name=l246 lab=row1}
C {lab_pin.sym} 520 7820 0 0 {name=l247 lab=col4}
C {lab_pin.sym} 520 7840 0 0 {name=l248 lab=clk2}
C {lab_pin.sym} 600 7710 1 0 {name=l249 lab=vddd}
C {lab_pin.sym} 600 7890 3 0 {name=l250 lab=vss}
C {switch_msb.sym} 200 8580 0 0 {name=Xcell22}
C {lab_pin.sym} 280 8560 0 1 {name=l251 lab=outp}
C {lab_pin.sym} 280 8580 0 1 {name=l252 lab=outn}
C {lab_pin.sym} 280 8600 0 1 {name=l253 lab=k22}
C {lab_pin.sym} 120 8540 0 0 {name=l254 lab=vb2}
C {lab_pin.sym} 120 8560 0 0 {name=l255 lab=row2}
C {lab_pin.sym} 120 8580 0 0 {name=l256 lab=row1}
C {lab_pin.sym} 120 8600 0 0 {name=l257 lab=col5}
C {lab_pin.sym} 120 8620 0 0 {name=l258 lab=clk2}
C {lab_pin.sym} 200 8490 1 0 {name=l259 lab=vddd}
C {lab_pin.sym} 200 8670 3 0 {name=l260 lab=vss}
C {switch_msb.sym} 600 8580 0 0 {name=Xcell23}
C {lab_pin.sym} 680 8560 0 1 {name=l261 lab=outp}
C {lab_pin.sym} 680 8580 0 1 {name=l262 lab=outn}
C {lab_pin.sym} 680 8600 0 1 {name=l263 lab=k23}
C {lab_pin.sym} 520 8540 0 0 {name=l264 lab=vb2}
C {lab_pin.sym} 520 8560 0 0 {name=l265 lab=row2}
C {lab_pin.sym} 520 8580 0 0 {name=l266 lab=row1}
C {lab_pin.sym} 520 8600 0 0 {name=l267 lab=col6}
C {lab_pin.sym} 520 8620 0 0 {name=l268 lab=clk2}
C {lab_pin.sym} 600 8490 1 0 {name=l269 lab=vddd}
C {lab_pin.sym} 600 8670 3 0 {name=l270 lab=vss}
C {switch_msb.sym} 200 9360 0 0 {name=Xcell24}
C {lab_pin.sym} 280 9340 0 1 {name=l271 lab=outp}
C {lab_pin.sym} 280 9360 0 1 {name=l272 lab=outn}
C {lab_pin.sym} 280 9380 0 1 {name=l273 lab=k24}
C {lab_pin.sym} 120 9320 0 0 {name=l274 lab=vb2}
C {lab_pin.sym} 120 9340 0 0 {name=l275 lab=row2}
C {lab_pin.sym} 120 9360 0 0 {name=l276 lab=row1}
C {lab_pin.sym} 120 9380 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 120 9400 0 0 {name=l278 lab=clk2}
C {lab_pin.sym} 200 9270 1 0 {name=l279 lab=vddd}
C {lab_pin.sym} 200 9450 3 0 {name=l280 lab=vss}
C {switch_msb.sym} 600 9360 0 0 {name=Xcell25}
C {lab_pin.sym} 680 9340 0 1 {name=l281 lab=outp}
C {lab_pin.sym} 680 9360 0 1 {name=l282 lab=outn}
C {lab_pin.sym} 680 9380 0 1 {name=l283 lab=k25}
C {lab_pin.sym} 520 9320 0 0 {name=l284 lab=vb2}
C {lab_pin.sym} 520 9340 0 0 {name=l285 lab=row3}
C {lab_pin.sym} 520 9360 0 0 {name=l286 lab=row2}
C {lab_pin.sym} 520 9380 0 0 {name=l287 lab=col0}
C {lab_pin.sym} 520 9400 0 0 {name=l288 lab=clk3}
C {lab_pin.sym} 600 9270 1 0 {name=l289 lab=vddd}
C {lab_pin.sym} 600 9450 3 0 {name=l290 lab=vss}
C {switch_msb.sym} 200 10140 0 0 {name=Xcell26}
C {lab_pin.sym} 280 10120 0 1 {name=l291 lab=outp}
C {lab_pin.sym} 280 10140 0 1 {name=l292 lab=outn}
C {lab_pin.sym} 280 10160 0 1 {name=l293 lab=k26}
C {lab_pin.sym} 120 10100 0 0 {name=l294 lab=vb2}
C {lab_pin.sym} 120 10120 0 0 {name=l295 lab=row3}
C {lab_pin.sym} 120 10140 0 0 {name=l296 lab=row2}
C {lab_pin.sym} 120 10160 0 0 {name=l297 lab=col1}
C {lab_pin.sym} 120 10180 0 0 {name=l298 lab=clk3}
C {lab_pin.sym} 200 10050 1 0 {name=l299 lab=vddd}
C {lab_pin.sym} 200 10230 3 0 {name=l300 lab=vss}
C {switch_msb.sym} 600 10140 0 0 {name=Xcell27}
C {lab_pin.sym} 680 10120 0 1 {name=l301 lab=outp}
C {lab_pin.sym} 680 10140 0 1 {name=l302 lab=outn}
C {lab_pin.sym} 680 10160 0 1 {name=l303 lab=k27}
C {lab_pin.sym} 520 10100 0 0 {name=l304 lab=vb2}
C {lab_pin.sym} 520 10120 0 0 {name=l305 lab=row3}
C {lab_pin.sym} 520 10140 0 0 {name=l306 lab=row2}
C {lab_pin.sym} 520 10160 0 0 {name=l307 lab=col2}
C {lab_pin.sym} 520 10180 0 0 {name=l308 lab=clk3}
C {lab_pin.sym} 600 10050 1 0 {name=l309 lab=vddd}
C {lab_pin.sym} 600 10230 3 0 {name=l310 lab=vss}
C {switch_msb.sym} 200 10920 0 0 {name=Xcell28}
C {lab_pin.sym} 280 10900 0 1 {name=l311 lab=outp}
C {lab_pin.sym} 280 10920 0 1 {name=l312 lab=outn}
C {lab_pin.sym} 280 10940 0 1 {name=l313 lab=k28}
C {lab_pin.sym} 120 10880 0 0 {name=l314 lab=vb2}
C {lab_pin.sym} 120 10900 0 0 {name=l315 lab=row3}
C {lab_pin.sym} 120 10920 0 0 {name=l316 lab=row2}
C {lab_pin.sym} 120 10940 0 0 {name=l317 lab=col3}
C {lab_pin.sym} 120 10960 0 0 {name=l318 lab=clk3}
C {lab_pin.sym} 200 10830 1 0 {name=l319 lab=vddd}
C {lab_pin.sym} 200 11010 3 0 {name=l320 lab=vss}
C {switch_msb.sym} 600 10920 0 0 {name=Xcell29}
C {lab_pin.sym} 680 10900 0 1 {name=l321 lab=outp}
C {lab_pin.sym} 680 10920 0 1 {name=l322 lab=outn}
C {lab_pin.sym} 680 10940 0 1 {name=l323 lab=k29}
C {lab_pin.sym} 520 10880 0 0 {name=l324 lab=vb2}
C {lab_pin.sym} 520 10900 0 0 {name=l325 lab=row3}
C {lab_pin.sym} 520 10920 0 0 {name=l326 lab=row2}
C {lab_pin.sym} 520 10940 0 0 {name=l327 lab=col4}
C {lab_pin.sym} 520 10960 0 0 {name=l328 lab=clk3}
C {lab_pin.sym} 600 10830 1 0 {name=l329 lab=vddd}
C {lab_pin.sym} 600 11010 3 0 {name=l330 lab=vss}
C {switch_msb.sym} 200 11700 0 0 {name=Xcell30}
C {lab_pin.sym} 280 11680 0 1 {name=l331 lab=outp}
C {lab_pin.sym} 280 11700 0 1 {name=l332 lab=outn}
C {lab_pin.sym} 280 11720 0 1 {name=l333 lab=k30}
C {lab_pin.sym} 120 11660 0 0 {name=l334 lab=vb2}
C {lab_pin.sym} 120 11680 0 0 {name=l335 lab=row3}
C {lab_pin.sym} 120 11700 0 0 {name=l336 lab=row2}
C {lab_pin.sym} 120 11720 0 0 {name=l337 lab=col5}
C {lab_pin.sym} 120 11740 0 0 {name=l338 lab=clk3}
C {lab_pin.sym} 200 11610 1 0 {name=l339 lab=vddd}
C {lab_pin.sym} 200 11790 3 0 {name=l340 lab=vss}
C {switch_msb.sym} 600 11700 0 0 {name=Xcell31}
C {lab_pin.sym} 680 11680 0 1 {name=l341 lab=outp}
C {lab_pin.sym} 680 11700 0 1 {name=l342 lab=outn}
C {lab_pin.sym} 680 11720 0 1 {name=l343 lab=k31}
C {lab_pin.sym} 520 11660 0 0 {name=l344 lab=vb2}
C {lab_pin.sym} 520 11680 0 0 {name=l345 lab=row3}
C {lab_pin.sym} 520 11700 0 0 {name=l346 lab=row2}
C {lab_pin.sym} 520 11720 0 0 {name=l347 lab=col6}
C {lab_pin.sym} 520 11740 0 0 {name=l348 lab=clk3}
C {lab_pin.sym} 600 11610 1 0 {name=l349 lab=vddd}
C {lab_pin.sym} 600 11790 3 0 {name=l350 lab=vss}
C {switch_msb.sym} 200 12480 0 0 {name=Xcell32}
C {lab_pin.sym} 280 12460 0 1 {name=l351 lab=outp}
C {lab_pin.sym} 280 12480 0 1 {name=l352 lab=outn}
C {lab_pin.sym} 280 12500 0 1 {name=l353 lab=k32}
C {lab_pin.sym} 120 12440 0 0 {name=l354 lab=vb2}
C {lab_pin.sym} 120 12460 0 0 {name=l355 lab=row3}
C {lab_pin.sym} 120 12480 0 0 {name=l356 lab=row2}
C {lab_pin.sym} 120 12500 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 120 12520 0 0 {name=l358 lab=clk3}
C {lab_pin.sym} 200 12390 1 0 {name=l359 lab=vddd}
C {lab_pin.sym} 200 12570 3 0 {name=l360 lab=vss}
C {switch_msb.sym} 600 12480 0 0 {name=Xcell33}
C {lab_pin.sym} 680 12460 0 1 {name=l361 lab=outp}
C {lab_pin.sym} 680 12480 0 1 {name=l362 lab=outn}
C {lab_pin.sym} 680 12500 0 1 {name=l363 lab=k33}
C {lab_pin.sym} 520 12440 0 0 {name=l364 lab=vb2}
C {lab_pin.sym} 520 12460 0 0 {name=l365 lab=row4}
C {lab_pin.sym} 520 12480 0 0 {name=l366 lab=row3}
C {lab_pin.sym} 520 12500 0 0 {name=l367 lab=col0}
C {lab_pin.sym} 520 12520 0 0 {name=l368 lab=clk4}
C {lab_pin.sym} 600 12390 1 0 {name=l369 lab=vddd}
C {lab_pin.sym} 600 12570 3 0 {name=l370 lab=vss}
C {switch_msb.sym} 200 13260 0 0 {name=Xcell34}
C {lab_pin.sym} 280 13240 0 1 {name=l371 lab=outp}
C {lab_pin.sym} 280 13260 0 1 {name=l372 lab=outn}
C {lab_pin.sym} 280 13280 0 1 {name=l373 lab=k34}
C {lab_pin.sym} 120 13220 0 0 {name=l374 lab=vb2}
C {lab_pin.sym} 120 13240 0 0 {name=l375 lab=row4}
C {lab_pin.sym} 120 13260 0 0 {name=l376 lab=row3}
C {lab_pin.sym} 120 13280 0 0 {name=l377 lab=col1}
C {lab_pin.sym} 120 13300 0 0 {name=l378 lab=clk4}
C {lab_pin.sym} 200 13170 1 0 {name=l379 lab=vddd}
C {lab_pin.sym} 200 13350 3 0 {name=l380 lab=vss}
C {switch_msb.sym} 600 13260 0 0 {name=Xcell35}
C {lab_pin.sym} 680 13240 0 1 {name=l381 lab=outp}
C {lab_pin.sym} 680 13260 0 1 {name=l382 lab=outn}
C {lab_pin.sym} 680 13280 0 1 {name=l383 lab=k35}
C {lab_pin.sym} 520 13220 0 0 {name=l384 lab=vb2}
C {lab_pin.sym} 520 13240 0 0 {name=l385 lab=row4}
C {lab_pin.sym} 520 13260 0 0 {name=l386 lab=row3}
C {lab_pin.sym} 520 13280 0 0 {name=l387 lab=col2}
C {lab_pin.sym} 520 13300 0 0 {name=l388 lab=clk4}
C {lab_pin.sym} 600 13170 1 0 {name=l389 lab=vddd}
C {lab_pin.sym} 600 13350 3 0 {name=l390 lab=vss}
C {switch_msb.sym} 200 14040 0 0 {name=Xcell36}
C {lab_pin.sym} 280 14020 0 1 {name=l391 lab=outp}
C {lab_pin.sym} 280 14040 0 1 {name=l392 lab=outn}
C {lab_pin.sym} 280 14060 0 1 {name=l393 lab=k36}
C {lab_pin.sym} 120 14000 0 0 {name=l394 lab=vb2}
C {lab_pin.sym} 120 14020 0 0 {name=l395 lab=row4}
C {lab_pin.sym} 120 14040 0 0 {name=l396 lab=row3}
C {lab_pin.sym} 120 14060 0 0 {name=l397 lab=col3}
C {lab_pin.sym} 120 14080 0 0 {name=l398 lab=clk4}
C {lab_pin.sym} 200 13950 1 0 {name=l399 lab=vddd}
C {lab_pin.sym} 200 14130 3 0 {name=l400 lab=vss}
C {switch_msb.sym} 600 14040 0 0 {name=Xcell37}
C {lab_pin.sym} 680 14020 0 1 {name=l401 lab=outp}
C {lab_pin.sym} 680 14040 0 1 {name=l402 lab=outn}
C {lab_pin.sym} 680 14060 0 1 {name=l403 lab=k37}
C {lab_pin.sym} 520 14000 0 0 {name=l404 lab=vb2}
C {lab_pin.sym} 520 14020 0 0 {name=l405 lab=row4}
C {lab_pin.sym} 520 14040 0 0 {name=l406 lab=row3}
C {lab_pin.sym} 520 14060 0 0 {name=l407 lab=col4}
C {lab_pin.sym} 520 14080 0 0 {name=l408 lab=clk4}
C {lab_pin.sym} 600 13950 1 0 {name=l409 lab=vddd}
C {lab_pin.sym} 600 14130 3 0 {name=l410 lab=vss}
C {switch_msb.sym} 200 14820 0 0 {name=Xcell38}
C {lab_pin.sym} 280 14800 0 1 {name=l411 lab=outp}
C {lab_pin.sym} 280 14820 0 1 {name=l412 lab=outn}
C {lab_pin.sym} 280 14840 0 1 {name=l413 lab=k38}
C {lab_pin.sym} 120 14780 0 0 {name=l414 lab=vb2}
C {lab_pin.sym} 120 14800 0 0 {name=l415 lab=row4}
C {lab_pin.sym} 120 14820 0 0 {name=l416 lab=row3}
C {lab_pin.sym} 120 14840 0 0 {name=l417 lab=col5}
C {lab_pin.sym} 120 14860 0 0 {name=l418 lab=clk4}
C {lab_pin.sym} 200 14730 1 0 {name=l419 lab=vddd}
C {lab_pin.sym} 200 14910 3 0 {name=l420 lab=vss}
C {switch_msb.sym} 600 14820 0 0 {name=Xcell39}
C {lab_pin.sym} 680 14800 0 1 {name=l421 lab=outp}
C {lab_pin.sym} 680 14820 0 1 {name=l422 lab=outn}
C {lab_pin.sym} 680 14840 0 1 {name=l423 lab=k39}
C {lab_pin.sym} 520 14780 0 0 {name=l424 lab=vb2}
C {lab_pin.sym} 520 14800 0 0 {name=l425 lab=row4}
C {lab_pin.sym} 520 14820 0 0 {name=l426 lab=row3}
C {lab_pin.sym} 520 14840 0 0 {name=l427 lab=col6}
C {lab_pin.sym} 520 14860 0 0 {name=l428 lab=clk4}
C {lab_pin.sym} 600 14730 1 0 {name=l429 lab=vddd}
C {lab_pin.sym} 600 14910 3 0 {name=l430 lab=vss}
C {switch_msb.sym} 200 15600 0 0 {name=Xcell40}
C {lab_pin.sym} 280 15580 0 1 {name=l431 lab=outp}
C {lab_pin.sym} 280 15600 0 1 {name=l432 lab=outn}
C {lab_pin.sym} 280 15620 0 1 {name=l433 lab=k40}
C {lab_pin.sym} 120 15560 0 0 {name=l434 lab=vb2}
C {lab_pin.sym} 120 15580 0 0 {name=l435 lab=row4}
C {lab_pin.sym} 120 15600 0 0 {name=l436 lab=row3}
C {lab_pin.sym} 120 15620 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 120 15640 0 0 {name=l438 lab=clk4}
C {lab_pin.sym} 200 15510 1 0 {name=l439 lab=vddd}
C {lab_pin.sym} 200 15690 3 0 {name=l440 lab=vss}
C {switch_msb.sym} 600 15600 0 0 {name=Xcell41}
C {lab_pin.sym} 680 15580 0 1 {name=l441 lab=outp}
C {lab_pin.sym} 680 15600 0 1 {name=l442 lab=outn}
C {lab_pin.sym} 680 15620 0 1 {name=l443 lab=k41}
C {lab_pin.sym} 520 15560 0 0 {name=l444 lab=vb2}
C {lab_pin.sym} 520 15580 0 0 {name=l445 lab=row5}
C {lab_pin.sym} 520 15600 0 0 {name=l446 lab=row4}
C {lab_pin.sym} 520 15620 0 0 {name=l447 lab=col0}
C {lab_pin.sym} 520 15640 0 0 {name=l448 lab=clk5}
C {lab_pin.sym} 600 15510 1 0 {name=l449 lab=vddd}
C {lab_pin.sym} 600 15690 3 0 {name=l450 lab=vss}
C {switch_msb.sym} 200 16380 0 0 {name=Xcell42}
C {lab_pin.sym} 280 16360 0 1 {name=l451 lab=outp}
C {lab_pin.sym} 280 16380 0 1 {name=l452 lab=outn}
C {lab_pin.sym} 280 16400 0 1 {name=l453 lab=k42}
C {lab_pin.sym} 120 16340 0 0 {name=l454 lab=vb2}
C {lab_pin.sym} 120 16360 0 0 {name=l455 lab=row5}
C {lab_pin.sym} 120 16380 0 0 {name=l456 lab=row4}
C {lab_pin.sym} 120 16400 0 0 {name=l457 lab=col1}
C {lab_pin.sym} 120 16420 0 0 {name=l458 lab=clk5}
C {lab_pin.sym} 200 16290 1 0 {name=l459 lab=vddd}
C {lab_pin.sym} 200 16470 3 0 {name=l460 lab=vss}
C {switch_msb.sym} 600 16380 0 0 {name=Xcell43}
C {lab_pin.sym} 680 16360 0 1 {name=l461 lab=outp}
C {lab_pin.sym} 680 16380 0 1 {name=l462 lab=outn}
C {lab_pin.sym} 680 16400 0 1 {name=l463 lab=k43}
C {lab_pin.sym} 520 16340 0 0 {name=l464 lab=vb2}
C {lab_pin.sym} 520 16360 0 0 {name=l465 lab=row5}
C {lab_pin.sym} 520 16380 0 0 {name=l466 lab=row4}
C {lab_pin.sym} 520 16400 0 0 {name=l467 lab=col2}
C {lab_pin.sym} 520 16420 0 0 {name=l468 lab=clk5}
C {lab_pin.sym} 600 16290 1 0 {name=l469 lab=vddd}
C {lab_pin.sym} 600 16470 3 0 {name=l470 lab=vss}
C {switch_msb.sym} 200 17160 0 0 {name=Xcell44}
C {lab_pin.sym} 280 17140 0 1 {name=l471 lab=outp}
C {lab_pin.sym} 280 17160 0 1 {name=l472 lab=outn}
C {lab_pin.sym} 280 17180 0 1 {name=l473 lab=k44}
C {lab_pin.sym} 120 17120 0 0 {name=l474 lab=vb2}
C {lab_pin.sym} 120 17140 0 0 {name=l475 lab=row5}
C {lab_pin.sym} 120 17160 0 0 {name=l476 lab=row4}
C {lab_pin.sym} 120 17180 0 0 {name=l477 lab=col3}
C {lab_pin.sym} 120 17200 0 0 {name=l478 lab=clk5}
C {lab_pin.sym} 200 17070 1 0 {name=l479 lab=vddd}
C {lab_pin.sym} 200 17250 3 0 {name=l480 lab=vss}
C {switch_msb.sym} 600 17160 0 0 {name=Xcell45}
C {lab_pin.sym} 680 17140 0 1 {name=l481 lab=outp}
C {lab_pin.sym} 680 17160 0 1 {name=l482 lab=outn}
C {lab_pin.sym} 680 17180 0 1 {name=l483 lab=k45}
C {lab_pin.sym} 520 17120 0 0 {name=l484 lab=vb2}
C {lab_pin.sym} 520 17140 0 0 {name=l485 lab=row5}
C {lab_pin.sym} 520 17160 0 0 {name=l486 lab=row4}
C {lab_pin.sym} 520 17180 0 0 {name=l487 lab=col4}
C {lab_pin.sym} 520 17200 0 0 {name=l488 lab=clk5}
C {lab_pin.sym} 600 17070 1 0 {name=l489 lab=vddd}
C {lab_pin.sym} 600 17250 3 0 {name=l490 lab=vss}
C {switch_msb.sym} 200 17940 0 0 {name=Xcell46}
C {lab_pin.sym} 280 17920 0 1 {name=l491 lab=outp}
C {lab_pin.sym} 280 17940 0 1 {name=l492 lab=outn}
C {lab_pin.sym} 280 17960 0 1 {name=l493 lab=k46}
C {lab_pin.sym} 120 17900 0 0 {name=l494 lab=vb2}
C {lab_pin.sym} 120 17920 0 0 {name=l495 lab=row5}
C {lab_pin.sym} 120 17940 0 0 {name=l496 lab=row4}
C {lab_pin.sym} 120 17960 0 0 {name=l497 lab=col5}
C {lab_pin.sym} 120 17980 0 0 {name=l498 lab=clk5}
C {lab_pin.sym} 200 17850 1 0 {name=l499 lab=vddd}
C {lab_pin.sym} 200 18030 3 0 {name=l500 lab=vss}
C {switch_msb.sym} 600 17940 0 0 {name=Xcell47}
C {lab_pin.sym} 680 17920 0 1 {name=l501 lab=outp}
C {lab_pin.sym} 680 17940 0 1 {name=l502 lab=outn}
C {lab_pin.sym} 680 17960 0 1 {name=l503 lab=k47}
C {lab_pin.sym} 520 17900 0 0 {name=l504 lab=vb2}
C {lab_pin.sym} 520 17920 0 0 {name=l505 lab=row5}
C {lab_pin.sym} 520 17940 0 0 {name=l506 lab=row4}
C {lab_pin.sym} 520 17960 0 0 {name=l507 lab=col6}
C {lab_pin.sym} 520 17980 0 0 {name=l508 lab=clk5}
C {lab_pin.sym} 600 17850 1 0 {name=l509 lab=vddd}
C {lab_pin.sym} 600 18030 3 0 {name=l510 lab=vss}
C {switch_msb.sym} 200 18720 0 0 {name=Xcell48}
C {lab_pin.sym} 280 18700 0 1 {name=l511 lab=outp}
C {lab_pin.sym} 280 18720 0 1 {name=l512 lab=outn}
C {lab_pin.sym} 280 18740 0 1 {name=l513 lab=k48}
C {lab_pin.sym} 120 18680 0 0 {name=l514 lab=vb2}
C {lab_pin.sym} 120 18700 0 0 {name=l515 lab=row5}
C {lab_pin.sym} 120 18720 0 0 {name=l516 lab=row4}
C {lab_pin.sym} 120 18740 0 0 {name=l517 lab=vss}
C {lab_pin.sym} 120 18760 0 0 {name=l518 lab=clk5}
C {lab_pin.sym} 200 18630 1 0 {name=l519 lab=vddd}
C {lab_pin.sym} 200 18810 3 0 {name=l520 lab=vss}
C {switch_msb.sym} 600 18720 0 0 {name=Xcell49}
C {lab_pin.sym} 680 18700 0 1 {name=l521 lab=outp}
C {lab_pin.sym} 680 18720 0 1 {name=l522 lab=outn}
C {lab_pin.sym} 680 18740 0 1 {name=l523 lab=k49}
C {lab_pin.sym} 520 18680 0 0 {name=l524 lab=vb2}
C {lab_pin.sym} 520 18700 0 0 {name=l525 lab=row6}
C {lab_pin.sym} 520 18720 0 0 {name=l526 lab=row5}
C {lab_pin.sym} 520 18740 0 0 {name=l527 lab=col0}
C {lab_pin.sym} 520 18760 0 0 {name=l528 lab=clk6}
C {lab_pin.sym} 600 18630 1 0 {name=l529 lab=vddd}
C {lab_pin.sym} 600 18810 3 0 {name=l530 lab=vss}
C {switch_msb.sym} 200 19500 0 0 {name=Xcell50}
C {lab_pin.sym} 280 19480 0 1 {name=l531 lab=outp}
C {lab_pin.sym} 280 19500 0 1 {name=l532 lab=outn}
C {lab_pin.sym} 280 19520 0 1 {name=l533 lab=k50}
C {lab_pin.sym} 120 19460 0 0 {name=l534 lab=vb2}
C {lab_pin.sym} 120 19480 0 0 {name=l535 lab=row6}
C {lab_pin.sym} 120 19500 0 0 {name=l536 lab=row5}
C {lab_pin.sym} 120 19520 0 0 {name=l537 lab=col1}
C {lab_pin.sym} 120 19540 0 0 {name=l538 lab=clk6}
C {lab_pin.sym} 200 19410 1 0 {name=l539 lab=vddd}
C {lab_pin.sym} 200 19590 3 0 {name=l540 lab=vss}
C {switch_msb.sym} 600 19500 0 0 {name=Xcell51}
C {lab_pin.sym} 680 19480 0 1 {name=l541 lab=outp}
C {lab_pin.sym} 680 19500 0 1 {name=l542 lab=outn}
C {lab_pin.sym} 680 19520 0 1 {name=l543 lab=k51}
C {lab_pin.sym} 520 19460 0 0 {name=l544 lab=vb2}
C {lab_pin.sym} 520 19480 0 0 {name=l545 lab=row6}
C {lab_pin.sym} 520 19500 0 0 {name=l546 lab=row5}
C {lab_pin.sym} 520 19520 0 0 {name=l547 lab=col2}
C {lab_pin.sym} 520 19540 0 0 {name=l548 lab=clk6}
C {lab_pin.sym} 600 19410 1 0 {name=l549 lab=vddd}
C {lab_pin.sym} 600 19590 3 0 {name=l550 lab=vss}
C {switch_msb.sym} 200 20280 0 0 {name=Xcell52}
C {lab_pin.sym} 280 20260 0 1 {name=l551 lab=outp}
C {lab_pin.sym} 280 20280 0 1 {name=l552 lab=outn}
C {lab_pin.sym} 280 20300 0 1 {name=l553 lab=k52}
C {lab_pin.sym} 120 20240 0 0 {name=l554 lab=vb2}
C {lab_pin.sym} 120 20260 0 0 {name=l555 lab=row6}
C {lab_pin.sym} 120 20280 0 0 {name=l556 lab=row5}
C {lab_pin.sym} 120 20300 0 0 {name=l557 lab=col3}
C {lab_pin.sym} 120 20320 0 0 {name=l558 lab=clk6}
C {lab_pin.sym} 200 20190 1 0 {name=l559 lab=vddd}
C {lab_pin.sym} 200 20370 3 0 {name=l560 lab=vss}
C {switch_msb.sym} 600 20280 0 0 {name=Xcell53}
C {lab_pin.sym} 680 20260 0 1 {name=l561 lab=outp}
C {lab_pin.sym} 680 20280 0 1 {name=l562 lab=outn}
C {lab_pin.sym} 680 20300 0 1 {name=l563 lab=k53}
C {lab_pin.sym} 520 20240 0 0 {name=l564 lab=vb2}
C {lab_pin.sym} 520 20260 0 0 {name=l565 lab=row6}
C {lab_pin.sym} 520 20280 0 0 {name=l566 lab=row5}
C {lab_pin.sym} 520 20300 0 0 {name=l567 lab=col4}
C {lab_pin.sym} 520 20320 0 0 {name=l568 lab=clk6}
C {lab_pin.sym} 600 20190 1 0 {name=l569 lab=vddd}
C {lab_pin.sym} 600 20370 3 0 {name=l570 lab=vss}
C {switch_msb.sym} 200 21060 0 0 {name=Xcell54}
C {lab_pin.sym} 280 21040 0 1 {name=l571 lab=outp}
C {lab_pin.sym} 280 21060 0 1 {name=l572 lab=outn}
C {lab_pin.sym} 280 21080 0 1 {name=l573 lab=k54}
C {lab_pin.sym} 120 21020 0 0 {name=l574 lab=vb2}
C {lab_pin.sym} 120 21040 0 0 {name=l575 lab=row6}
C {lab_pin.sym} 120 21060 0 0 {name=l576 lab=row5}
C {lab_pin.sym} 120 21080 0 0 {name=l577 lab=col5}
C {lab_pin.sym} 120 21100 0 0 {name=l578 lab=clk6}
C {lab_pin.sym} 200 20970 1 0 {name=l579 lab=vddd}
C {lab_pin.sym} 200 21150 3 0 {name=l580 lab=vss}
C {switch_msb.sym} 600 21060 0 0 {name=Xcell55}
C {lab_pin.sym} 680 21040 0 1 {name=l581 lab=outp}
C {lab_pin.sym} 680 21060 0 1 {name=l582 lab=outn}
C {lab_pin.sym} 680 21080 0 1 {name=l583 lab=k55}
C {lab_pin.sym} 520 21020 0 0 {name=l584 lab=vb2}
C {lab_pin.sym} 520 21040 0 0 {name=l585 lab=row6}
C {lab_pin.sym} 520 21060 0 0 {name=l586 lab=row5}
C {lab_pin.sym} 520 21080 0 0 {name=l587 lab=col6}
C {lab_pin.sym} 520 21100 0 0 {name=l588 lab=clk6}
C {lab_pin.sym} 600 20970 1 0 {name=l589 lab=vddd}
C {lab_pin.sym} 600 21150 3 0 {name=l590 lab=vss}
C {switch_msb.sym} 200 21840 0 0 {name=Xcell56}
C {lab_pin.sym} 280 21820 0 1 {name=l591 lab=outp}
C {lab_pin.sym} 280 21840 0 1 {name=l592 lab=outn}
C {lab_pin.sym} 280 21860 0 1 {name=l593 lab=k56}
C {lab_pin.sym} 120 21800 0 0 {name=l594 lab=vb2}
C {lab_pin.sym} 120 21820 0 0 {name=l595 lab=row6}
C {lab_pin.sym} 120 21840 0 0 {name=l596 lab=row5}
C {lab_pin.sym} 120 21860 0 0 {name=l597 lab=vss}
C {lab_pin.sym} 120 21880 0 0 {name=l598 lab=clk6}
C {lab_pin.sym} 200 21750 1 0 {name=l599 lab=vddd}
C {lab_pin.sym} 200 21930 3 0 {name=l600 lab=vss}
C {switch_msb.sym} 600 21840 0 0 {name=Xcell57}
C {lab_pin.sym} 680 21820 0 1 {name=l601 lab=outp}
C {lab_pin.sym} 680 21840 0 1 {name=l602 lab=outn}
C {lab_pin.sym} 680 21860 0 1 {name=l603 lab=k57}
C {lab_pin.sym} 520 21800 0 0 {name=l604 lab=vb2}
C {lab_pin.sym} 520 21820 0 0 {name=l605 lab=vss}
C {lab_pin.sym} 520 21840 0 0 {name=l606 lab=row6}
C {lab_pin.sym} 520 21860 0 0 {name=l607 lab=col0}
C {lab_pin.sym} 520 21880 0 0 {name=l608 lab=clk7}
C {lab_pin.sym} 600 21750 1 0 {name=l609 lab=vddd}
C {lab_pin.sym} 600 21930 3 0 {name=l610 lab=vss}
C {switch_msb.sym} 200 22620 0 0 {name=Xcell58}
C {lab_pin.sym} 280 22600 0 1 {name=l611 lab=outp}
C {lab_pin.sym} 280 22620 0 1 {name=l612 lab=outn}
C {lab_pin.sym} 280 22640 0 1 {name=l613 lab=k58}
C {lab_pin.sym} 120 22580 0 0 {name=l614 lab=vb2}
C {lab_pin.sym} 120 22600 0 0 {name=l615 lab=vss}
C {lab_pin.sym} 120 22620 0 0 {name=l616 lab=row6}
C {lab_pin.sym} 120 22640 0 0 {name=l617 lab=col1}
C {lab_pin.sym} 120 22660 0 0 {name=l618 lab=clk7}
C {lab_pin.sym} 200 22530 1 0 {name=l619 lab=vddd}
C {lab_pin.sym} 200 22710 3 0 {name=l620 lab=vss}
C {switch_msb.sym} 600 22620 0 0 {name=Xcell59}
C {lab_pin.sym} 680 22600 0 1 {name=l621 lab=outp}
C {lab_pin.sym} 680 22620 0 1 {name=l622 lab=outn}
C {lab_pin.sym} 680 22640 0 1 {name=l623 lab=k59}
C {lab_pin.sym} 520 22580 0 0 {name=l624 lab=vb2}
C {lab_pin.sym} 520 22600 0 0 {name=l625 lab=vss}
C {lab_pin.sym} 520 22620 0 0 {name=l626 lab=row6}
C {lab_pin.sym} 520 22640 0 0 {name=l627 lab=col2}
C {lab_pin.sym} 520 22660 0 0 {name=l628 lab=clk7}
C {lab_pin.sym} 600 22530 1 0 {name=l629 lab=vddd}
C {lab_pin.sym} 600 22710 3 0 {name=l630 lab=vss}
C {switch_msb.sym} 200 23400 0 0 {name=Xcell60}
C {lab_pin.sym} 280 23380 0 1 {name=l631 lab=outp}
C {lab_pin.sym} 280 23400 0 1 {name=l632 lab=outn}
C {lab_pin.sym} 280 23420 0 1 {name=l633 lab=k60}
C {lab_pin.sym} 120 23360 0 0 {name=l634 lab=vb2}
C {lab_pin.sym} 120 23380 0 0 {name=l635 lab=vss}
C {lab_pin.sym} 120 23400 0 0 {name=l636 lab=row6}
C {lab_pin.sym} 120 23420 0 0 {name=l637 lab=col3}
C {lab_pin.sym} 120 23440 0 0 {name=l638 lab=clk7}
C {lab_pin.sym} 200 23310 1 0 {name=l639 lab=vddd}
C {lab_pin.sym} 200 23490 3 0 {name=l640 lab=vss}
C {switch_msb.sym} 600 23400 0 0 {name=Xcell61}
C {lab_pin.sym} 680 23380 0 1 {name=l641 lab=outp}
C {lab_pin.sym} 680 23400 0 1 {name=l642 lab=outn}
C {lab_pin.sym} 680 23420 0 1 {name=l643 lab=k61}
C {lab_pin.sym} 520 23360 0 0 {name=l644 lab=vb2}
C {lab_pin.sym} 520 23380 0 0 {name=l645 lab=vss}
C {lab_pin.sym} 520 23400 0 0 {name=l646 lab=row6}
C {lab_pin.sym} 520 23420 0 0 {name=l647 lab=col4}
C {lab_pin.sym} 520 23440 0 0 {name=l648 lab=clk7}
C {lab_pin.sym} 600 23310 1 0 {name=l649 lab=vddd}
C {lab_pin.sym} 600 23490 3 0 {name=l650 lab=vss}
C {switch_msb.sym} 200 24180 0 0 {name=Xcell62}
C {lab_pin.sym} 280 24160 0 1 {name=l651 lab=outp}
C {lab_pin.sym} 280 24180 0 1 {name=l652 lab=outn}
C {lab_pin.sym} 280 24200 0 1 {name=l653 lab=k62}
C {lab_pin.sym} 120 24140 0 0 {name=l654 lab=vb2}
C {lab_pin.sym} 120 24160 0 0 {name=l655 lab=vss}
C {lab_pin.sym} 120 24180 0 0 {name=l656 lab=row6}
C {lab_pin.sym} 120 24200 0 0 {name=l657 lab=col5}
C {lab_pin.sym} 120 24220 0 0 {name=l658 lab=clk7}
C {lab_pin.sym} 200 24090 1 0 {name=l659 lab=vddd}
C {lab_pin.sym} 200 24270 3 0 {name=l660 lab=vss}
C {switch_msb.sym} 600 24180 0 0 {name=Xcell63}
C {lab_pin.sym} 680 24160 0 1 {name=l661 lab=outp}
C {lab_pin.sym} 680 24180 0 1 {name=l662 lab=outn}
C {lab_pin.sym} 680 24200 0 1 {name=l663 lab=k63}
C {lab_pin.sym} 520 24140 0 0 {name=l664 lab=vb2}
C {lab_pin.sym} 520 24160 0 0 {name=l665 lab=vss}
C {lab_pin.sym} 520 24180 0 0 {name=l666 lab=row6}
C {lab_pin.sym} 520 24200 0 0 {name=l667 lab=col6}
C {lab_pin.sym} 520 24220 0 0 {name=l668 lab=clk7}
C {lab_pin.sym} 600 24090 1 0 {name=l669 lab=vddd}
C {lab_pin.sym} 600 24270 3 0 {name=l670 lab=vss}
C {switch_bit0.sym} 200 24960 0 0 {name=Xbit0}
C {lab_pin.sym} 280 24940 0 1 {name=l671 lab=outp}
C {lab_pin.sym} 280 24960 0 1 {name=l672 lab=outn}
C {lab_pin.sym} 280 24980 0 1 {name=l673 lab=b0}
C {lab_pin.sym} 120 24940 0 0 {name=l674 lab=vb2}
C {lab_pin.sym} 120 24960 0 0 {name=l675 lab=bit0}
C {lab_pin.sym} 120 24980 0 0 {name=l676 lab=clkb}
C {lab_pin.sym} 200 24890 1 0 {name=l677 lab=vddd}
C {lab_pin.sym} 200 25030 3 0 {name=l678 lab=vss}
C {switch_bit1.sym} 600 24960 0 0 {name=Xbit1}
C {lab_pin.sym} 680 24940 0 1 {name=l679 lab=outp}
C {lab_pin.sym} 680 24960 0 1 {name=l680 lab=outn}
C {lab_pin.sym} 680 24980 0 1 {name=l681 lab=b1}
C {lab_pin.sym} 520 24940 0 0 {name=l682 lab=vb2}
C {lab_pin.sym} 520 24960 0 0 {name=l683 lab=bit1}
C {lab_pin.sym} 520 24980 0 0 {name=l684 lab=clkb}
C {lab_pin.sym} 600 24890 1 0 {name=l685 lab=vddd}
C {lab_pin.sym} 600 25030 3 0 {name=l686 lab=vss}
C {switch_bit2.sym} 200 25740 0 0 {name=Xbit2}
C {lab_pin.sym} 280 25720 0 1 {name=l687 lab=outp}
C {lab_pin.sym} 280 25740 0 1 {name=l688 lab=outn}
C {lab_pin.sym} 280 25760 0 1 {name=l689 lab=b2}
C {lab_pin.sym} 120 25720 0 0 {name=l690 lab=vb2}
C {lab_pin.sym} 120 25740 0 0 {name=l691 lab=bit2}
C {lab_pin.sym} 120 25760 0 0 {name=l692 lab=clkb}
C {lab_pin.sym} 200 25670 1 0 {name=l693 lab=vddd}
C {lab_pin.sym} 200 25810 3 0 {name=l694 lab=vss}
C {switch_bit3.sym} 600 25740 0 0 {name=Xbit3}
C {lab_pin.sym} 680 25720 0 1 {name=l695 lab=outp}
C {lab_pin.sym} 680 25740 0 1 {name=l696 lab=outn}
C {lab_pin.sym} 680 25760 0 1 {name=l697 lab=b3}
C {lab_pin.sym} 520 25720 0 0 {name=l698 lab=vb2}
C {lab_pin.sym} 520 25740 0 0 {name=l699 lab=bit3}
C {lab_pin.sym} 520 25760 0 0 {name=l700 lab=clkb}
C {lab_pin.sym} 600 25670 1 0 {name=l701 lab=vddd}
C {lab_pin.sym} 600 25810 3 0 {name=l702 lab=vss}
C {opin.sym} 840 -140 0 0 {name=p1 lab=outp}
C {opin.sym} 840 -100 0 0 {name=p2 lab=outn}
C {iopin.sym} 840 -60 0 0 {name=p3 lab=k1}
C {iopin.sym} 840 -20 0 0 {name=p4 lab=k2}
C {iopin.sym} 840 20 0 0 {name=p5 lab=k3}
C {iopin.sym} 840 60 0 0 {name=p6 lab=k4}
C {iopin.sym} 840 100 0 0 {name=p7 lab=k5}
C {iopin.sym} 840 140 0 0 {name=p8 lab=k6}
C {iopin.sym} 840 180 0 0 {name=p9 lab=k7}
C {iopin.sym} 840 220 0 0 {name=p10 lab=k8}
C {iopin.sym} 840 260 0 0 {name=p11 lab=k9}
C {iopin.sym} 840 300 0 0 {name=p12 lab=k10}
C {iopin.sym} 840 340 0 0 {name=p13 lab=k11}
C {iopin.sym} 840 380 0 0 {name=p14 lab=k12}
C {iopin.sym} 840 420 0 0 {name=p15 lab=k13}
C {iopin.sym} 840 460 0 0 {name=p16 lab=k14}
C {iopin.sym} 840 500 0 0 {name=p17 lab=k15}
C {iopin.sym} 840 540 0 0 {name=p18 lab=k16}
C {iopin.sym} 840 580 0 0 {name=p19 lab=k17}
C {iopin.sym} 840 620 0 0 {name=p20 lab=k18}
C {iopin.sym} 840 660 0 0 {name=p21 lab=k19}
C {iopin.sym} 840 700 0 0 {name=p22 lab=k20}
C {iopin.sym} 840 740 0 0 {name=p23 lab=k21}
C {iopin.sym} 840 780 0 0 {name=p24 lab=k22}
C {iopin.sym} 840 820 0 0 {name=p25 lab=k23}
C {iopin.sym} 840 860 0 0 {name=p26 lab=k24}
C {iopin.sym} 840 900 0 0 {name=p27 lab=k25}
C {iopin.sym} 840 940 0 0 {name=p28 lab=k26}
C {iopin.sym} 840 980 0 0 {name=p29 lab=k27}
C {iopin.sym} 840 1020 0 0 {name=p30 lab=k28}
C {iopin.sym} 840 1060 0 0 {name=p31 lab=k29}
C {iopin.sym} 840 1100 0 0 {name=p32 lab=k30}
C {iopin.sym} 840 1140 0 0 {name=p33 lab=k31}
C {iopin.sym} 840 1180 0 0 {name=p34 lab=k32}
C {iopin.sym} 840 1220 0 0 {name=p35 lab=k33}
C {iopin.sym} 840 1260 0 0 {name=p36 lab=k34}
C {iopin.sym} 840 1300 0 0 {name=p37 lab=k35}
C {iopin.sym} 840 1340 0 0 {name=p38 lab=k36}
C {iopin.sym} 840 1380 0 0 {name=p39 lab=k37}
C {iopin.sym} 840 1420 0 0 {name=p40 lab=k38}
C {iopin.sym} 840 1460 0 0 {name=p41 lab=k39}
C {iopin.sym} 840 1500 0 0 {name=p42 lab=k40}
C {iopin.sym} 840 1540 0 0 {name=p43 lab=k41}
C {iopin.sym} 840 1580 0 0 {name=p44 lab=k42}
C {iopin.sym} 840 1620 0 0 {name=p45 lab=k43}
C {iopin.sym} 840 1660 0 0 {name=p46 lab=k44}
C {iopin.sym} 840 1700 0 0 {name=p47 lab=k45}
C {iopin.sym} 840 1740 0 0 {name=p48 lab=k46}
C {iopin.sym} 840 1780 0 0 {name=p49 lab=k47}
C {iopin.sym} 840 1820 0 0 {name=p50 lab=k48}
C {iopin.sym} 840 1860 0 0 {name=p51 lab=k49}
C {iopin.sym} 840 1900 0 0 {name=p52 lab=k50}
C {iopin.sym} 840 1940 0 0 {name=p53 lab=k51}
C {iopin.sym} 840 1980 0 0 {name=p54 lab=k52}
C {iopin.sym} 840 2020 0 0 {name=p55 lab=k53}
C {iopin.sym} 840 2060 0 0 {name=p56 lab=k54}
C {iopin.sym} 840 2100 0 0 {name=p57 lab=k55}
C {iopin.sym} 840 2140 0 0 {name=p58 lab=k56}
C {iopin.sym} 840 2180 0 0 {name=p59 lab=k57}
C {iopin.sym} 840 2220 0 0 {name=p60 lab=k58}
C {iopin.sym} 840 2260 0 0 {name=p61 lab=k59}
C {iopin.sym} 840 2300 0 0 {name=p62 lab=k60}
C {iopin.sym} 840 2340 0 0 {name=p63 lab=k61}
C {iopin.sym} 840 2380 0 0 {name=p64 lab=k62}
C {iopin.sym} 840 2420 0 0 {name=p65 lab=k63}
C {iopin.sym} 840 2460 0 0 {name=p66 lab=b0}
C {iopin.sym} 840 2500 0 0 {name=p67 lab=b1}
C {iopin.sym} 840 2540 0 0 {name=p68 lab=b2}
C {iopin.sym} 840 2580 0 0 {name=p69 lab=b3}
C {ipin.sym} -160 -140 0 0 {name=p70 lab=vb2}
C {ipin.sym} -160 -100 0 0 {name=p71 lab=d9}
C {ipin.sym} -160 -60 0 0 {name=p72 lab=d8}
C {ipin.sym} -160 -20 0 0 {name=p73 lab=d7}
C {ipin.sym} -160 20 0 0 {name=p74 lab=d6}
C {ipin.sym} -160 60 0 0 {name=p75 lab=d5}
C {ipin.sym} -160 100 0 0 {name=p76 lab=d4}
C {ipin.sym} -160 140 0 0 {name=p77 lab=d3}
C {ipin.sym} -160 180 0 0 {name=p78 lab=d2}
C {ipin.sym} -160 220 0 0 {name=p79 lab=d1}
C {ipin.sym} -160 260 0 0 {name=p80 lab=d0}
C {ipin.sym} -160 300 0 0 {name=p81 lab=clk}
C {iopin.sym} 840 2620 0 0 {name=p82 lab=vddd}
C {iopin.sym} 840 2660 0 0 {name=p83 lab=vss}
