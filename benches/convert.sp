* convert: whole converter at tt, nine code-centre inputs, one conversion each
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.8 dvdd=1.8 vref=1.2
.param lsb={vref/256}
.param in1=128.5 in2=25.5 in3=230.5 in4=51.5 in5=204.5 in6=179.5 in7=76.5 in8=153.5 in9=102.5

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
+ {8*conv-early} {in8*lsb} {8*conv-early+1n} {in9*lsb})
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
+ v(xdut.xcore.trk) v(xdut.xcore.cen) v(xdut.xcore.vcm)

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7
run
rusage time
* the tops' level over the run, an analog figure beside the codes, so that a mismatch sample shows
meas tran vcm_v avg v(xdut.xcore.vcm)
let trk = v(xdut.xcore.trk)
let cen = v(xdut.xcore.cen)
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata convert.dat dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 trk cen
.endc
.end
