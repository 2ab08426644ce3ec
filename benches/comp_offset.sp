* comp_offset: sar_comp trip point of each path from a slow ramp on its top down and back up, strobed every cycle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bias.spice
.include spice/sar_comp.spice
.include benches/reset_bus.spice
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

* four conversions of the tops' reset bus, from 150 ns, in a first run for the level the converter samples
* tref in cycle 0, the resets until 2.5 cycles and trk in cycles 0 to 2 of each conversion
vtref trefsrc 0 pwl(0 0 150n 0 150.5n {dvdd} 181.25n {dvdd} 181.75n 0 650n 0 650.5n {dvdd} 681.25n {dvdd}
+ 681.75n 0 1150n 0 1150.5n {dvdd} 1181.25n {dvdd} 1181.75n 0 1650n 0 1650.5n {dvdd} 1681.25n {dvdd} 1681.75n 0)
rtref trefsrc tref 50
vtoprst toprstsrc 0 pwl(0 0 150n 0 150.5n {dvdd} 228.125n {dvdd} 228.625n 0 650n 0 650.5n {dvdd} 728.125n {dvdd}
+ 728.625n 0 1150n 0 1150.5n {dvdd} 1228.125n {dvdd} 1228.625n 0 1650n 0 1650.5n {dvdd} 1728.125n {dvdd} 1728.625n 0)
rtoprst toprstsrc toprst 50
vtrk trksrc 0 pwl(0 0 150n 0 150.5n {dvdd} 243.75n {dvdd} 244.25n 0 650n 0 650.5n {dvdd} 743.75n {dvdd}
+ 744.25n 0 1150n 0 1150.5n {dvdd} 1243.75n {dvdd} 1244.25n 0 1650n 0 1650.5n {dvdd} 1743.75n {dvdd} 1744.25n 0)
rtrk trksrc trk 50
xbus tref trk toprst vref vcm vrst cms vdda 0 reset_bus

* rst holds the output offset storage until 0.45 us, with every input at the sampled level and the latch
* idle (cen low) as in tracking
vrst rstsrc 0 pwl(0 {dvdd} 0.45u {dvdd} 0.4505u 0)
rrst rstsrc rst 50

* the sampled level, set from cms before the test
vlevel levelsrc 0 dc {vref}
rlevel levelsrc level 10

* both tops through the array's source impedance, ramped down and back up by span/2 about the sampled level
* (1.2 mV a cycle), first on the main path and then on the secondary, so each path's trip point is
* found to within one cycle's step. A trip point beyond the 40 mV span, outside the row's 30 mV,
* leaves a measure unset and the run void.
vtop topsrc levelsrc pwl(0 0 0.45u 0 0.5u {span/2} {0.5u+ramp} {-span/2} {0.5u+2*ramp} {span/2}
+ {0.5u+3*ramp} {-span/2} {0.5u+4*ramp} {span/2})
rtopm topsrc inm 2k
ctopm inm 0 0.5p
rtops topsrc ins 2k
ctops ins 0 0.5p

* the secondary takes the latch at the top of the second sweep
vselm selmsrc 0 pwl(0 0 {0.5u+2*ramp} 0 {0.5u+2*ramp+0.2n} {dvdd})
rselm selmsrc selm_b 50
vsels selssrc 0 pwl(0 {dvdd} {0.5u+2*ramp+1.8n} {dvdd} {0.5u+2*ramp+2n} 0)
rsels selssrc sels_b 50

xbias pda trk vbn vcm vref vdda 0 sar_bias
xcomp level inm level ins vref clk cen rst selm_b sels_b q vbn pda vdda 0 sar_comp
cq q 0 10f

.options klu
* KLU gives the same figures as Sparse at tt (doc/runs/residue_settings_ss.md)
.save v(sup) v(inm) v(level) v(q) v(cms)
.csparam tstop={0.5u+4*ramp} tmid={0.5u+ramp} tswap={0.5u+2*ramp} tmid2={0.5u+3*ramp}

.control
set num_threads=1

* sampled level after four conversions
tran 0.1n 1.75u
meas tran vcm_v find v(cms) at=1.75u
set vcm_v = $&vcm_v

* The test is a second run from time zero, with the reset bus idle. Run on after the conversions in one
* transient, the decision bench stopped with a timestep too small at a clock edge after rst.
alter @vtref[pwl] = [ 0 0 1 0 ]
alter @vtoprst[pwl] = [ 0 0 1 0 ]
alter @vtrk[pwl] = [ 0 0 1 0 ]
alter vlevel dc = $vcm_v

* The latch decision moves by a few mV with a 0.1 ns step limit, so the step is kept at 40 ps.
tran 0.04n $&tstop
meas tran vddv find v(sup) at=1n
let half = vddv/2

* q rises once the top falls below the sampled level less the offset, and falls again on the way up
meas tran tdown when v(q)=$&half rise=1 td=0.5u
meas tran tup when v(q)=$&half fall=1 td=$&tmid
meas tran tdown2 when v(q)=$&half rise=1 td=$&tswap
meas tran tup2 when v(q)=$&half fall=1 td=$&tmid2
let input = v(inm) - v(level)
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
