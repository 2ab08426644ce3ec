* comp_offset: sar_comp input offset from a slow ramp on inn down and back up, strobed every cycle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bias.spice
.include spice/sar_comp.spice
.param vdd=1.8 dvdd=1.8 vref=1.2
.param span=80m ramp=4.1667u

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vdsup dsup 0 {dvdd}
vref_src refsrc 0 {vref}
rref refsrc vref 10

* logic inputs through 50 ohm, bias out of power-down at 50 ns
vclk clksrc 0 pulse(0 {dvdd} 25n 0.5n 0.5n 15.125n 31.25n)
rclk clksrc clk 50
vcen censrc 0 pwl(0 0 0.46u 0 0.4605u {dvdd})
rcen censrc cen 50
vpda pdasrc 0 pulse({dvdd} 0 50n 0.5n 0.5n 100u 200u)
rpda pdasrc pda 50
* rst holds the output offset storage until 0.45 us, with inn at vref and the latch idle (cen low)
* as in tracking
vrst rstsrc 0 pwl(0 {dvdd} 0.45u {dvdd} 0.4505u 0)
rrst rstsrc rst 50

* inn through the array's source impedance, ramped down and back up by span/2 about vref
* (0.6 mV a cycle), so the trip points are found to within one cycle's step. A trip point beyond
* the 40 mV span, outside the row's 30 mV, leaves the measure unset and the run void.
vtop topsrc 0 pwl(0 {vref} 0.45u {vref} 0.5u {vref+span/2} {0.5u+ramp} {vref-span/2} {0.5u+2*ramp} {vref+span/2})
rtop topsrc inn 2k
ctop inn 0 0.5p

xbias pda vbn vdda 0 sar_bias
xcomp vref inn clk cen rst q vbn pda vdda 0 sar_comp
cq q 0 10f

* The latch decision moves by a few mV with a 0.1 ns step limit, so the step is kept at 40 ps.
.options klu
* KLU gives the same figures as Sparse at tt (doc/runs/residue_settings_ss.md)
.tran 0.04n {0.5u+2*ramp}
.save v(sup) v(inn) v(vref) v(q)
.csparam tmid={0.5u+ramp}

.control
set num_threads=1
run
meas tran vddv find v(sup) at=1n
let half = vddv/2

* q rises once inn falls below vref less the offset, and falls again on the way up
meas tran tdown when v(q)=$&half rise=1 td=0.5u
meas tran tup when v(q)=$&half fall=1 td=$&tmid
let input = v(inn) - v(vref)
meas tran vdown find input at=$&tdown
meas tran vup find input at=$&tup

* offset is the differential input (inn - inp) at which q changes
let offset_mv = 1e3*(vdown + vup)/2
print offset_mv
.endc
.end
