* reset_bus: the tops' reset bus of sar_drivers, alone or loaded by the array's tops, for block benches

* The bus takes vref while tref is high, vcm from sar_bias while only trk is, and floats on its decap
* otherwise, like xrbref and xrbcm of sar_drivers.
.subckt reset_switches tref trk vref vcm vrst vdda vssa
xtrf1p tref_b tref vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sar_drivers
xtrf1n tref_b tref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as sar_drivers
xrbcp1 cm_b trk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sar_drivers
xrbcp2 cm_b tref_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sar_drivers
xrbcn1 cm_b trk rbc_s vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sar_drivers
xrbcn2 rbc_s tref_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sar_drivers
xrbref vrst tref_b vref vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ as sar_drivers
xrbcm vrst cm_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ as sar_drivers
xrbc1 vssa vrst vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as sar_drivers
xrbc2 vssa vrst vssa vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ as sar_drivers
.ends reset_switches

* For benches without the array: its tops hang on the bus through their resets while rst is high, so every
* conversion brings vcm its charge from vref and vcm settles where it does in the converter. cms holds the
* level sampled when rst falls, on two units as ref holds it.
.subckt reset_bus tref trk rst vref vcm vrst cms vdda vssa
xswitches tref trk vref vcm vrst vdda vssa reset_switches
xrstp rst_b rst vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as sar_drivers
xrstn rst_b rst vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as sar_drivers

* the array's 256 units on their 64 um of resets, plates held low
xtops tops rst_b vrst vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ all the array's resets in one
xct1 tops vssa sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ a quarter of the array's tops, their strays and both references
xct2 tops vssa sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ a quarter of the array's tops, their strays and both references
xct3 tops vssa sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ a quarter of the array's tops, their strays and both references
xct4 tops vssa sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ a quarter of the array's tops, their strays and both references

* the sampled level, as ref holds it
xcms cms rst_b vrst vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as ref's reset
xcs1 cms vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
xcs2 cms vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
.ends reset_bus
