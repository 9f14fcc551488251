* bias_decap cut off before its end
.subckt bias_decap vb vss
X0 vb vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
