* bias_decap with 1640 fF, 10.03 % under the hand value of a 30 by 30 um tile
.subckt bias_decap vb vss
C0 vb vss 1640f
.ends bias_decap
