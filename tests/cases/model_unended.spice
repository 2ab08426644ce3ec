* a sar_array cut short before its .ends
.subckt sar_array b0 b1 top ref vref vdda vssa
xc0 tm b0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
