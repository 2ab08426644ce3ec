* comp_offset: sar_comp trip point of each path from a ramp on its top down and back up, strobed every cycle
* The seed comes before the header, whose own .option seed=1 ngspice would otherwise keep.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=@MISMATCH@
.include @ROOT@/spice/sar_bias.spice
.include @ROOT@/spice/sar_comp.spice
.include @ROOT@/benches/reset_bus.spice
.param span=20m ramp=1u hold=15.625n
.param second={0.25u+2*ramp+2*hold}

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

* rst holds the output offset storage until 0.2 us, with every input at the sampled level and the latch idle
* (cen low) as in tracking; the bias has settled by then
vrst rstsrc 0 pwl(0 {dvdd} 0.2u {dvdd} 0.2005u 0)
rrst rstsrc rst 50

* the sampled level, set from cms before the test
vlevel levelsrc 0 dc {vref}
rlevel levelsrc level 10

* Both tops through the array's source impedance, ramped by span/2 about the sampled level at 0.625 mV a
* cycle, down and up on the main path, then again on the secondary. A trip point outside the span, as in the
* comparator's own offset bench, leaves a measure unset and the run void. Each way up starts half a cycle
* later than its way down, so its strobes fall between those of the way down and the mean of the two trip
* points resolves a quarter of a step. The second sweep starts a whole number of cycles after the first, so
* both paths are read on the same grid: half a cycle more read one path twice, a grid step apart.
vtop topsrc levelsrc pwl(0 0 0.2u 0 0.25u {span/2} {0.25u+ramp} {-span/2} {0.25u+ramp+hold}
+ {-span/2} {0.25u+2*ramp+hold} {span/2} {second} {span/2} {second+ramp} {-span/2}
+ {second+ramp+hold} {-span/2} {second+2*ramp+hold} {span/2})
rtopm topsrc inm 2k
ctopm inm 0 0.5p
rtops topsrc ins 2k
ctops ins 0 0.5p

* The secondary takes the latch between the sweeps, 2 ns after a rising clock edge, while the latch is in
* reset: the select devices must not change under a strobe.
vselm selmsrc 0 pwl(0 0 {0.25u+2*ramp+hold+11.375n} 0 {0.25u+2*ramp+hold+11.575n} {dvdd})
rselm selmsrc selm_b 50
vsels selssrc 0 pwl(0 {dvdd} {0.25u+2*ramp+hold+13.175n} {dvdd} {0.25u+2*ramp+hold+13.375n} 0)
rsels selssrc sels_b 50

xbias pda trk vbn vcm vref vdda 0 sar_bias
xcomp level inm level ins vref clk cen rst selm_b sels_b q vbn pda vdda 0 sar_comp
cq q 0 10f

.options klu
.save v(sup) v(inm) v(ins) v(level) v(q) v(cms)
.csparam tstop={second+2*ramp+hold}
.csparam tmid={0.25u+ramp}
.csparam tsecond={second}
.csparam tmid2={second+ramp}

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

* 40 ps step limit, as in the comparator's own offset bench
tran 0.04n $&tstop
meas tran vddv find v(sup) at=1n
let half = vddv/2

* q rises once the top falls below the sampled level less the trip point, and falls again on the way up
meas tran tdown when v(q)=$&half rise=1 td=0.25u
meas tran tup when v(q)=$&half fall=1 td=$&tmid
meas tran tdown2 when v(q)=$&half rise=1 td=$&tsecond
meas tran tup2 when v(q)=$&half fall=1 td=$&tmid2
let input_m = v(inm) - v(level)
let input_s = v(ins) - v(level)
meas tran vdown find input_m at=$&tdown
meas tran vup find input_m at=$&tup
meas tran vdown2 find input_s at=$&tdown2
meas tran vup2 find input_s at=$&tup2
let offset_m_mv = 1e3*(vdown + vup)/2
let offset_s_mv = 1e3*(vdown2 + vup2)/2
print offset_m_mv offset_s_mv
.endc
.end
