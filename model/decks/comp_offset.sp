* comp_offset: sar_comp trip point from a ramp on inn down and back up, strobed every cycle
* The seed comes before the header, whose own .option seed=1 ngspice would otherwise keep.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=@MISMATCH@
.include @ROOT@/spice/sar_bias.spice
.include @ROOT@/spice/sar_comp.spice
.param span=80m ramp=1u hold=15.625n

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vdsup dsup 0 {dvdd}
vref_src refsrc 0 {vref}
rref refsrc vref 10

* logic inputs through 50 ohm, bias out of power-down at 50 ns
vclk clksrc 0 pulse(0 {dvdd} 25n 0.5n 0.5n 15.125n 31.25n)
rclk clksrc clk 50
vcen censrc 0 pwl(0 0 0.21u 0 0.2105u {dvdd})
rcen censrc cen 50
vpda pdasrc 0 pulse({dvdd} 0 50n 0.5n 0.5n 100u 200u)
rpda pdasrc pda 50
* rst holds the output offset storage until 0.2 us, with inn at vref and the latch idle (cen low)
* as in tracking; the bias has settled by then
vrst rstsrc 0 pwl(0 {dvdd} 0.2u {dvdd} 0.2005u 0)
rrst rstsrc rst 50

* inn ramped by span/2 about vref, 2.5 mV a cycle, through the array's source impedance. A trip
* point outside the span, as in the comparator's own offset bench, leaves a measure unset and the run void.
* The way up starts half a cycle later, so its strobes fall between those of the way down and the mean of
* the two trip points resolves a quarter of a step.
vtop topsrc 0 pwl(0 {vref} 0.2u {vref} 0.25u {vref+span/2} {0.25u+ramp} {vref-span/2} {0.25u+ramp+hold}
+ {vref-span/2} {0.25u+2*ramp+hold} {vref+span/2})
rtop topsrc inn 2k
ctop inn 0 0.5p

xbias pda vbn vdda 0 sar_bias
xcomp vref inn clk cen rst q vbn pda vdda 0 sar_comp
cq q 0 10f

* 40 ps step limit, as in the comparator's own offset bench
.options klu
.tran 0.04n {0.25u+2*ramp+hold}
.save v(sup) v(inn) v(vref) v(q)
.csparam tmid={0.25u+ramp}

.control
set num_threads=1
run
meas tran vddv find v(sup) at=1n
let half = vddv/2
meas tran tdown when v(q)=$&half rise=1 td=0.25u
meas tran tup when v(q)=$&half fall=1 td=$&tmid
let input = v(inn) - v(vref)
meas tran vdown find input at=$&tdown
meas tran vup find input at=$&tup
let offset_mv = 1e3*(vdown + vup)/2
print offset_mv
.endc
.end
