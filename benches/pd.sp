* pd: analog supply plus reference current in power-down with the clock running, after code 255 and after code 0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.98 dvdd=1.98 vref=1.2
.param period=31.25n conv=500n
* full scale until the first power-down, zero scale before the second
.param pd1={conv+40n} rel1={pd1+500n} pd2={rel1+62.5n+conv+40n}
.param from1={pd1+300n} to1={rel1} from2={pd2+300n} to2={pd2+500n}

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

vinsrc insrc 0 pwl(0 {vref-1m} {pd1+100n} {vref-1m} {pd1+101n} 1m)
rin insrc vin 100

vclk clksrc 0 pulse(0 {dvdd} {period-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rclk clksrc clk 50
* rst_n falls at 1 ns, so the controller's asynchronous reset sets its outputs before the first clock edge
vrst rstsrc 0 pwl(0 {dvdd} 1n {dvdd} 1.5n 0 10n 0 10.5n {dvdd})
rrst rstsrc rst_n 50
vpd pdsrc 0 pwl(0 0 {pd1} 0 {pd1+0.5n} {dvdd} {rel1} {dvdd} {rel1+0.5n} 0 {pd2} 0 {pd2+0.5n} {dvdd})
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
.tran 1n {to2}
.save i(vboot) i(vdrv) i(varr) i(vcomp) i(vbias) i(vrefdrv) i(vrefarr)

.csparam from1={from1} to1={to1} from2={from2} to2={to2}

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7
run
rusage time
* after code 255, then after code 0
meas tran boot_255 avg i(vboot) from=$&from1 to=$&to1
meas tran drv_255 avg i(vdrv) from=$&from1 to=$&to1
meas tran arr_255 avg i(varr) from=$&from1 to=$&to1
meas tran comp_255 avg i(vcomp) from=$&from1 to=$&to1
meas tran bias_255 avg i(vbias) from=$&from1 to=$&to1
meas tran refdrv_255 avg i(vrefdrv) from=$&from1 to=$&to1
meas tran refarr_255 avg i(vrefarr) from=$&from1 to=$&to1
meas tran boot_0 avg i(vboot) from=$&from2 to=$&to2
meas tran drv_0 avg i(vdrv) from=$&from2 to=$&to2
meas tran arr_0 avg i(varr) from=$&from2 to=$&to2
meas tran comp_0 avg i(vcomp) from=$&from2 to=$&to2
meas tran bias_0 avg i(vbias) from=$&from2 to=$&to2
meas tran refdrv_0 avg i(vrefdrv) from=$&from2 to=$&to2
meas tran refarr_0 avg i(vrefarr) from=$&from2 to=$&to2
* Reference current counts by its size: a block that feeds vref back is not a saving.
let boot_255_ua = boot_255*1e6
let drivers_255_ua = (drv_255 + abs(refdrv_255))*1e6
let array_255_ua = (arr_255 + abs(refarr_255))*1e6
let comp_255_ua = comp_255*1e6
let bias_255_ua = bias_255*1e6
let idd_255_ua = abs(boot_255) + abs(drv_255) + abs(arr_255) + abs(comp_255) + abs(bias_255) + abs(refdrv_255) + abs(refarr_255)
let idd_255_ua = idd_255_ua*1e6
let boot_0_ua = boot_0*1e6
let drivers_0_ua = (drv_0 + abs(refdrv_0))*1e6
let array_0_ua = (arr_0 + abs(refarr_0))*1e6
let comp_0_ua = comp_0*1e6
let bias_0_ua = bias_0*1e6
let idd_0_ua = abs(boot_0) + abs(drv_0) + abs(arr_0) + abs(comp_0) + abs(bias_0) + abs(refdrv_0) + abs(refarr_0)
let idd_0_ua = idd_0_ua*1e6
print boot_255_ua drivers_255_ua array_255_ua comp_255_ua bias_255_ua idd_255_ua
print boot_0_ua drivers_0_ua array_0_ua comp_0_ua bias_0_ua idd_0_ua
let idd_ua = idd_255_ua
if idd_0_ua gt idd_255_ua
  let idd_ua = idd_0_ua
end
print idd_ua
.endc
.end
