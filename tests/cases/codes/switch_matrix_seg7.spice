* switch_matrix at SEG 7 with the test decoder of tests/cases/codes/make_case.py
.subckt switch_matrix outp outn k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27
+ k28 k29 k30 k31 k32 k33 k34 k35 k36 k37 k38 k39 k40 k41 k42 k43 k44 k45 k46 k47 k48 k49 k50 k51 k52 k53 k54 k55 k56 k57 k58 k59 k60
+ k61 k62 k63 k64 k65 k66 k67 k68 k69 k70 k71 k72 k73 k74 k75 k76 k77 k78 k79 k80 k81 k82 k83 k84 k85 k86 k87 k88 k89 k90 k91 k92 k93
+ k94 k95 k96 k97 k98 k99 k100 k101 k102 k103 k104 k105 k106 k107 k108 k109 k110 k111 k112 k113 k114 k115 k116 k117 k118 k119 k120 k121
+ k122 k123 k124 k125 k126 k127 b0 b1 b2 vb2 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk vddd vss
*.PININFO outp:O outn:O k1:B k2:B k3:B k4:B k5:B k6:B k7:B k8:B k9:B k10:B k11:B k12:B k13:B k14:B k15:B k16:B k17:B k18:B k19:B
*+ k20:B k21:B k22:B k23:B k24:B k25:B k26:B k27:B k28:B k29:B k30:B k31:B k32:B k33:B k34:B k35:B k36:B k37:B k38:B k39:B k40:B k41:B
*+ k42:B k43:B k44:B k45:B k46:B k47:B k48:B k49:B k50:B k51:B k52:B k53:B k54:B k55:B k56:B k57:B k58:B k59:B k60:B k61:B k62:B k63:B
*+ k64:B k65:B k66:B k67:B k68:B k69:B k70:B k71:B k72:B k73:B k74:B k75:B k76:B k77:B k78:B k79:B k80:B k81:B k82:B k83:B k84:B k85:B
*+ k86:B k87:B k88:B k89:B k90:B k91:B k92:B k93:B k94:B k95:B k96:B k97:B k98:B k99:B k100:B k101:B k102:B k103:B k104:B k105:B k106:B
*+ k107:B k108:B k109:B k110:B k111:B k112:B k113:B k114:B k115:B k116:B k117:B k118:B k119:B k120:B k121:B k122:B k123:B k124:B k125:B
*+ k126:B k127:B b0:B b1:B b2:B vb2:I d9:I d8:I d7:I d6:I d5:I d4:I d3:I d2:I d1:I d0:I clk:I vddd:B vss:B
Xdecode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 col0
+ col1 col2 col3 col4 col5 col6 bit0 bit1 bit2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ clkb vddd vss decoder
Xcell1 outp outn k1 vb2 row0 vddd col0 clk0 vddd vss switch_msb
Xcell2 outp outn k2 vb2 row0 vddd col1 clk0 vddd vss switch_msb
Xcell3 outp outn k3 vb2 row0 vddd col2 clk0 vddd vss switch_msb
Xcell4 outp outn k4 vb2 row0 vddd col3 clk0 vddd vss switch_msb
Xcell5 outp outn k5 vb2 row0 vddd col4 clk0 vddd vss switch_msb
Xcell6 outp outn k6 vb2 row0 vddd col5 clk0 vddd vss switch_msb
Xcell7 outp outn k7 vb2 row0 vddd col6 clk0 vddd vss switch_msb
Xcell8 outp outn k8 vb2 row0 vddd vss clk0 vddd vss switch_msb
Xcell9 outp outn k9 vb2 row1 row0 col0 clk1 vddd vss switch_msb
Xcell10 outp outn k10 vb2 row1 row0 col1 clk1 vddd vss switch_msb
Xcell11 outp outn k11 vb2 row1 row0 col2 clk1 vddd vss switch_msb
Xcell12 outp outn k12 vb2 row1 row0 col3 clk1 vddd vss switch_msb
Xcell13 outp outn k13 vb2 row1 row0 col4 clk1 vddd vss switch_msb
Xcell14 outp outn k14 vb2 row1 row0 col5 clk1 vddd vss switch_msb
Xcell15 outp outn k15 vb2 row1 row0 col6 clk1 vddd vss switch_msb
Xcell16 outp outn k16 vb2 row1 row0 vss clk1 vddd vss switch_msb
Xcell17 outp outn k17 vb2 row2 row1 col0 clk2 vddd vss switch_msb
Xcell18 outp outn k18 vb2 row2 row1 col1 clk2 vddd vss switch_msb
Xcell19 outp outn k19 vb2 row2 row1 col2 clk2 vddd vss switch_msb
Xcell20 outp outn k20 vb2 row2 row1 col3 clk2 vddd vss switch_msb
Xcell21 outp outn k21 vb2 row2 row1 col4 clk2 vddd vss switch_msb
Xcell22 outp outn k22 vb2 row2 row1 col5 clk2 vddd vss switch_msb
Xcell23 outp outn k23 vb2 row2 row1 col6 clk2 vddd vss switch_msb
Xcell24 outp outn k24 vb2 row2 row1 vss clk2 vddd vss switch_msb
Xcell25 outp outn k25 vb2 row3 row2 col0 clk3 vddd vss switch_msb
Xcell26 outp outn k26 vb2 row3 row2 col1 clk3 vddd vss switch_msb
Xcell27 outp outn k27 vb2 row3 row2 col2 clk3 vddd vss switch_msb
Xcell28 outp outn k28 vb2 row3 row2 col3 clk3 vddd vss switch_msb
Xcell29 outp outn k29 vb2 row3 row2 col4 clk3 vddd vss switch_msb
Xcell30 outp outn k30 vb2 row3 row2 col5 clk3 vddd vss switch_msb
Xcell31 outp outn k31 vb2 row3 row2 col6 clk3 vddd vss switch_msb
Xcell32 outp outn k32 vb2 row3 row2 vss clk3 vddd vss switch_msb
Xcell33 outp outn k33 vb2 row4 row3 col0 clk4 vddd vss switch_msb
Xcell34 outp outn k34 vb2 row4 row3 col1 clk4 vddd vss switch_msb
Xcell35 outp outn k35 vb2 row4 row3 col2 clk4 vddd vss switch_msb
Xcell36 outp outn k36 vb2 row4 row3 col3 clk4 vddd vss switch_msb
Xcell37 outp outn k37 vb2 row4 row3 col4 clk4 vddd vss switch_msb
Xcell38 outp outn k38 vb2 row4 row3 col5 clk4 vddd vss switch_msb
Xcell39 outp outn k39 vb2 row4 row3 col6 clk4 vddd vss switch_msb
Xcell40 outp outn k40 vb2 row4 row3 vss clk4 vddd vss switch_msb
Xcell41 outp outn k41 vb2 row5 row4 col0 clk5 vddd vss switch_msb
Xcell42 outp outn k42 vb2 row5 row4 col1 clk5 vddd vss switch_msb
Xcell43 outp outn k43 vb2 row5 row4 col2 clk5 vddd vss switch_msb
Xcell44 outp outn k44 vb2 row5 row4 col3 clk5 vddd vss switch_msb
Xcell45 outp outn k45 vb2 row5 row4 col4 clk5 vddd vss switch_msb
Xcell46 outp outn k46 vb2 row5 row4 col5 clk5 vddd vss switch_msb
Xcell47 outp outn k47 vb2 row5 row4 col6 clk5 vddd vss switch_msb
Xcell48 outp outn k48 vb2 row5 row4 vss clk5 vddd vss switch_msb
Xcell49 outp outn k49 vb2 row6 row5 col0 clk6 vddd vss switch_msb
Xcell50 outp outn k50 vb2 row6 row5 col1 clk6 vddd vss switch_msb
Xcell51 outp outn k51 vb2 row6 row5 col2 clk6 vddd vss switch_msb
Xcell52 outp outn k52 vb2 row6 row5 col3 clk6 vddd vss switch_msb
Xcell53 outp outn k53 vb2 row6 row5 col4 clk6 vddd vss switch_msb
Xcell54 outp outn k54 vb2 row6 row5 col5 clk6 vddd vss switch_msb
Xcell55 outp outn k55 vb2 row6 row5 col6 clk6 vddd vss switch_msb
Xcell56 outp outn k56 vb2 row6 row5 vss clk6 vddd vss switch_msb
Xcell57 outp outn k57 vb2 row7 row6 col0 clk7 vddd vss switch_msb
Xcell58 outp outn k58 vb2 row7 row6 col1 clk7 vddd vss switch_msb
Xcell59 outp outn k59 vb2 row7 row6 col2 clk7 vddd vss switch_msb
Xcell60 outp outn k60 vb2 row7 row6 col3 clk7 vddd vss switch_msb
Xcell61 outp outn k61 vb2 row7 row6 col4 clk7 vddd vss switch_msb
Xcell62 outp outn k62 vb2 row7 row6 col5 clk7 vddd vss switch_msb
Xcell63 outp outn k63 vb2 row7 row6 col6 clk7 vddd vss switch_msb
Xcell64 outp outn k64 vb2 row7 row6 vss clk7 vddd vss switch_msb
Xcell65 outp outn k65 vb2 row8 row7 col0 clk8 vddd vss switch_msb
Xcell66 outp outn k66 vb2 row8 row7 col1 clk8 vddd vss switch_msb
Xcell67 outp outn k67 vb2 row8 row7 col2 clk8 vddd vss switch_msb
Xcell68 outp outn k68 vb2 row8 row7 col3 clk8 vddd vss switch_msb
Xcell69 outp outn k69 vb2 row8 row7 col4 clk8 vddd vss switch_msb
Xcell70 outp outn k70 vb2 row8 row7 col5 clk8 vddd vss switch_msb
Xcell71 outp outn k71 vb2 row8 row7 col6 clk8 vddd vss switch_msb
Xcell72 outp outn k72 vb2 row8 row7 vss clk8 vddd vss switch_msb
Xcell73 outp outn k73 vb2 row9 row8 col0 clk9 vddd vss switch_msb
Xcell74 outp outn k74 vb2 row9 row8 col1 clk9 vddd vss switch_msb
Xcell75 outp outn k75 vb2 row9 row8 col2 clk9 vddd vss switch_msb
Xcell76 outp outn k76 vb2 row9 row8 col3 clk9 vddd vss switch_msb
Xcell77 outp outn k77 vb2 row9 row8 col4 clk9 vddd vss switch_msb
Xcell78 outp outn k78 vb2 row9 row8 col5 clk9 vddd vss switch_msb
Xcell79 outp outn k79 vb2 row9 row8 col6 clk9 vddd vss switch_msb
Xcell80 outp outn k80 vb2 row9 row8 vss clk9 vddd vss switch_msb
Xcell81 outp outn k81 vb2 row10 row9 col0 clk10 vddd vss switch_msb
Xcell82 outp outn k82 vb2 row10 row9 col1 clk10 vddd vss switch_msb
Xcell83 outp outn k83 vb2 row10 row9 col2 clk10 vddd vss switch_msb
Xcell84 outp outn k84 vb2 row10 row9 col3 clk10 vddd vss switch_msb
Xcell85 outp outn k85 vb2 row10 row9 col4 clk10 vddd vss switch_msb
Xcell86 outp outn k86 vb2 row10 row9 col5 clk10 vddd vss switch_msb
Xcell87 outp outn k87 vb2 row10 row9 col6 clk10 vddd vss switch_msb
Xcell88 outp outn k88 vb2 row10 row9 vss clk10 vddd vss switch_msb
Xcell89 outp outn k89 vb2 row11 row10 col0 clk11 vddd vss switch_msb
Xcell90 outp outn k90 vb2 row11 row10 col1 clk11 vddd vss switch_msb
Xcell91 outp outn k91 vb2 row11 row10 col2 clk11 vddd vss switch_msb
Xcell92 outp outn k92 vb2 row11 row10 col3 clk11 vddd vss switch_msb
Xcell93 outp outn k93 vb2 row11 row10 col4 clk11 vddd vss switch_msb
Xcell94 outp outn k94 vb2 row11 row10 col5 clk11 vddd vss switch_msb
Xcell95 outp outn k95 vb2 row11 row10 col6 clk11 vddd vss switch_msb
Xcell96 outp outn k96 vb2 row11 row10 vss clk11 vddd vss switch_msb
Xcell97 outp outn k97 vb2 row12 row11 col0 clk12 vddd vss switch_msb
Xcell98 outp outn k98 vb2 row12 row11 col1 clk12 vddd vss switch_msb
Xcell99 outp outn k99 vb2 row12 row11 col2 clk12 vddd vss switch_msb
Xcell100 outp outn k100 vb2 row12 row11 col3 clk12 vddd vss switch_msb
Xcell101 outp outn k101 vb2 row12 row11 col4 clk12 vddd vss switch_msb
Xcell102 outp outn k102 vb2 row12 row11 col5 clk12 vddd vss switch_msb
Xcell103 outp outn k103 vb2 row12 row11 col6 clk12 vddd vss switch_msb
Xcell104 outp outn k104 vb2 row12 row11 vss clk12 vddd vss switch_msb
Xcell105 outp outn k105 vb2 row13 row12 col0 clk13 vddd vss switch_msb
Xcell106 outp outn k106 vb2 row13 row12 col1 clk13 vddd vss switch_msb
Xcell107 outp outn k107 vb2 row13 row12 col2 clk13 vddd vss switch_msb
Xcell108 outp outn k108 vb2 row13 row12 col3 clk13 vddd vss switch_msb
Xcell109 outp outn k109 vb2 row13 row12 col4 clk13 vddd vss switch_msb
Xcell110 outp outn k110 vb2 row13 row12 col5 clk13 vddd vss switch_msb
Xcell111 outp outn k111 vb2 row13 row12 col6 clk13 vddd vss switch_msb
Xcell112 outp outn k112 vb2 row13 row12 vss clk13 vddd vss switch_msb
Xcell113 outp outn k113 vb2 row14 row13 col0 clk14 vddd vss switch_msb
Xcell114 outp outn k114 vb2 row14 row13 col1 clk14 vddd vss switch_msb
Xcell115 outp outn k115 vb2 row14 row13 col2 clk14 vddd vss switch_msb
Xcell116 outp outn k116 vb2 row14 row13 col3 clk14 vddd vss switch_msb
Xcell117 outp outn k117 vb2 row14 row13 col4 clk14 vddd vss switch_msb
Xcell118 outp outn k118 vb2 row14 row13 col5 clk14 vddd vss switch_msb
Xcell119 outp outn k119 vb2 row14 row13 col6 clk14 vddd vss switch_msb
Xcell120 outp outn k120 vb2 row14 row13 vss clk14 vddd vss switch_msb
Xcell121 outp outn k121 vb2 vss row14 col0 clk15 vddd vss switch_msb
Xcell122 outp outn k122 vb2 vss row14 col1 clk15 vddd vss switch_msb
Xcell123 outp outn k123 vb2 vss row14 col2 clk15 vddd vss switch_msb
Xcell124 outp outn k124 vb2 vss row14 col3 clk15 vddd vss switch_msb
Xcell125 outp outn k125 vb2 vss row14 col4 clk15 vddd vss switch_msb
Xcell126 outp outn k126 vb2 vss row14 col5 clk15 vddd vss switch_msb
Xcell127 outp outn k127 vb2 vss row14 col6 clk15 vddd vss switch_msb
Xbit0 outp outn b0 vb2 bit0 clkb vddd vss switch_bit0
Xbit1 outp outn b1 vb2 bit1 clkb vddd vss switch_bit1
Xbit2 outp outn b2 vb2 bit2 clkb vddd vss switch_bit2
.ends

* expanding   symbol:  decoder.sym # of pins=55
.subckt decoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14
+ col0 col1 col2 col3 col4 col5 col6 bit0 bit1 bit2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14
+ clk15 clkb vddd vss
*.PININFO d9:I d8:I d7:I d6:I d5:I d4:I d3:I d2:I d1:I d0:I clk:I row0:O row1:O row2:O row3:O row4:O row5:O row6:O row7:O row8:O
*+ row9:O row10:O row11:O row12:O row13:O row14:O col0:O col1:O col2:O col3:O col4:O col5:O col6:O bit0:O bit1:O bit2:O clk0:O clk1:O
*+ clk2:O clk3:O clk4:O clk5:O clk6:O clk7:O clk8:O clk9:O clk10:O clk11:O clk12:O clk13:O clk14:O clk15:O clkb:O vddd:B vss:B
Xg0 d7 d6 n0 vddd vss nor2
Xg1 n0 n1 vddd vss inverter
Xg2 d8 n1 n2 vddd vss nor2
Xg3 n2 n3 vddd vss inverter
Xg4 d9 n3 n4 vddd vss nor2
Xg5 n4 n5 vddd vss inverter
Xg6 n5 n6 vddd vss inverter
Xg7 n6 row0 vddd vss inverter
Xg8 d8 d7 n8 vddd vss nor2
Xg9 n8 n9 vddd vss inverter
Xg10 d9 n9 n10 vddd vss nor2
Xg11 n10 n11 vddd vss inverter
Xg12 n11 n12 vddd vss inverter
Xg13 n12 row1 vddd vss inverter
Xg14 d7 d6 n14 vddd vss nand2
Xg15 n14 n15 vddd vss inverter
Xg16 d8 n15 n16 vddd vss nor2
Xg17 n16 n17 vddd vss inverter
Xg18 d9 n17 n18 vddd vss nor2
Xg19 n18 n19 vddd vss inverter
Xg20 n19 n20 vddd vss inverter
Xg21 n20 row2 vddd vss inverter
Xg22 d9 d8 n22 vddd vss nor2
Xg23 n22 n23 vddd vss inverter
Xg24 n23 n24 vddd vss inverter
Xg25 n24 row3 vddd vss inverter
Xg26 d8 n1 n26 vddd vss nand2
Xg27 n26 n27 vddd vss inverter
Xg28 d9 n27 n28 vddd vss nor2
Xg29 n28 n29 vddd vss inverter
Xg30 n29 n30 vddd vss inverter
Xg31 n30 row4 vddd vss inverter
Xg32 d8 d7 n32 vddd vss nand2
Xg33 n32 n33 vddd vss inverter
Xg34 d9 n33 n34 vddd vss nor2
Xg35 n34 n35 vddd vss inverter
Xg36 n35 n36 vddd vss inverter
Xg37 n36 row5 vddd vss inverter
Xg38 d8 n15 n38 vddd vss nand2
Xg39 n38 n39 vddd vss inverter
Xg40 d9 n39 n40 vddd vss nor2
Xg41 n40 n41 vddd vss inverter
Xg42 n41 n42 vddd vss inverter
Xg43 n42 row6 vddd vss inverter
Xg44 d9 n44 vddd vss inverter
Xg45 n44 row7 vddd vss inverter
Xg46 d9 n3 n46 vddd vss nand2
Xg47 n46 n47 vddd vss inverter
Xg48 n47 n48 vddd vss inverter
Xg49 n48 row8 vddd vss inverter
Xg50 d9 n9 n50 vddd vss nand2
Xg51 n50 n51 vddd vss inverter
Xg52 n51 n52 vddd vss inverter
Xg53 n52 row9 vddd vss inverter
Xg54 d9 n17 n54 vddd vss nand2
Xg55 n54 n55 vddd vss inverter
Xg56 n55 n56 vddd vss inverter
Xg57 n56 row10 vddd vss inverter
Xg58 d9 d8 n58 vddd vss nand2
Xg59 n58 n59 vddd vss inverter
Xg60 n59 n60 vddd vss inverter
Xg61 n60 row11 vddd vss inverter
Xg62 d9 n27 n62 vddd vss nand2
Xg63 n62 n63 vddd vss inverter
Xg64 n63 n64 vddd vss inverter
Xg65 n64 row12 vddd vss inverter
Xg66 d9 n33 n66 vddd vss nand2
Xg67 n66 n67 vddd vss inverter
Xg68 n67 n68 vddd vss inverter
Xg69 n68 row13 vddd vss inverter
Xg70 d9 n39 n70 vddd vss nand2
Xg71 n70 n71 vddd vss inverter
Xg72 n71 n72 vddd vss inverter
Xg73 n72 row14 vddd vss inverter
Xg74 d4 d3 n74 vddd vss nor2
Xg75 n74 n75 vddd vss inverter
Xg76 d5 n75 n76 vddd vss nor2
Xg77 n76 n77 vddd vss inverter
Xg78 n77 n78 vddd vss inverter
Xg79 n78 col0 vddd vss inverter
Xg80 d5 d4 n80 vddd vss nor2
Xg81 n80 n81 vddd vss inverter
Xg82 n81 n82 vddd vss inverter
Xg83 n82 col1 vddd vss inverter
Xg84 d4 d3 n84 vddd vss nand2
Xg85 n84 n85 vddd vss inverter
Xg86 d5 n85 n86 vddd vss nor2
Xg87 n86 n87 vddd vss inverter
Xg88 n87 n88 vddd vss inverter
Xg89 n88 col2 vddd vss inverter
Xg90 d5 n90 vddd vss inverter
Xg91 n90 col3 vddd vss inverter
Xg92 d5 n75 n92 vddd vss nand2
Xg93 n92 n93 vddd vss inverter
Xg94 n93 n94 vddd vss inverter
Xg95 n94 col4 vddd vss inverter
Xg96 d5 d4 n96 vddd vss nand2
Xg97 n96 n97 vddd vss inverter
Xg98 n97 n98 vddd vss inverter
Xg99 n98 col5 vddd vss inverter
Xg100 d5 n85 n100 vddd vss nand2
Xg101 n100 n101 vddd vss inverter
Xg102 n101 n102 vddd vss inverter
Xg103 n102 col6 vddd vss inverter
Xg104 d2 n104 vddd vss inverter
Xg105 n104 bit2 vddd vss inverter
Xg106 d1 n106 vddd vss inverter
Xg107 n106 bit1 vddd vss inverter
Xg108 d0 n108 vddd vss inverter
Xg109 n108 bit0 vddd vss inverter
Xg110 clk n110 vddd vss inverter
Xg111 n110 clk0 vddd vss inverter
Xg112 n110 clk1 vddd vss inverter
Xg113 n110 clk2 vddd vss inverter
Xg114 n110 clk3 vddd vss inverter
Xg115 n110 clk4 vddd vss inverter
Xg116 n110 clk5 vddd vss inverter
Xg117 n110 clk6 vddd vss inverter
Xg118 n110 clk7 vddd vss inverter
Xg119 n110 clk8 vddd vss inverter
Xg120 n110 clk9 vddd vss inverter
Xg121 n110 clk10 vddd vss inverter
Xg122 n110 clk11 vddd vss inverter
Xg123 n110 clk12 vddd vss inverter
Xg124 n110 clk13 vddd vss inverter
Xg125 n110 clk14 vddd vss inverter
Xg126 n110 clk15 vddd vss inverter
Xg127 n110 clkb vddd vss inverter
.ends


* expanding   symbol:  switch_msb.sym # of pins=10
.subckt switch_msb outp outn src vb2 row previous_row column clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I row:I previous_row:I column:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 m=1
Xgate previous_row column row off vddd vss aoi21
Xinvert_0 off on vddd vss inverter
Xinvert_1 off on vddd vss inverter
Xdriver on clk inp inn vddd vss driver
.ends


* expanding   symbol:  switch_bit0.sym # of pins=8
.subckt switch_bit0 outp outn src vb2 data clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I data:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m=1
Xgate data vddd vss off vddd vss aoi21
Xinvert_0 off on vddd vss inverter
Xinvert_1 off on vddd vss inverter
Xdriver on clk inp inn vddd vss driver
.ends


* expanding   symbol:  switch_bit1.sym # of pins=8
.subckt switch_bit1 outp outn src vb2 data clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I data:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
Xgate data vddd vss off vddd vss aoi21
Xinvert_0 off on vddd vss inverter
Xinvert_1 off on vddd vss inverter
Xdriver on clk inp inn vddd vss driver
.ends


* expanding   symbol:  switch_bit2.sym # of pins=8
.subckt switch_bit2 outp outn src vb2 data clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I data:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 m=1
Xgate data vddd vss off vddd vss aoi21
Xinvert_0 off on vddd vss inverter
Xinvert_1 off on vddd vss inverter
Xdriver on clk inp inn vddd vss driver
.ends


* expanding   symbol:  nor2.sym # of pins=5
.subckt nor2 a b y vddd vss
*.PININFO a:I b:I y:O vddd:B vss:B
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 mid a vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMP2 y b mid vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
.ends


* expanding   symbol:  inverter.sym # of pins=4
.subckt inverter a y vddd vss
*.PININFO a:I y:O vddd:B vss:B
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 y a vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
.ends


* expanding   symbol:  nand2.sym # of pins=5
.subckt nand2 a b y vddd vss
*.PININFO a:I b:I y:O vddd:B vss:B
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP1 y a vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP2 y b vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
.ends


* expanding   symbol:  aoi21.sym # of pins=6
.subckt aoi21 a1 a2 b y vddd vss
*.PININFO a1:I a2:I b:I y:O vddd:B vss:B
XMN1 y a1 mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN2 mid a2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN3 y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP1 pmid a1 vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 nf=1 m=1
XMP2 pmid a2 vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 nf=1 m=1
XMP3 y b pmid vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 nf=1 m=1
.ends


* expanding   symbol:  driver.sym # of pins=6
.subckt driver d clk inp inn vddd vss
*.PININFO d:I clk:I inp:O inn:O vddd:B vss:B
XMN0 dn d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP0 dn d vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN3 q qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP3 q qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN4 qn q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP4 qn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN5a inp qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP5a inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP5b inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP5c inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP5d inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP5e inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP5f inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP5g inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP5h inp qn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN6a inn q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP6a inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP6b inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP6c inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP6d inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP6e inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP6f inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP6g inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP6h inn q vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN1 q clk d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN2 qn clk dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

