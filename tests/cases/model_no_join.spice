* a sar_array whose join has lost its switch to ts
.subckt sar_array b0 b1 top tm ts ref vref stm_b sts_b nrst_b vdda vssa
xc0 tm b0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1 ts b1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xnrst top nrst_b vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xstm top stm_b tm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends sar_array
