* the same netlist as lump_small.spice, capacitors in the other order and nets swapped (written for its tests)
.subckt sar_array b0 b1 b2 tm top vssa
C5 top tm 0.01f
C4 b0 b2 3e-17
C3 vssa b0 1f
C2 b2 tm 0.02f
C1 b2 b1 0.5f
C0 b1 b0 0.04f
X0 tm b0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
