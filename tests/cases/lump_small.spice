* small sar_array netlist for tools/lump_couplings.py (written for its tests)
.subckt sar_array b0 b1 b2 tm top vssa
X0 tm b0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 b0 b1 0.04f
C1 b1 b2 0.5f
C2 tm b2 0.02f
C3 b0 vssa 1f
C4 b2 b0 3e-17
C5 tm top 0.01f
.ends
