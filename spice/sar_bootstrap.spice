* sar_bootstrap: bootstrapped input switch onto vbus, with vg boosted to vbus + vdda while tracking

.subckt sar_bootstrap vin vbus vg trk vdda vssa

* trk inverse
xmip trkb trk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF of pull-down gates in 0.1 ns
xmin trkb trk vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xmip

* slow-falling copy for the cb bottom
* The cb bottom stays grounded until vg is up, since a floating cx is dragged below vssa when cb
* first charges vg.
xmsp trks trk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise, cx grounded at once in hold
xmsn trks trk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=2, falls 0.5 ns after trk

* main switch, isolated p-well on vbus
xmsw vin vg vbus vbus sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 843 ohm*um boosted at ss, 90 ohm with 0.85 of vdda

* boost capacitor and its precharge
xcb cp cx sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 9x the 110 fF on vg
xmpre cp vg vdda cp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges cb within the 400 ns hold
xmbot cx trks vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ grounds cb bottom in hold, holds cx within 0.1 V of 0 while cb charges vg
xmfol vin vg cx cx sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts cb bottom to vin in 3 ns

* gate switch and its control
xmup vg gp cp cp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vg to 0.9 vdda in 0.3 ns from cb
xmoff gp vg cp cp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds xmup off in hold
xmkick gp trk cx vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xmoff at the trk edge

* vg and vbus discharge
* The cascode keeps vg (up to vin + vdda) off the grounded device, and its well sits on its own source
* so that no junction of it sees more than vdda.
xmcas vg vdda mid mid sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes vg down to xmdis, gate on vdda
xmmid mid trkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parks mid at vdda while tracking
xmdis mid trkb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ in series with xmcas
xmbus vbus trkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds vbus at 0

.ends sar_bootstrap
