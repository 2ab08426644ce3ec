* threshold: whole converter, decision thresholds and transitions from the residue on each top at every strobe
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.8 dvdd=1.8 vref=1.2
.param lsb={vref/256}
* Each input sits 0.25 LSB from a transition that one main decision and its re-check test (D1 and D3 at 128,
* D2 and D5 at 64, D4 and D7 at 96, D6 and D9 at 112, D10 at 124, D12 at 126); 87.75 LSB gives D8 and D11
* near their nodes and every early decision a large residue for its attenuation. The code centres 127.5 and
* 128.5 LSB serve transitions 127, 128 and 129.
.param in1=87.75 in2=127.75 in3=112.25 in4=96.25 in5=64.25 in6=126.25 in7=124.25 in8=127.5 in9=128.5

* second run, code centres for the other transitions: each but 8.5 and 192.5 LSB sits midway between two
* multiples of 16 and tests both from 7.5 and 8.5 LSB away; 8.5 LSB tests 8 and 16, 244.5 LSB 240 and 248
.param tr1=8.5 tr2=39.5 tr3=71.5 tr4=103.5 tr5=151.5 tr6=183.5 tr7=215.5 tr8=244.5 tr9=192.5

* run selector, set to 1 before the second run
.param second=0
.param level1={second ? tr1 : in1} level2={second ? tr2 : in2} level3={second ? tr3 : in3}
.param level4={second ? tr4 : in4} level5={second ? tr5 : in5} level6={second ? tr6 : in6}
.param level7={second ? tr7 : in7} level8={second ? tr8 : in8} level9={second ? tr9 : in9}

* Conversion k tracks from k*500 ns; its input steps 150 ns earlier, while vbus is parked.
.param period=31.25n conv=500n early=150n

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vlogic logic 0 {dvdd}
rlogic logic dvdd 1
vrefsrc refsrc 0 {vref}
rref refsrc vref 10
vgnd vssa 0 0
vdgnd dvss 0 0

* input through 100 ohm
vinsrc insrc 0 pwl(0 {level1*lsb}
+ {1*conv-early} {level1*lsb} {1*conv-early+1n} {level2*lsb}
+ {2*conv-early} {level2*lsb} {2*conv-early+1n} {level3*lsb}
+ {3*conv-early} {level3*lsb} {3*conv-early+1n} {level4*lsb}
+ {4*conv-early} {level4*lsb} {4*conv-early+1n} {level5*lsb}
+ {5*conv-early} {level5*lsb} {5*conv-early+1n} {level6*lsb}
+ {6*conv-early} {level6*lsb} {6*conv-early+1n} {level7*lsb}
+ {7*conv-early} {level7*lsb} {7*conv-early+1n} {level8*lsb}
+ {8*conv-early} {level8*lsb} {8*conv-early+1n} {level9*lsb})
rin insrc vin 100

* clock, first rising edge at one period; reset released before it
vclk clksrc 0 pulse(0 {dvdd} {period-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rclk clksrc clk 50
* rst_n falls at 1 ns, so the controller's asynchronous reset sets its outputs before the first clock edge
vrst rstsrc 0 pwl(0 {dvdd} 1n {dvdd} 1.5n 0 10n 0 10.5n {dvdd})
rrst rstsrc rst_n 50
vpd pdsrc 0 0
rpd pdsrc pd 50

xdut vdda vssa dvdd dvss vref vin clk rst_n pd
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid gist_sar

* outputs into the next logic stage
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cdvalid dvalid 0 5f

.options klu
* KLU and a 1 ns step limit move no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
.tran 1n 4.55u
.save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xcore.trk) v(xdut.xcore.tm) v(xdut.xcore.ts) v(xdut.xcore.ref) v(xdut.xcore.refs) v(xdut.xcore.q) v(xdut.xcore.xcomp.lclk)

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7

* first run, in1..in9
run
rusage time
let trk = v(xdut.xcore.trk)
let tm = v(xdut.xcore.tm)
let ts = v(xdut.xcore.ts)
let ref = v(xdut.xcore.ref)
let refs = v(xdut.xcore.refs)
let q = v(xdut.xcore.q)
let strobe = v(xdut.xcore.xcomp.lclk)
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata threshold.dat dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 trk tm ts ref refs q strobe

* second run, tr1..tr9
* alterparam acts only through reset, which rebuilds the circuit: the controller and every node start again
* from time zero, as in a fresh run
alterparam second=1
reset
run
rusage time
let trk = v(xdut.xcore.trk)
let tm = v(xdut.xcore.tm)
let ts = v(xdut.xcore.ts)
let ref = v(xdut.xcore.ref)
let refs = v(xdut.xcore.refs)
let q = v(xdut.xcore.q)
let strobe = v(xdut.xcore.xcomp.lclk)
wrdata transition.dat dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 trk tm ts ref refs q strobe
.endc
.end
