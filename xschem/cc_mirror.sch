v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -400 -160 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vb1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vb2}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD0 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MA0 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vb1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vb1}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MA1 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vb1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vb1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MA2 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vb1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vb1}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MA3 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vb1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vb1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB0 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MC0 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=vb2}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=vb2}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=mid}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MA4 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=vb1}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=vb1}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MA5 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vb1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=vb1}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MA6 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l37 lab=vb1}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=vb1}
C {lab_pin.sym} 220 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MA7 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=vb1}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=vb1}
C {lab_pin.sym} 420 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MD1 W=3.735 L=2.465 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l48 lab=vss}
