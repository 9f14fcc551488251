v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MD0_0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 0 0 0 {name=MD0_1 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 0 0 0 {name=MD0_2 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 0 0 0 {name=MD0_3 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 0 0 0 {name=MD1_0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 0 0 0 {name=MD1_3 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 0 0 0 {name=MD2_0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 0 0 0 {name=MD2_3 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 0 0 0 {name=MD3_0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2160 0 0 0 {name=MD3_1 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 0 0 0 {name=MD3_2 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 0 0 0 {name=MD3_3 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=drain}
N 260 -30 260 -50 {lab=drain}
N 500 -30 500 -50 {lab=drain}
N 740 -30 740 -50 {lab=drain}
N 980 -30 980 -50 {lab=drain}
N 1220 -30 1220 -50 {lab=drain}
N 1460 -30 1460 -50 {lab=drain}
N 1700 -30 1700 -50 {lab=drain}
N 1940 -30 1940 -50 {lab=drain}
N 2180 -30 2180 -50 {lab=drain}
N 2420 -30 2420 -50 {lab=drain}
N 2660 -30 2660 -50 {lab=drain}
N 20 -50 2660 -50 {lab=drain}
N 2660 -50 2680 -50 {lab=drain}
C {lab_pin.sym} 2680 -50 0 1 {name=l1 lab=drain}
N 20 30 20 50 {lab=vss}
N 260 30 260 50 {lab=vss}
N 500 30 500 50 {lab=vss}
N 740 30 740 50 {lab=vss}
N 980 30 980 50 {lab=vss}
N 1220 30 1220 50 {lab=vss}
N 1460 30 1460 50 {lab=vss}
N 1700 30 1700 50 {lab=vss}
N 1940 30 1940 50 {lab=vss}
N 2180 30 2180 50 {lab=vss}
N 2420 30 2420 50 {lab=vss}
N 2660 30 2660 50 {lab=vss}
N -20 0 -40 0 {lab=vss}
N -40 0 -40 50 {lab=vss}
N 220 0 200 0 {lab=vss}
N 200 0 200 50 {lab=vss}
N 460 0 440 0 {lab=vss}
N 440 0 440 50 {lab=vss}
N 700 0 680 0 {lab=vss}
N 680 0 680 50 {lab=vss}
N 940 0 920 0 {lab=vss}
N 920 0 920 50 {lab=vss}
N 1180 0 1160 0 {lab=vss}
N 1160 0 1160 50 {lab=vss}
N 1420 0 1400 0 {lab=vss}
N 1400 0 1400 50 {lab=vss}
N 1660 0 1640 0 {lab=vss}
N 1640 0 1640 50 {lab=vss}
N 1900 0 1880 0 {lab=vss}
N 1880 0 1880 50 {lab=vss}
N 2140 0 2120 0 {lab=vss}
N 2120 0 2120 50 {lab=vss}
N 2380 0 2360 0 {lab=vss}
N 2360 0 2360 50 {lab=vss}
N 2620 0 2600 0 {lab=vss}
N 2600 0 2600 50 {lab=vss}
N -40 50 2660 50 {lab=vss}
N 2660 50 2680 50 {lab=vss}
C {lab_pin.sym} 2680 50 0 1 {name=l2 lab=vss}
C {iopin.sym} 2960 -140 0 0 {name=p1 lab=drain}
C {iopin.sym} 2960 -100 0 0 {name=p2 lab=vss}
