v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 180 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -70 {lab=dn}
N 20 -110 20 -70 {lab=dn}
N 20 -70 40 -70 {lab=dn}
C {lab_pin.sym} 40 -70 0 1 {name=l1 lab=dn}
N 20 30 20 50 {lab=vss}
N 20 50 40 50 {lab=vss}
C {lab_pin.sym} 40 50 0 1 {name=l2 lab=vss}
N -20 0 -60 0 {lab=d}
N -20 -140 -60 -140 {lab=d}
N -60 -140 -60 -70 {lab=d}
N -60 -70 -60 0 {lab=d}
N -60 -70 -80 -70 {lab=d}
C {lab_pin.sym} -80 -70 0 0 {name=l3 lab=d}
N 20 -170 20 -190 {lab=vddd}
N 20 -190 40 -190 {lab=vddd}
C {lab_pin.sym} 40 -190 0 1 {name=l4 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 280 0 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -140 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 300 -30 300 -70 {lab=q}
N 300 -110 300 -70 {lab=q}
N 300 -70 320 -70 {lab=q}
C {lab_pin.sym} 320 -70 0 1 {name=l5 lab=q}
N 300 30 300 50 {lab=vss}
N 300 50 320 50 {lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l6 lab=vss}
N 260 0 220 0 {lab=qn}
N 260 -140 220 -140 {lab=qn}
N 220 -140 220 -70 {lab=qn}
N 220 -70 220 0 {lab=qn}
N 220 -70 200 -70 {lab=qn}
C {lab_pin.sym} 200 -70 0 0 {name=l7 lab=qn}
N 300 -170 300 -190 {lab=vddd}
N 300 -190 320 -190 {lab=vddd}
C {lab_pin.sym} 320 -190 0 1 {name=l8 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 560 0 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -140 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 580 -30 580 -70 {lab=qn}
N 580 -110 580 -70 {lab=qn}
N 580 -70 600 -70 {lab=qn}
C {lab_pin.sym} 600 -70 0 1 {name=l9 lab=qn}
N 580 30 580 50 {lab=vss}
N 580 50 600 50 {lab=vss}
C {lab_pin.sym} 600 50 0 1 {name=l10 lab=vss}
N 540 0 500 0 {lab=q}
N 540 -140 500 -140 {lab=q}
N 500 -140 500 -70 {lab=q}
N 500 -70 500 0 {lab=q}
N 500 -70 480 -70 {lab=q}
C {lab_pin.sym} 480 -70 0 0 {name=l11 lab=q}
N 580 -170 580 -190 {lab=vddd}
N 580 -190 600 -190 {lab=vddd}
C {lab_pin.sym} 600 -190 0 1 {name=l12 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 840 0 0 0 {name=MN5a W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 840 -140 0 0 {name=MP5a W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -140 0 0 {name=MP5b W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 -140 0 0 {name=MP5c W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -140 0 0 {name=MP5d W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 -140 0 0 {name=MP5e W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2040 -140 0 0 {name=MP5f W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -140 0 0 {name=MP5g W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2520 -140 0 0 {name=MP5h W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 860 -30 860 -70 {lab=inp}
N 860 -110 860 -70 {lab=inp}
N 1100 -110 1100 -70 {lab=inp}
N 1340 -110 1340 -70 {lab=inp}
N 1580 -110 1580 -70 {lab=inp}
N 1820 -110 1820 -70 {lab=inp}
N 2060 -110 2060 -70 {lab=inp}
N 2300 -110 2300 -70 {lab=inp}
N 2540 -110 2540 -70 {lab=inp}
N 860 -70 2540 -70 {lab=inp}
N 2540 -70 2560 -70 {lab=inp}
C {lab_pin.sym} 2560 -70 0 1 {name=l13 lab=inp}
N 860 30 860 50 {lab=vss}
N 860 50 880 50 {lab=vss}
C {lab_pin.sym} 880 50 0 1 {name=l14 lab=vss}
N 820 0 780 0 {lab=qn}
N 820 -140 780 -140 {lab=qn}
N 1060 -140 780 -140 {lab=qn}
N 1300 -140 780 -140 {lab=qn}
N 1540 -140 780 -140 {lab=qn}
N 1780 -140 780 -140 {lab=qn}
N 2020 -140 780 -140 {lab=qn}
N 2260 -140 780 -140 {lab=qn}
N 2500 -140 780 -140 {lab=qn}
N 780 -140 780 -70 {lab=qn}
N 780 -70 780 0 {lab=qn}
N 780 -70 760 -70 {lab=qn}
C {lab_pin.sym} 760 -70 0 0 {name=l15 lab=qn}
N 860 -170 860 -190 {lab=vddd}
N 1100 -170 1100 -190 {lab=vddd}
N 1340 -170 1340 -190 {lab=vddd}
N 1580 -170 1580 -190 {lab=vddd}
N 1820 -170 1820 -190 {lab=vddd}
N 2060 -170 2060 -190 {lab=vddd}
N 2300 -170 2300 -190 {lab=vddd}
N 2540 -170 2540 -190 {lab=vddd}
N 860 -190 2540 -190 {lab=vddd}
N 2540 -190 2560 -190 {lab=vddd}
C {lab_pin.sym} 2560 -190 0 1 {name=l16 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 0 0 0 {name=MN6a W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -140 0 0 {name=MP6a W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3040 -140 0 0 {name=MP6b W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3280 -140 0 0 {name=MP6c W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3520 -140 0 0 {name=MP6d W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3760 -140 0 0 {name=MP6e W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 -140 0 0 {name=MP6f W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4240 -140 0 0 {name=MP6g W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4480 -140 0 0 {name=MP6h W=0.84 L=0.15 nf=1 mult=1 body=vddd model=pfet_01v8 spiceprefix=X}
N 2820 -30 2820 -70 {lab=inn}
N 2820 -110 2820 -70 {lab=inn}
N 3060 -110 3060 -70 {lab=inn}
N 3300 -110 3300 -70 {lab=inn}
N 3540 -110 3540 -70 {lab=inn}
N 3780 -110 3780 -70 {lab=inn}
N 4020 -110 4020 -70 {lab=inn}
N 4260 -110 4260 -70 {lab=inn}
N 4500 -110 4500 -70 {lab=inn}
N 2820 -70 4500 -70 {lab=inn}
N 4500 -70 4520 -70 {lab=inn}
C {lab_pin.sym} 4520 -70 0 1 {name=l17 lab=inn}
N 2820 30 2820 50 {lab=vss}
N 2820 50 2840 50 {lab=vss}
C {lab_pin.sym} 2840 50 0 1 {name=l18 lab=vss}
N 2780 0 2740 0 {lab=q}
N 2780 -140 2740 -140 {lab=q}
N 3020 -140 2740 -140 {lab=q}
N 3260 -140 2740 -140 {lab=q}
N 3500 -140 2740 -140 {lab=q}
N 3740 -140 2740 -140 {lab=q}
N 3980 -140 2740 -140 {lab=q}
N 4220 -140 2740 -140 {lab=q}
N 4460 -140 2740 -140 {lab=q}
N 2740 -140 2740 -70 {lab=q}
N 2740 -70 2740 0 {lab=q}
N 2740 -70 2720 -70 {lab=q}
C {lab_pin.sym} 2720 -70 0 0 {name=l19 lab=q}
N 2820 -170 2820 -190 {lab=vddd}
N 3060 -170 3060 -190 {lab=vddd}
N 3300 -170 3300 -190 {lab=vddd}
N 3540 -170 3540 -190 {lab=vddd}
N 3780 -170 3780 -190 {lab=vddd}
N 4020 -170 4020 -190 {lab=vddd}
N 4260 -170 4260 -190 {lab=vddd}
N 4500 -170 4500 -190 {lab=vddd}
N 2820 -190 4500 -190 {lab=vddd}
N 4500 -190 4520 -190 {lab=vddd}
C {lab_pin.sym} 4520 -190 0 1 {name=l20 lab=vddd}
C {sky130_fd_pr/nfet3_01v8.sym} 4760 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 4780 -30 4780 -50 {lab=q}
N 4780 -50 4800 -50 {lab=q}
C {lab_pin.sym} 4800 -50 0 1 {name=l21 lab=q}
N 4780 30 4780 50 {lab=d}
N 4780 50 4800 50 {lab=d}
C {lab_pin.sym} 4800 50 0 1 {name=l22 lab=d}
C {lab_pin.sym} 4740 0 0 0 {name=l23 lab=clk}
C {sky130_fd_pr/nfet3_01v8.sym} 5040 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 5060 -30 5060 -50 {lab=qn}
N 5060 -50 5080 -50 {lab=qn}
C {lab_pin.sym} 5080 -50 0 1 {name=l24 lab=qn}
N 5060 30 5060 50 {lab=dn}
N 5060 50 5080 50 {lab=dn}
C {lab_pin.sym} 5080 50 0 1 {name=l25 lab=dn}
C {lab_pin.sym} 5020 0 0 0 {name=l26 lab=clk}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=d}
C {ipin.sym} -160 -100 0 0 {name=p2 lab=clk}
C {opin.sym} 5360 -140 0 0 {name=p3 lab=inp}
C {opin.sym} 5360 -100 0 0 {name=p4 lab=inn}
C {iopin.sym} 5360 -60 0 0 {name=p5 lab=vddd}
C {iopin.sym} 5360 -20 0 0 {name=p6 lab=vss}
