magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 60 60
rect 0 120 60 180
rect 0 240 60 300
<< labels >>
rlabel metal2 0 240 60 300 0 vss
port 3 nsew ground bidirectional
rlabel metal2 0 0 60 60 0 a
port 1 nsew signal input
flabel metal2 s 0 120 60 180 0 FreeSans 160 0 0 0 b
port two nsew signal output
<< end >>
