* bias_decap with a width that is no number
.subckt bias_decap vb vss
X0 vb vss sky130_fd_pr__cap_mim_m3_1 l=30 w=thirty
.ends bias_decap
