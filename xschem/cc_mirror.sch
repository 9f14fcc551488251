v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MA0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 0 0 0 {name=MA1 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 0 0 0 {name=MA2 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 0 0 0 {name=MA3 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 0 0 0 {name=MA4 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 0 0 0 {name=MA5 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 0 0 0 {name=MA6 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 0 0 0 {name=MA7 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=vb1}
N 260 -30 260 -50 {lab=vb1}
N 500 -30 500 -50 {lab=vb1}
N 740 -30 740 -50 {lab=vb1}
N 980 -30 980 -50 {lab=vb1}
N 1220 -30 1220 -50 {lab=vb1}
N 1460 -30 1460 -50 {lab=vb1}
N 1700 -30 1700 -50 {lab=vb1}
N -20 0 -40 0 {lab=vb1}
N -40 0 -40 -50 {lab=vb1}
N 220 0 200 0 {lab=vb1}
N 200 0 200 -50 {lab=vb1}
N 460 0 440 0 {lab=vb1}
N 440 0 440 -50 {lab=vb1}
N 700 0 680 0 {lab=vb1}
N 680 0 680 -50 {lab=vb1}
N 940 0 920 0 {lab=vb1}
N 920 0 920 -50 {lab=vb1}
N 1180 0 1160 0 {lab=vb1}
N 1160 0 1160 -50 {lab=vb1}
N 1420 0 1400 0 {lab=vb1}
N 1400 0 1400 -50 {lab=vb1}
N 1660 0 1640 0 {lab=vb1}
N 1640 0 1640 -50 {lab=vb1}
N -40 -50 1700 -50 {lab=vb1}
N 1700 -50 1720 -50 {lab=vb1}
C {lab_pin.sym} 1720 -50 0 1 {name=l1 lab=vb1}
N 20 30 20 50 {lab=vss}
N 260 30 260 50 {lab=vss}
N 500 30 500 50 {lab=vss}
N 740 30 740 50 {lab=vss}
N 980 30 980 50 {lab=vss}
N 1220 30 1220 50 {lab=vss}
N 1460 30 1460 50 {lab=vss}
N 1700 30 1700 50 {lab=vss}
N 20 50 1700 50 {lab=vss}
N 1700 50 1720 50 {lab=vss}
C {lab_pin.sym} 1720 50 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 0 0 0 {name=MB0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960.0 -140 0 0 {name=MC0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 1980 -30 1980 -70 {lab=mid}
N 1980 -110 1980 -70 {lab=mid}
N 1940 0 1920 0 {lab=mid}
N 1920 0 1920 -70 {lab=mid}
N 1920 -70 1980 -70 {lab=mid}
C {lab_wire.sym} 1980 -70 0 1 {name=l3 lab=mid}
N 1980 30 1980 50 {lab=vss}
N 1980 50 2000 50 {lab=vss}
C {lab_pin.sym} 2000 50 0 1 {name=l4 lab=vss}
N 1980 -170 1980 -190 {lab=vb2}
N 1940 -140 1920 -140 {lab=vb2}
N 1920 -140 1920 -190 {lab=vb2}
N 1920 -190 1980 -190 {lab=vb2}
N 1980 -190 2000 -190 {lab=vb2}
C {lab_pin.sym} 2000 -190 0 1 {name=l5 lab=vb2}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 0 0 0 {name=MD0 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 0 0 0 {name=MD1 W=3.735 L=2.465 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2260 -30 2260 30 {lab=vss}
N 2500 -30 2500 30 {lab=vss}
N 2260 30 2260 50 {lab=vss}
N 2500 30 2500 50 {lab=vss}
N 2220 0 2200 0 {lab=vss}
N 2200 0 2200 50 {lab=vss}
N 2460 0 2440 0 {lab=vss}
N 2440 0 2440 50 {lab=vss}
N 2200 50 2500 50 {lab=vss}
N 2500 50 2520 50 {lab=vss}
C {lab_pin.sym} 2520 50 0 1 {name=l6 lab=vss}
C {iopin.sym} 2800 -140 0 0 {name=p1 lab=vb1}
C {iopin.sym} 2800 -100 0 0 {name=p2 lab=vb2}
C {iopin.sym} 2800 -60 0 0 {name=p3 lab=vss}
