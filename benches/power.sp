* power: analog supply plus reference power at 2 MS/s, full-scale 0.45 MHz sine, per block
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.8 dvdd=1.8 vref=1.2
.param period=31.25n conv=500n
* four whole conversions after the first one
.param tfrom={conv} tto={5*conv}

* supplies, one ammeter a block
vsup sup 0 {vdd}
rsup sup vdda 1
vboot vdda vdda_boot 0
vdrv vdda vdda_drv 0
varr vdda vdda_arr 0
vcomp vdda vdda_comp 0
vbias vdda vdda_bias 0
vrefsrc refsrc 0 {vref}
rref refsrc vref 10
vrefdrv vref vref_drv 0
vrefarr vref vref_arr 0
vlogic logic 0 {dvdd}
rlogic logic dvdd 1
vgnd vssa 0 0
vdgnd dvss 0 0

* full-scale sine, 0.45 MHz, 1 mV inside each rail
vinsrc insrc 0 sin({vref/2} {vref/2-1m} 0.45meg)
rin insrc vin 100

vclk clksrc 0 pulse(0 {dvdd} {period-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rclk clksrc clk 50
* rst_n falls at 1 ns, so the controller's asynchronous reset sets its outputs before the first clock edge
vrst rstsrc 0 pwl(0 {dvdd} 1n {dvdd} 1.5n 0 10n 0 10.5n {dvdd})
rrst rstsrc rst_n 50
vpd pdsrc 0 0
rpd pdsrc pd 50

xdut vdda_boot vdda_drv vdda_arr vdda_comp vdda_bias vref_drv vref_arr vssa dvdd dvss vin clk rst_n pd
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid gist_sar_core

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
.tran 1n {tto+10n}
.save i(vboot) i(vdrv) i(varr) i(vcomp) i(vbias) i(vrefdrv) i(vrefarr) i(vsup) i(vrefsrc)


.csparam tfrom={tfrom} tto={tto}

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7
run
rusage time
meas tran i_boot avg i(vboot) from=$&tfrom to=$&tto
meas tran i_drv avg i(vdrv) from=$&tfrom to=$&tto
meas tran i_arr avg i(varr) from=$&tfrom to=$&tto
meas tran i_comp avg i(vcomp) from=$&tfrom to=$&tto
meas tran i_bias avg i(vbias) from=$&tfrom to=$&tto
meas tran i_refdrv avg i(vrefdrv) from=$&tfrom to=$&tto
meas tran i_refarr avg i(vrefarr) from=$&tfrom to=$&tto
let vsupply = @vsup[dc]
let vreference = @vrefsrc[dc]
let boot_uw = i_boot*vsupply*1e6
let drivers_uw = i_drv*vsupply*1e6
let array_uw = i_arr*vsupply*1e6
let comp_uw = i_comp*vsupply*1e6
let bias_uw = i_bias*vsupply*1e6
let vref_drivers_uw = i_refdrv*vreference*1e6
let vref_array_uw = i_refarr*vreference*1e6
let power_uw = boot_uw + drivers_uw + array_uw + comp_uw + bias_uw + vref_drivers_uw + vref_array_uw
print boot_uw drivers_uw array_uw comp_uw bias_uw vref_drivers_uw vref_array_uw
print power_uw
.endc
.end
