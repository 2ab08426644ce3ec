* startup: sar_bias start-up from power-down, loaded by the sar_comp preamp tails
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bias.spice
.include spice/sar_comp.spice
.param vdd=1.8 dvdd=1.8 vref=1.2

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vbias vdda vdda_bias 0
vcomp vdda vdda_comp 0
vref_src refsrc 0 {vref}
rref refsrc vref 10

* power-down for 200 ns leaves vpg at vdda and vbn at 0, then release through 50 ohm
vpda pdasrc 0 pulse({dvdd} 0 200n 0.5n 0.5n 10u 20u)
rpda pdasrc pda 50
vlow low 0 0
rclk low clk 50
rcen low cen 50
vhigh high 0 {dvdd}
rrst high rst 50

* clk and cen low, so the comparator draws only its preamp tails; rst high as in tracking
* trk low leaves the vcm diode on, so the bias supply current includes the vcm branch as in a conversion
rtrk low trk 50
xbias pda trk vbn vcm vref vdda_bias 0 sar_bias
xcomp vref vref vref vref vref clk cen rst low high q vbn pda vdda_comp 0 sar_comp
cq q 0 10f

* Gear integration: trapezoidal steps make the supply current ring by 10% from step to step
.option method=gear
.tran 0.5n 2.2u
.save i(vbias) i(vcomp)

.control
set num_threads=1
run
let tail = i(vcomp)
let bias = i(vbias)
meas tran tail_end avg tail from=2.0u to=2.2u
meas tran bias_end avg bias from=2.0u to=2.2u

* last time after release that the tail is outside 2% of its final value
let release = 200n
let outside = abs(tail - tail_end) gt 0.02*abs(tail_end)
let late = time gt release
let settle_us = (vecmax(time*outside*late) - release)*1e6

* A bias that never starts sits on leakage and looks settled, so a final tail under half of
* the 19 uA design value counts as no start, and settle_us becomes the whole time after release.
if tail_end lt 9.5u
  let settle_us = (2.2u - release)*1e6
end
let tail_ua = tail_end*1e6
let bias_ua = bias_end*1e6
print settle_us tail_ua bias_ua
.endc
.end
