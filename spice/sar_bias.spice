* sar_bias: beta-multiplier bias with start-up and power-down, and the tops' common-mode level vcm

.subckt sar_bias pda trk vbn vcm vref vdda vssa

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

* common-mode level of the tops
* vcm sits one lvt source-gate drop above ground, so it follows the threshold of the lvt top switches: low
* where they leak (fast, hot), high where they must pass it (slow, cold). The diode only draws while the
* converter converts, so the level that the tops and both references sample is held on the decap alone and
* stays flat through tracking. The tops bring it about 5 pC of charge from vref every conversion.
xmcb1 vcm vpg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmp1, 2 uA at tt, keeps vcm defined between conversions
xmcb2 vcm vpg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 2 of xmcb1
xmcd cmd vssa vcm vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.84 V at ff and 85 C, 1.03 V at ss and -40 C with the tops' charge; well on vdda like the switches
xmcf1 cmd trkb cmf vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode off while tracking, 30 mV at 15 uA
xmcf2 cmf pdab vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and in power-down
xmch vcm pdab vref vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds vcm on vref in power-down, so a wake starts from a known level; 40 ns on the decap at ss
xmtip trkb trk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmtin trkb trk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* 30 pF of lvt gate, strongly inverted at every corner's level, so that a conversion's charge moves vcm by 0.1 V
xmcc1 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 1.7 pF, L = 4 so the channel follows within 2 ns
xmcc2 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 2 of xmcc1
xmcc3 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 3 of xmcc1
xmcc4 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 4 of xmcc1
xmcc5 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 5 of xmcc1
xmcc6 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 6 of xmcc1
xmcc7 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 7 of xmcc1
xmcc8 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 8 of xmcc1
xmcc9 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 9 of xmcc1
xmcc10 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 10 of xmcc1
xmcc11 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 11 of xmcc1
xmcc12 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 12 of xmcc1
xmcc13 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 13 of xmcc1
xmcc14 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 14 of xmcc1
xmcc15 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 15 of xmcc1
xmcc16 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 16 of xmcc1
xmcc17 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 17 of xmcc1
xmcc18 vssa vcm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy 18 of xmcc1

.ends sar_bias
