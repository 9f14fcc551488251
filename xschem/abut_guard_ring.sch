v {xschem version=3.4.5 file_version=1.2}
T {written by veegrid.schematic.xschem from the cell description; do not edit} -160 580.0 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {guard_ring.sym} 120 0 0 0 {name=Xguard_ring_r0}
C {lab_pin.sym} 120 50 3 0 {name=l1 lab=vss}
C {guard_ring.sym} 360 0 0 0 {name=Xguard_ring_mirror_x}
C {lab_pin.sym} 360 50 3 0 {name=l2 lab=vss}
C {guard_ring.sym} 120 260 0 0 {name=Xguard_ring_mirror_y}
C {lab_pin.sym} 120 310 3 0 {name=l3 lab=vss}
C {guard_ring.sym} 360 260 0 0 {name=Xguard_ring_r180}
C {lab_pin.sym} 360 310 3 0 {name=l4 lab=vss}
C {iopin.sym} 520 -140 0 0 {name=p1 lab=vss}
