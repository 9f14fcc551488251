* bias_decap with 2006 fF, 10.05 % over the hand value of a 30 by 30 um tile
.subckt bias_decap vb vss
C0 vb vss 2006f
.ends bias_decap
