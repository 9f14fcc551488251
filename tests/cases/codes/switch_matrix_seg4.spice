* switch_matrix at SEG 4 with the test decoder of tests/cases/codes/make_case.py
.subckt switch_matrix outp outn k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 b0 b1 b2 b3 b4 b5 vb2 d9 d8 d7 d6 d5 d4 d3 d2
+ d1 d0 clk vddd vss
*.PININFO outp:O outn:O k1:B k2:B k3:B k4:B k5:B k6:B k7:B k8:B k9:B k10:B k11:B k12:B k13:B k14:B k15:B b0:B b1:B b2:B b3:B b4:B
*+ b5:B vb2:I d9:I d8:I d7:I d6:I d5:I d4:I d3:I d2:I d1:I d0:I clk:I vddd:B vss:B
Xdecode d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 col0 col1 col2 bit0 bit1 bit2 bit3 bit4 bit5 clk0 clk1 clk2 clk3 clkb
+ vddd vss decoder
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
Xcell13 outp outn k13 vb2 vss row2 col0 clk3 vddd vss switch_msb
Xcell14 outp outn k14 vb2 vss row2 col1 clk3 vddd vss switch_msb
Xcell15 outp outn k15 vb2 vss row2 col2 clk3 vddd vss switch_msb
Xbit0 outp outn b0 vb2 bit0 clkb vddd vss switch_bit0
Xbit1 outp outn b1 vb2 bit1 clkb vddd vss switch_bit1
Xbit2 outp outn b2 vb2 bit2 clkb vddd vss switch_bit2
Xbit3 outp outn b3 vb2 bit3 clkb vddd vss switch_bit3
Xbit4 outp outn b4 vb2 bit4 clkb vddd vss switch_bit4
Xbit5 outp outn b5 vb2 bit5 clkb vddd vss switch_bit5
.ends

* expanding   symbol:  decoder.sym # of pins=30
.subckt decoder d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk row0 row1 row2 col0 col1 col2 bit0 bit1 bit2 bit3 bit4 bit5 clk0 clk1 clk2 clk3
+ clkb vddd vss
*.PININFO d9:I d8:I d7:I d6:I d5:I d4:I d3:I d2:I d1:I d0:I clk:I row0:O row1:O row2:O col0:O col1:O col2:O bit0:O bit1:O bit2:O
*+ bit3:O bit4:O bit5:O clk0:O clk1:O clk2:O clk3:O clkb:O vddd:B vss:B
Xg0 d9 d8 n0 vddd vss nor2
Xg1 n0 n1 vddd vss inverter
Xg2 n1 n2 vddd vss inverter
Xg3 n2 row0 vddd vss inverter
Xg4 d9 n4 vddd vss inverter
Xg5 n4 row1 vddd vss inverter
Xg6 d9 d8 n6 vddd vss nand2
Xg7 n6 n7 vddd vss inverter
Xg8 n7 n8 vddd vss inverter
Xg9 n8 row2 vddd vss inverter
Xg10 d7 d6 n10 vddd vss nor2
Xg11 n10 n11 vddd vss inverter
Xg12 n11 n12 vddd vss inverter
Xg13 n12 col0 vddd vss inverter
Xg14 d7 n14 vddd vss inverter
Xg15 n14 col1 vddd vss inverter
Xg16 d7 d6 n16 vddd vss nand2
Xg17 n16 n17 vddd vss inverter
Xg18 n17 n18 vddd vss inverter
Xg19 n18 col2 vddd vss inverter
Xg20 d5 n20 vddd vss inverter
Xg21 n20 bit5 vddd vss inverter
Xg22 d4 n22 vddd vss inverter
Xg23 n22 bit4 vddd vss inverter
Xg24 d3 n24 vddd vss inverter
Xg25 n24 bit3 vddd vss inverter
Xg26 d2 n26 vddd vss inverter
Xg27 n26 bit2 vddd vss inverter
Xg28 d1 n28 vddd vss inverter
Xg29 n28 bit1 vddd vss inverter
Xg30 d0 n30 vddd vss inverter
Xg31 n30 bit0 vddd vss inverter
Xg32 clk n32 vddd vss inverter
Xg33 n32 clk0 vddd vss inverter
Xg34 n32 clk1 vddd vss inverter
Xg35 n32 clk2 vddd vss inverter
Xg36 n32 clk3 vddd vss inverter
Xg37 n32 clkb vddd vss inverter
.ends


* expanding   symbol:  switch_msb.sym # of pins=10
.subckt switch_msb outp outn src vb2 row previous_row column clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I row:I previous_row:I column:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=64 nf=16 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=128 nf=32 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=128 nf=32 m=1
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


* expanding   symbol:  switch_bit5.sym # of pins=8
.subckt switch_bit5 outp outn src vb2 data clk vddd vss
*.PININFO outp:O outn:O src:B vb2:I data:I clk:I vddd:B vss:B
XM2 tail vb2 src vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 m=1
XM3 outp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16 m=1
XM4 outn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16 m=1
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

