* sar_array coupling test: the same couplings in reverse order (53 fF units)
.subckt sar_array b0 b11 b12 b44 top ref refs vrst vdda vssa
X0 tm b0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 tm2 b2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 tm3 b4 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 tm4 b7 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 tm5 b11 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 tm6 b16 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 tm7 b22 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 ts b29 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 ts2 b32 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 ts3 b35 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 ts4 b39 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 ts5 b44 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 ts6 b50 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X13 ref vssa sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X15 refs vssa sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X14 top stm_b tm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
C9 ref b12 0.0212f
C8 top tm 0.01f
C7 tm vssa 5f
C6 tm vrst 1f
C5 tm tm7 0.053f
C4 ts b44 0.0636f
C3 b12 tm 10.6a
C2 tm b11 21.2e-18
C1 tm b0 2e-15
C0 tm vssa 10f
.ends sar_array
