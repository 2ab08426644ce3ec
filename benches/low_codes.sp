* low_codes: whole converter, every code centre from 10.5 to 16.5 LSB and from 26.5 to 32.5 LSB, one conversion each
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.8 dvdd=1.8 vref=1.2
.param lsb={vref/256}
* Transitions 16 and 32 and the codes below them, which leakage of a top near its off switches' gates
* moves first; each code is missing unless its own centre converts to it.
.param in1=10.5 in2=11.5 in3=12.5 in4=13.5 in5=14.5 in6=15.5 in7=16.5
.param in8=26.5 in9=27.5 in10=28.5 in11=29.5 in12=30.5 in13=31.5 in14=32.5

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
vinsrc insrc 0 pwl(0 {in1*lsb}
+ {1*conv-early} {in1*lsb} {1*conv-early+1n} {in2*lsb}
+ {2*conv-early} {in2*lsb} {2*conv-early+1n} {in3*lsb}
+ {3*conv-early} {in3*lsb} {3*conv-early+1n} {in4*lsb}
+ {4*conv-early} {in4*lsb} {4*conv-early+1n} {in5*lsb}
+ {5*conv-early} {in5*lsb} {5*conv-early+1n} {in6*lsb}
+ {6*conv-early} {in6*lsb} {6*conv-early+1n} {in7*lsb}
+ {7*conv-early} {in7*lsb} {7*conv-early+1n} {in8*lsb}
+ {8*conv-early} {in8*lsb} {8*conv-early+1n} {in9*lsb}
+ {9*conv-early} {in9*lsb} {9*conv-early+1n} {in10*lsb}
+ {10*conv-early} {in10*lsb} {10*conv-early+1n} {in11*lsb}
+ {11*conv-early} {in11*lsb} {11*conv-early+1n} {in12*lsb}
+ {12*conv-early} {in12*lsb} {12*conv-early+1n} {in13*lsb}
+ {13*conv-early} {in13*lsb} {13*conv-early+1n} {in14*lsb})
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
.tran 1n 7.05u
.save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.xcore.trk) v(xdut.xcore.cen)

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7
run
rusage time
let trk = v(xdut.xcore.trk)
let cen = v(xdut.xcore.cen)
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata low_codes.dat dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 trk cen
.endc
.end
