v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 320.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {bias_route.sym} 200 0 0 0 {name=Xbias_route_r0}
C {lab_pin.sym} 280 0 0 1 {name=l1 lab=vb}
C {lab_pin.sym} 200 50 3 0 {name=l2 lab=vss}
C {bias_route.sym} 600 0 0 0 {name=Xbias_route_mirror_x}
C {lab_pin.sym} 680 0 0 1 {name=l3 lab=vb}
C {lab_pin.sym} 600 50 3 0 {name=l4 lab=vss}
C {iopin.sym} 840 -140 0 0 {name=p1 lab=vb}
C {iopin.sym} 840 -100 0 0 {name=p2 lab=vss}
