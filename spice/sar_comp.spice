* sar_comp: a cascoded preamp for each array, StrongARM latch and output latch with a delayed, gated strobe

.subckt sar_comp inrm inm inrs ins vaz clk cen rst selm_b sels_b q vbn pda vdda vssa

* preamps
* Each array keeps its own preamp on its own top, so no capacitance moves between the arrays and no
* input device meets a top at a new level. Both preamps run at all times, each against its own
* reference sample capacitor, with their inputs near vcm (0.84 V at ff and 85 C to 1.03 V at ss and
* -40 C), which only lvt pairs follow with their tails saturated. The cascode gates sit on vdda because no
* second bias line reaches the block.
xmtailm1 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of nine copies of sar_bias xmn1, 17 uA a preamp at tt
xmtailm2 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 2 of xmtailm1
xmtailm3 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 3 of xmtailm1
xmtailm4 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 4 of xmtailm1
xmtailm5 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 5 of xmtailm1
xmtailm6 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 6 of xmtailm1
xmtailm7 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 7 of xmtailm1
xmtailm8 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 8 of xmtailm1
xmtailm9 ptailm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 9 of xmtailm1
xmin1m pcnm inrm ptailm vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 0.44 um2 within the Ctop budget, 10 mV pair offset sigma; lvt keeps the tail 0.17 V at vcm = 0.83 V
xmin2m pcpm inm ptailm vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ matched to xmin1m, 2.1 fF on the main top
xmc1m ponm vdda pcnm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ removes the Miller capacitance and shields the top from the latch
xmc2m popm vdda pcpm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xmc1m
xrl1m vdda ponm vssa sky130_fd_pr__res_high_po_0p35 l=61 $ 62 kohm, 0.6 V drop, gain 6.1 at tt
xrl2m vdda popm vssa sky130_fd_pr__res_high_po_0p35 l=61 $ matched to xrl1m
xcl1m ponm vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, a 1.3 ns pole that bounds the noise
xcl2m popm vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to xcl1m

xmtails1 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of nine copies of sar_bias xmn1, 17 uA a preamp at tt
xmtails2 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 2 of xmtails1
xmtails3 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 3 of xmtails1
xmtails4 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 4 of xmtails1
xmtails5 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 5 of xmtails1
xmtails6 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 6 of xmtails1
xmtails7 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 7 of xmtails1
xmtails8 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 8 of xmtails1
xmtails9 ptails vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 9 of xmtails1
xmin1s pcns inrs ptails vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ matched to xmin1m
xmin2s pcps ins ptails vssa sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ matched to xmin1s, 2.1 fF on the secondary top
xmc1s pons vdda pcns vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ removes the Miller capacitance and shields the top from the latch
xmc2s pops vdda pcps vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xmc1s
xrl1s vdda pons vssa sky130_fd_pr__res_high_po_0p35 l=61 $ 62 kohm, 0.6 V drop, gain 6.1 at tt
xrl2s vdda pops vssa sky130_fd_pr__res_high_po_0p35 l=61 $ matched to xrl1s
xcl1s pons vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, a 1.3 ns pole that bounds the noise
xcl2s pops vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to xcl1s

* second gain stages
* One gain stage more in each path divides the offset of each path's own latch pair, which the storage
* below cannot reach, by 6 more, so that the main and secondary paths differ by well under a quarter LSB.
* It takes the first stage through its own storage capacitors, so the first stage's offset never reaches
* it: stored through both gains, a 37 mV pair offset had held one second stage against its rail. Its
* output swings by at most 0.8 V, which keeps every stored plate at least 0.1 V under vdda.
xm2tm1 p2tm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of five copies of sar_bias xmn1, 9.5 uA at tt
xm2tm2 p2tm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 2 of xm2tm1
xm2tm3 p2tm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 3 of xm2tm1
xm2tm4 p2tm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 4 of xm2tm1
xm2tm5 p2tm vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 5 of xm2tm1
xm2am o2pm g2pm p2tm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID about 15 at 2.4 uA/um
xm2bm o2nm g2nm p2tm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm2am
xr2am vdda o2pm vssa sky130_fd_pr__res_high_po_0p35 l=83 $ 85 kohm, 0.4 V drop, gain 6
xr2bm vdda o2nm vssa sky130_fd_pr__res_high_po_0p35 l=83 $ matched to xr2am

xm2ts1 p2ts vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of five copies of sar_bias xmn1, 9.5 uA at tt
xm2ts2 p2ts vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 2 of xm2ts1
xm2ts3 p2ts vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 3 of xm2ts1
xm2ts4 p2ts vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 4 of xm2ts1
xm2ts5 p2ts vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy 5 of xm2ts1
xm2as o2ps g2ps p2ts vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID about 15 at 2.4 uA/um
xm2bs o2ns g2ns p2ts vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm2as
xr2as vdda o2ps vssa sky130_fd_pr__res_high_po_0p35 l=83 $ 85 kohm, 0.4 V drop, gain 6
xr2bs vdda o2ns vssa sky130_fd_pr__res_high_po_0p35 l=83 $ matched to xr2as

* first-stage offset storage, on the second stages' gates while rst is high
xcs1m g2pm ponm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF against about 8 fF of gate and Miller, 0.83 of the first stage's swing
xcs2m g2nm popm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ matched to xcs1m
xms1m g2pm azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the gate on vaz
xms2m g2nm azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xms1m
xcs1s g2ps pons sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ matched to xcs1m
xcs2s g2ns pops sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ matched to xcs1m
xms1s g2ps azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xms1m
xms2s g2ns azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xms1m

* output offset storage, one pair of capacitors a preamp
* While rst is high every input sits at vcm and every latch-side plate is held on vaz (vref), so each pair
* stores the output offset of its second stage, and the plates stay inside the rails whatever that offset.
xcc1m lgpm o2pm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF against about 5 fF of latch gate, 0.8 of the swing, and a 6 ns settling while rst is high
xcc2m lgnm o2nm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to xcc1m
xmaz1m lgpm azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.3 ns on xcc1m at 1.2 V
xmaz2m lgnm azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xmaz1m
xcc1s lgps o2ps sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF against about 5 fF of latch gate, 0.8 of the swing, and a 6 ns settling while rst is high
xcc2s lgns o2ns sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to xcc1s
xmaz1s lgps azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.3 ns on xcc1s at 1.2 V
xmaz2s lgns azb vaz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xmaz1s
xmazp azb rst vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmazn azb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* StrongARM latch
* Each preamp's storage plates are the gates of its own latch input pair, so no capacitance is switched
* between the paths. Select devices in the pairs' drains pick the path while the latch is in reset, and
* at D13 both are on, so the latch sees the sum of the two preamps on the joined tops. The pair left out
* is cut from da and db and from the clock tail, and its drains are held at vdda by keepers. With its
* source on the tail it drew current through its drains, whose swing (up to 1 V with its gates up to
* 1 V apart) kicked da or db through the drawn wiring and moved the decision by over 15 mV at the latch.
xmsmi sm selm_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmsmp sm selm_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmssi ss sels_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmssp ss sels_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmlt ltail lclk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge of da, db
xmli1m dam lgpm ltm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 0.4 for matching, offset divided by the preamp gain
xmli2m dbm lgnm ltm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmli1m
xmli1s das lgps lts vssa sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmli1m
xmli2s dbs lgns lts vssa sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmli1m
xmls1m da sm dam vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main path select, as wide as the pair
xmls2m db sm dbm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmls1m
xmls1s da ss das vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmls1m
xmls2s db ss dbs vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmls1m
xmlcm ltm sm ltail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ main path's source select, 1.5 times the pair, so the pair left out draws no tail current
xmlcs lts ss ltail vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xmlcm
xmlh1m dam sm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the drain of the pair left out, which carries no current
xmlh2m dbm sm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xmlh1m
xmlh1s das ss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xmlh1m
xmlh2s dbs ss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xmlh1m
xmln1 la lb da vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmln2 lb la db vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmlp1 la lb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmlp2 lb la vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmlr1 la lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within 1 ns
xmlr2 lb lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within 1 ns
xmlr3 da lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears da, db so no decision is remembered
xmlr4 db lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears da, db so no decision is remembered
* The select devices pass no more than vdda less a threshold, so the pairs' drains get their own reset.
* Without it a drain left low by the last decision trailed its partner, and a latch that had seen
* 0.9 V decided the next 5 mV against its sign.
xmlr5 dam lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmlr3
xmlr6 dbm lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmlr3
xmlr7 das lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmlr3
xmlr8 dbs lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmlr3

* output latch
* la and lb see identical inverters, because a load that follows the stored state gives the latch memory
xmsap sa la vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xmrap
xmsan sa la vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmrap ra lb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xmsap
xmran ra lb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmqp1 q1 pda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three, 3x minimum
xmqp2 q2 qb q1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three, 3x minimum
xmqp3 q ra q2 vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three, 3x minimum
xmqn1 q ra vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmqn2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmqn3 q pda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ q = 0 in power-down
xmrp1 r1 sa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xmrp2 qb q r1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xmrn1 qb sa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmrn2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* enable, low in power-down
xmip pdab pda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmin pdab pda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmep1 enb cen vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmep2 enb pdab vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmen1 enb cen en1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum
xmen2 en1 pdab vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice minimum

* strobe delay
* The delay node rises through xrd and xcd after the falling clock edge and falls at once on the rising edge,
* so the strobe lands about 4.5 ns after the falling edge and the latch resets as the next cycle starts.
xmdp1 dp1 enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 kohm, small against xrd
xmdp2 dp2 clk dp1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 kohm, small against xrd
xrd dp2 cd vssa sky130_fd_pr__res_high_po_0p35 l=30 $ 31 kohm, with xcd and 15 fF of drawn wiring RC 2.5 ns
xcd cd vssa sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 67 fF, sets the delay with xrd
xmdn1 cd clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges xcd within 0.3 ns
xmdn2 cd enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds cd low while disabled

* latch clock buffer
xmbp1 lclkb cd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, limits crowbar on the slow edge
xmbn1 lclkb cd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, limits crowbar on the slow edge
xmbp2 lclk lclkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 fF of latch gates and 23 fF of drawn line in 0.1 ns
xmbn2 lclk lclkb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 11 fF of latch gates and 23 fF of drawn line in 0.1 ns

.ends sar_comp
