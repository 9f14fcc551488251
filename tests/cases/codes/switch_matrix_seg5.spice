* switch_matrix at SEG 5 with the test decoder of tests/cases/codes/make_case.py
.subckt switch_matrix outp outn k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27
+ k28 k29 k30 k31 b0 b1 b2 b3 b4 vb2 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk vddd vss
*.PININFO outp:O outn:O k1:B k2:B k3:B k4:B k5:B k6:B k7:B k8:B k9:B k10:B k11:B k12:B k13:B k14:B k15:B k16:B k17:B k18:B k19:B
*+ k20:B k21:B k22:B k23:B k24:B k25:B k26:B k27:B k28:B k29:B k30:B k31:B b0:B b1:B b2:B b3:B b4:B vb2:I d9:I d8:I d7:I d6:I d5:I d4:I
*+ d3:I d2:I d1:I d0:I clk:I vddd:B vss:B
Xdecode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 row3 row4 row5 row6 col0 col1 col2 bit0 bit1 bit2 bit3 bit4 clk0 clk1
+ clk2 clk3 clk4 clk5 clk6 clk7 clkb vddd vss decoder
Xcell1 outp outn k1 vb2 row0 vddd col0 clk0 vddd vss switch_msb
Xcell2 outp outn k2 vb2 row0 vddd col1 clk0 vddd vss switch_msb
Xcell3 outp outn k3 vb2 row0 vddd col2 clk0 vddd vss switch_msb
Xcell4 outp outn k4 vb2 row0 vddd vss clk0 vddd vss switch_msb
Xcell5 outp outn k5 vb2 row1 row0 col0 clk1 vddd vss switch_msb
Xcell6 outp outn k6 vb2 row1 row0 col1 clk1 vddd vss switch_msb
Xcell7 outp outn k7 vb2 row1 row0 col2 clk1 vddd vss switch_msb
Xcell8 outp outn k8 vb2 row1 row0 vss clk1 vddd vss switch_msb
Xcell9 outp outn k9 vb2 row2 row1 col0 clk2 vddd vss switch_msb
Xcell10 outp outn k10 vb2 row2 row1 col1 clk2 vddd vss switch_msb
Xcell11 outp outn k11 vb2 row2 row1 col2 clk2 vddd vss switch_msb
Xcell12 outp outn k12 vb2 row2 row1 vss clk2 vddd vss switch_msb
Xcell13 outp outn k13 vb2 row3 row2 col0 clk3 vddd vss switch_msb
Xcell14 outp outn k14 vb2 row3 row2 col1 clk3 vddd vss switch_msb
Xcell15 outp outn k15 vb2 row3 row2 col2 clk3 vddd vss switch_msb
Xcell16 outp outn k16 vb2 row3 row2 vss clk3 vddd vss switch_msb
Xcell17 outp outn k17 vb2 row4 row3 col0 clk4 vddd vss switch_msb
Xcell18 outp outn k18 vb2 row4 row3 col1 clk4 vddd vss switch_msb
Xcell19 outp outn k19 vb2 row4 row3 col2 clk4 vddd vss switch_msb
Xcell20 outp outn k20 vb2 row4 row3 vss clk4 vddd vss switch_msb
Xcell21 outp outn k21 vb2 row5 row4 col0 clk5 vddd vss switch_msb
Xcell22 outp outn k22 vb2 row5 row4 col1 clk5 vddd vss switch_msb
Xcell23 outp outn k23 vb2 row5 row4 col2 clk5 vddd vss switch_msb
Xcell24 outp outn k24 vb2 row5 row4 vss clk5 vddd vss switch_msb
Xcell25 outp outn k25 vb2 row6 row5 col0 clk6 vddd vss switch_msb
Xcell26 outp outn k26 vb2 row6 row5 col1 clk6 vddd vss switch_msb
Xcell27 outp outn k27 vb2 row6 row5 col2 clk6 vddd vss switch_msb
Xcell28 outp outn k28 vb2 row6 row5 vss clk6 vddd vss switch_msb
Xcell29 outp outn k29 vb2 vss row6 col0 clk7 vddd vss switch_msb
Xcell30 outp outn k30 vb2 vss row6 col1 clk7 vddd vss switch_msb
Xcell31 outp outn k31 vb2 vss row6 col2 clk7 vddd vss switch_msb
Xbit0 outp outn b0 vb2 bit0 clkb vddd vss switch_bit0
Xbit1 outp outn b1 vb2 bit1 clkb vddd vss switch_bit1
Xbit2 outp outn b2 vb2 bit2 clkb vddd vss switch_bit2
Xbit3 outp outn b3 vb2 bit3 clkb vddd vss switch_bit3
Xbit4 outp outn b4 vb2 bit4 clkb vddd vss switch_bit4
.ends

* expanding   symbol:  decoder.sym # of pins=37
.subckt decoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 row3 row4 row5 row6 col0 col1 col2 bit0 bit1 bit2 bit3 bit4 clk0
+ clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkb vddd vss
*.PININFO d9:I d8:I d7:I d6:I d5:I d4:I d3:I d2:I d1:I d0:I clk:I row0:O row1:O row2:O row3:O row4:O row5:O row6:O col0:O col1:O
*+ col2:O bit0:O bit1:O bit2:O bit3:O bit4:O clk0:O clk1:O clk2:O clk3:O clk4:O clk5:O clk6:O clk7:O clkb:O vddd:B vss:B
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
Xg30 d6 d5 n30 vddd vss nor2
Xg31 n30 n31 vddd vss inverter
Xg32 n31 n32 vddd vss inverter
Xg33 n32 col0 vddd vss inverter
Xg34 d6 n34 vddd vss inverter
Xg35 n34 col1 vddd vss inverter
Xg36 d6 d5 n36 vddd vss nand2
Xg37 n36 n37 vddd vss inverter
Xg38 n37 n38 vddd vss inverter
Xg39 n38 col2 vddd vss inverter
Xg40 d4 n40 vddd vss inverter
Xg41 n40 bit4 vddd vss inverter
Xg42 d3 n42 vddd vss inverter
Xg43 n42 bit3 vddd vss inverter
Xg44 d2 n44 vddd vss inverter
Xg45 n44 bit2 vddd vss inverter
Xg46 d1 n46 vddd vss inverter
Xg47 n46 bit1 vddd vss inverter
Xg48 d0 n48 vddd vss inverter
Xg49 n48 bit0 vddd vss inverter
Xg50 clk n50 vddd vss inverter
Xg51 n50 clk0 vddd vss inverter
Xg52 n50 clk1 vddd vss inverter
Xg53 n50 clk2 vddd vss inverter
Xg54 n50 clk3 vddd vss inverter
Xg55 n50 clk4 vddd vss inverter
Xg56 n50 clk5 vddd vss inverter
Xg57 n50 clk6 vddd vss inverter
Xg58 n50 clk7 vddd vss inverter
Xg59 n50 clkb vddd vss inverter
.ends


* expanding   symbol:  switch_msb.sym # of pins=10
.subckt switch_msb outp outn src vb2 row previous_row column clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I row:I previous_row:I column:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16 m=1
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


* expanding   symbol:  switch_bit4.sym # of pins=8
.subckt switch_bit4 outp outn src vb2 data clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I data:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 m=1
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

