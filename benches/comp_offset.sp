* comp_offset: sar_comp trip point of each path from a slow ramp on its top down and back up, strobed every cycle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bias.spice
.include spice/sar_comp.spice
.param vdd=1.8 dvdd=1.8 vref=1.2
.param span=80m ramp=2.0833u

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

* both tops through the array's source impedance, ramped down and back up by span/2 about vref
* (1.2 mV a cycle), first on the main path and then on the secondary, so each path's trip point is
* found to within one cycle's step. A trip point beyond the 40 mV span, outside the row's 30 mV,
* leaves a measure unset and the run void.
vtop topsrc 0 pwl(0 {vref} 0.45u {vref} 0.5u {vref+span/2} {0.5u+ramp} {vref-span/2} {0.5u+2*ramp} {vref+span/2}
+ {0.5u+3*ramp} {vref-span/2} {0.5u+4*ramp} {vref+span/2})
rtopm topsrc inm 2k
ctopm inm 0 0.5p
rtops topsrc ins 2k
ctops ins 0 0.5p

* the secondary takes the latch at the top of the second sweep
vselm selmsrc 0 pwl(0 0 {0.5u+2*ramp} 0 {0.5u+2*ramp+0.2n} {dvdd})
rselm selmsrc selm_b 50
vsels selssrc 0 pwl(0 {dvdd} {0.5u+2*ramp+1.8n} {dvdd} {0.5u+2*ramp+2n} 0)
rsels selssrc sels_b 50

xbias pda vbn vdda 0 sar_bias
xcomp vref inm vref ins vref clk cen rst selm_b sels_b q vbn pda vdda 0 sar_comp
cq q 0 10f

* The latch decision moves by a few mV with a 0.1 ns step limit, so the step is kept at 40 ps.
.options klu
* KLU gives the same figures as Sparse at tt (doc/runs/residue_settings_ss.md)
.tran 0.04n {0.5u+4*ramp}
.save v(sup) v(inm) v(vref) v(q)
.csparam tmid={0.5u+ramp} tswap={0.5u+2*ramp} tmid2={0.5u+3*ramp}

.control
set num_threads=1
run
meas tran vddv find v(sup) at=1n
let half = vddv/2

* q rises once the top falls below vref less the offset, and falls again on the way up
meas tran tdown when v(q)=$&half rise=1 td=0.5u
meas tran tup when v(q)=$&half fall=1 td=$&tmid
meas tran tdown2 when v(q)=$&half rise=1 td=$&tswap
meas tran tup2 when v(q)=$&half fall=1 td=$&tmid2
let input = v(inm) - v(vref)
meas tran vdown find input at=$&tdown
meas tran vup find input at=$&tup
meas tran vdown2 find input at=$&tdown2
meas tran vup2 find input at=$&tup2

* offset is the differential input (top - ref) at which q changes; the row takes the larger path
let offset_m_mv = 1e3*(vdown + vup)/2
let offset_s_mv = 1e3*(vdown2 + vup2)/2
let offset_mv = offset_m_mv
if abs(offset_s_mv) > abs(offset_m_mv)
  let offset_mv = offset_s_mv
end
let path_difference_mv = offset_s_mv - offset_m_mv
print offset_m_mv offset_s_mv offset_mv path_difference_mv
.endc
.end
