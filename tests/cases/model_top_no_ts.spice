* an analog top with no wire load on ts
.subckt gist_sar_core ref refs tm ts vssa
cw_ref ref vssa 2.0f
cw_refs refs vssa 2.0f
cw_tm tm vssa 2.0f
.ends gist_sar_core
