v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -400 -160 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=drain_0}
C {iopin.sym} -400 40 0 0 {name=p2 lab=drain_1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=drain_2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=drain_3}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {dummy_ring.sym} 0 50 0 0 {name=XX0}
C {lab_pin.sym} 80 40 0 1 {name=l1 lab=drain_0}
C {lab_pin.sym} 80 60 0 1 {name=l2 lab=vss}
C {dummy_ring.sym} 400 50 0 0 {name=XX1}
C {lab_pin.sym} 480 40 0 1 {name=l3 lab=drain_1}
C {lab_pin.sym} 480 60 0 1 {name=l4 lab=vss}
C {dummy_ring.sym} 800 50 0 0 {name=XX2}
C {lab_pin.sym} 880 40 0 1 {name=l5 lab=drain_2}
C {lab_pin.sym} 880 60 0 1 {name=l6 lab=vss}
C {dummy_ring.sym} 1200 50 0 0 {name=XX3}
C {lab_pin.sym} 1280 40 0 1 {name=l7 lab=drain_3}
C {lab_pin.sym} 1280 60 0 1 {name=l8 lab=vss}
