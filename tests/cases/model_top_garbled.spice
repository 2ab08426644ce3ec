* an analog top whose wire load on ref has no unit
.subckt gist_sar_core ref top vssa
cw_ref ref vssa 2.0
.ends gist_sar_core
