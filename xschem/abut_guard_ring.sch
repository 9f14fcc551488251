v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -400 -160 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {guard_ring.sym} 0 40 0 0 {name=XX0}
C {lab_pin.sym} 80 40 0 1 {name=l1 lab=vss}
C {guard_ring.sym} 400 40 0 0 {name=XX1}
C {lab_pin.sym} 480 40 0 1 {name=l2 lab=vss}
C {guard_ring.sym} 800 40 0 0 {name=XX2}
C {lab_pin.sym} 880 40 0 1 {name=l3 lab=vss}
C {guard_ring.sym} 1200 40 0 0 {name=XX3}
C {lab_pin.sym} 1280 40 0 1 {name=l4 lab=vss}
