* sar_bias: beta-multiplier bias with start-up and power-down

.subckt sar_bias pda vbn vdda vssa

* beta multiplier
xmn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA/um, gm/ID 17 at tt
xmn2 vpg vbn ns vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4, n UT ln 4 across xr
xr ns vssa vssa sky130_fd_pr__res_high_po_0p35 l=30 $ 31 kohm, 2 uA at tt
xmp1 vbn vpg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror, L = 1 for output resistance
xmp2 vpg vpg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmp1

* start-up
xmsu vpg kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vpg low while kick is high
xmsense kick vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x copy of xmn1, 4 uA against the pull-up
xmpu1 pu pda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-up in power-down
xmpu2 kick vbn pu vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, gate on vbn so it weakens once running

* power-down
xmpdinvp pdab pda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hvt for leakage
xmpdinvn pdab pda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmpdp vpg pdab vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS gates to vdda
xmpdn vbn pda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbn to vssa
xmpdk kick pda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up off

.ends sar_bias
