* sar_comp: cascoded preamp, StrongARM latch and output latch with a delayed, gated strobe

.subckt sar_comp inp inn clk cen rst q vbn pda vdda vssa

* preamp
* The cascode gates sit on vdda because no second bias line reaches the block. That leaves 0.21 V across the
* cascodes at ff and 0.39 V across the input pair at ss.
xmtail ptail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 9x sar_bias xmn1, 19 uA at tt
xmin1 pcn inp ptail vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 0.44 um2 for 11 mV pair offset sigma, gm/ID 10 at 8.7 uA/um (L = 0.5 table)
xmin2 pcp inn ptail vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ matched to xmin1, 2.1 fF on top
xmc1 pon vdda pcn vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ removes the Miller capacitance and shields top from the latch
xmc2 pop vdda pcp vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xmc1
xrl1 vdda pon vssa sky130_fd_pr__res_high_po_0p35 l=61 $ 62 kohm, 0.6 V drop, gain 6.1 at tt
xrl2 vdda pop vssa sky130_fd_pr__res_high_po_0p35 l=61 $ matched to xrl1
xcl1 pon vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with the latch gates a 1.5 ns pole that bounds the noise
xcl2 pop vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to xcl1

* output offset storage
* While rst is high both inputs sit at vref, and the latch gates are held on pon, so xcc1 stores the
* preamp's output offset. The latch then sees only the change since the sampling instant, and the pair's
* offset drops out. Both switches hold a latch gate on the same node (pon), so their charge is common mode.
xcc1 lgp pop sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF against about 5 fF of latch gate, 0.8 of the swing, and a 4 ns settling while rst is high
xcc2 lgn pon sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to xcc1
xmaz1 lgp azb pon vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.3 ns on xcc1 at 1.2 V
xmaz2 lgn azb pon vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xmaz1
xmazp azb rst vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmazn azb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* StrongARM latch
xmlt ltail lclk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge of da, db
xmli1 da lgp ltail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 0.4 for matching, offset divided by the preamp gain
xmli2 db lgn ltail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmli1
xmln1 la lb da vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmln2 lb la db vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmlp1 la lb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmlp2 lb la vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L = 0.25 for matching
xmlr1 la lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within 1 ns
xmlr2 lb lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within 1 ns
xmlr3 da lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears da, db so no decision is remembered
xmlr4 db lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears da, db so no decision is remembered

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
xrd dp2 cd vssa sky130_fd_pr__res_high_po_0p35 l=40 $ 41 kohm, with xcd RC 5.5 ns
xcd cd vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 134 fF, sets the delay with xrd
xmdn1 cd clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges xcd within 0.3 ns
xmdn2 cd enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds cd low while disabled

* latch clock buffer
xmbp1 lclkb cd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, limits crowbar on the slow edge
xmbn1 lclkb cd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, limits crowbar on the slow edge
xmbp2 lclk lclkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 11 fF of latch gates in 0.1 ns
xmbn2 lclk lclkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 11 fF of latch gates in 0.1 ns

.ends sar_comp
