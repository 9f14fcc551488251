* switch_matrix at SEG 6 with the test decoder of tests/cases/codes/make_case.py
.subckt switch_matrix outp outn k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27
+ k28 k29 k30 k31 k32 k33 k34 k35 k36 k37 k38 k39 k40 k41 k42 k43 k44 k45 k46 k47 k48 k49 k50 k51 k52 k53 k54 k55 k56 k57 k58 k59 k60
+ k61 k62 k63 b0 b1 b2 b3 vb2 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk vddd vss
*.PININFO outp:O outn:O k1:B k2:B k3:B k4:B k5:B k6:B k7:B k8:B k9:B k10:B k11:B k12:B k13:B k14:B k15:B k16:B k17:B k18:B k19:B
*+ k20:B k21:B k22:B k23:B k24:B k25:B k26:B k27:B k28:B k29:B k30:B k31:B k32:B k33:B k34:B k35:B k36:B k37:B k38:B k39:B k40:B k41:B
*+ k42:B k43:B k44:B k45:B k46:B k47:B k48:B k49:B k50:B k51:B k52:B k53:B k54:B k55:B k56:B k57:B k58:B k59:B k60:B k61:B k62:B k63:B
*+ b0:B b1:B b2:B b3:B vb2:I d9:I d8:I d7:I d6:I d5:I d4:I d3:I d2:I d1:I d0:I clk:I vddd:B vss:B
Xdecode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 row3 row4 row5 row6 col0 col1 col2 col3 col4 col5 col6 bit0 bit1 bit2
+ bit3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkb vddd vss decoder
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
Xcell57 outp outn k57 vb2 vss row6 col0 clk7 vddd vss switch_msb
Xcell58 outp outn k58 vb2 vss row6 col1 clk7 vddd vss switch_msb
Xcell59 outp outn k59 vb2 vss row6 col2 clk7 vddd vss switch_msb
Xcell60 outp outn k60 vb2 vss row6 col3 clk7 vddd vss switch_msb
Xcell61 outp outn k61 vb2 vss row6 col4 clk7 vddd vss switch_msb
Xcell62 outp outn k62 vb2 vss row6 col5 clk7 vddd vss switch_msb
Xcell63 outp outn k63 vb2 vss row6 col6 clk7 vddd vss switch_msb
Xbit0 outp outn b0 vb2 bit0 clkb vddd vss switch_bit0
Xbit1 outp outn b1 vb2 bit1 clkb vddd vss switch_bit1
Xbit2 outp outn b2 vb2 bit2 clkb vddd vss switch_bit2
Xbit3 outp outn b3 vb2 bit3 clkb vddd vss switch_bit3
.ends

* expanding   symbol:  decoder.sym # of pins=40
.subckt decoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 row3 row4 row5 row6 col0 col1 col2 col3 col4 col5 col6 bit0 bit1
+ bit2 bit3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkb vddd vss
*.PININFO d9:I d8:I d7:I d6:I d5:I d4:I d3:I d2:I d1:I d0:I clk:I row0:O row1:O row2:O row3:O row4:O row5:O row6:O col0:O col1:O
*+ col2:O col3:O col4:O col5:O col6:O bit0:O bit1:O bit2:O bit3:O clk0:O clk1:O clk2:O clk3:O clk4:O clk5:O clk6:O clk7:O clkb:O vddd:B
*+ vss:B
Xg0 d8 d7 n0 vddd vss nor2
Xg1 n0 n1 vddd vss inverter
Xg2 d9 n1 n2 vddd vss nor2
Xg3 n2 n3 vddd vss inverter
Xg4 n3 n4 vddd vss inverter
Xg5 n4 row0 vddd vss inverter
Xg6 d9 d8 n6 vddd vss nor2
Xg7 n6 n7 vddd vss inverter
Xg8 n7 n8 vddd vss inverter
Xg9 n8 row1 vddd vss inverter
Xg10 d8 d7 n10 vddd vss nand2
Xg11 n10 n11 vddd vss inverter
Xg12 d9 n11 n12 vddd vss nor2
Xg13 n12 n13 vddd vss inverter
Xg14 n13 n14 vddd vss inverter
Xg15 n14 row2 vddd vss inverter
Xg16 d9 n16 vddd vss inverter
Xg17 n16 row3 vddd vss inverter
Xg18 d9 n1 n18 vddd vss nand2
Xg19 n18 n19 vddd vss inverter
Xg20 n19 n20 vddd vss inverter
Xg21 n20 row4 vddd vss inverter
Xg22 d9 d8 n22 vddd vss nand2
Xg23 n22 n23 vddd vss inverter
Xg24 n23 n24 vddd vss inverter
Xg25 n24 row5 vddd vss inverter
Xg26 d9 n11 n26 vddd vss nand2
Xg27 n26 n27 vddd vss inverter
Xg28 n27 n28 vddd vss inverter
Xg29 n28 row6 vddd vss inverter
Xg30 d5 d4 n30 vddd vss nor2
Xg31 n30 n31 vddd vss inverter
Xg32 d6 n31 n32 vddd vss nor2
Xg33 n32 n33 vddd vss inverter
Xg34 n33 n34 vddd vss inverter
Xg35 n34 col0 vddd vss inverter
Xg36 d6 d5 n36 vddd vss nor2
Xg37 n36 n37 vddd vss inverter
Xg38 n37 n38 vddd vss inverter
Xg39 n38 col1 vddd vss inverter
Xg40 d5 d4 n40 vddd vss nand2
Xg41 n40 n41 vddd vss inverter
Xg42 d6 n41 n42 vddd vss nor2
Xg43 n42 n43 vddd vss inverter
Xg44 n43 n44 vddd vss inverter
Xg45 n44 col2 vddd vss inverter
Xg46 d6 n46 vddd vss inverter
Xg47 n46 col3 vddd vss inverter
Xg48 d6 n31 n48 vddd vss nand2
Xg49 n48 n49 vddd vss inverter
Xg50 n49 n50 vddd vss inverter
Xg51 n50 col4 vddd vss inverter
Xg52 d6 d5 n52 vddd vss nand2
Xg53 n52 n53 vddd vss inverter
Xg54 n53 n54 vddd vss inverter
Xg55 n54 col5 vddd vss inverter
Xg56 d6 n41 n56 vddd vss nand2
Xg57 n56 n57 vddd vss inverter
Xg58 n57 n58 vddd vss inverter
Xg59 n58 col6 vddd vss inverter
Xg60 d3 n60 vddd vss inverter
Xg61 n60 bit3 vddd vss inverter
Xg62 d2 n62 vddd vss inverter
Xg63 n62 bit2 vddd vss inverter
Xg64 d1 n64 vddd vss inverter
Xg65 n64 bit1 vddd vss inverter
Xg66 d0 n66 vddd vss inverter
Xg67 n66 bit0 vddd vss inverter
Xg68 clk n68 vddd vss inverter
Xg69 n68 clk0 vddd vss inverter
Xg70 n68 clk1 vddd vss inverter
Xg71 n68 clk2 vddd vss inverter
Xg72 n68 clk3 vddd vss inverter
Xg73 n68 clk4 vddd vss inverter
Xg74 n68 clk5 vddd vss inverter
Xg75 n68 clk6 vddd vss inverter
Xg76 n68 clk7 vddd vss inverter
Xg77 n68 clkb vddd vss inverter
.ends


* expanding   symbol:  switch_msb.sym # of pins=10
.subckt switch_msb outp outn src vb2 row previous_row column clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I row:I previous_row:I column:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 m=1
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


* expanding   symbol:  switch_bit3.sym # of pins=8
.subckt switch_bit3 outp outn src vb2 data clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I data:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 m=1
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

