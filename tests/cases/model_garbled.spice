* a sar_array whose unit line lost its model name
.subckt sar_array b0 b1 top ref vref vdda vssa
xc0 tm b0 w=5 l=5
xc1 tm b1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sar_array
