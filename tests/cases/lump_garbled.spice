* sar_array netlist with a capacitor that has no value (written for the tests of tools/lump_couplings.py)
.subckt sar_array b0 b1 tm vssa
C0 b0 b1
C1 b0 vssa 1f
.ends
