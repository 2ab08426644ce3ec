* comp_decide: sar_comp strobe delay, decision time for a 0.25 LSB input of either sign, and kickback into a small top
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bias.spice
.include spice/sar_comp.spice
.include benches/reset_bus.spice
.param vdd=1.8 dvdd=1.8 vref=1.2
.param lsb4=1.17m big=50m kdiff=12m

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vdsup dsup 0 {dvdd}
vref_src refsrc 0 {vref}
rref refsrc vref 10

* logic inputs through 50 ohm, bias out of power-down at 50 ns
vclk clksrc 0 pulse(0 {dvdd} 25n 0.5n 0.5n 15.125n 31.25n)
rclk clksrc clk 50
vcen censrc 0 pwl(0 0 370n 0 370.5n {dvdd})
rcen censrc cen 50
vpda pdasrc 0 pulse({dvdd} 0 50n 0.5n 0.5n 10u 20u)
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

* rst holds the output offset storage until 360 ns, with every input at the sampled level and the latch
* idle (cen low) as in tracking
vrst rstsrc 0 pwl(0 {dvdd} 360n {dvdd} 360.5n 0)
rrst rstsrc rst 50

* the sampled level, set from cms before the test
vlevel levelsrc 0 dc {vref}
rlevel levelsrc level 10

* top driven through the array switch, 3 ns after each rising edge
* cycles start at 400, 431.25, 462.5 and 493.75 ns, and each small input follows a large one of the other sign
vtop topsrc levelsrc pwl(0 0 370n 0 371n {big} 434.25n {big} 434.75n {-lsb4} 465.5n {-lsb4} 466n {-big}
+ 496.75n {-big} 497.25n {lsb4})
rtop topsrc top 2k
ctop top 0 0.5p

* the main path decides, the secondary's input rests on the sampled level
vselm selmsrc 0 0
rselm selmsrc selm_b 50
vsels selssrc 0 {vdd}
rsels selssrc sels_b 50
xbias pda trk vbn vcm vref vdda 0 sar_bias
xcomp level top level level vref clk cen rst selm_b sels_b q vbn pda vdda 0 sar_comp
cq q 0 10f

* kickback copy, its inn floating on 106 fF (two units at D1)
* The reset leaves ktop 12 mV below the level for the strobe at 400 ns and 12 mV above for the one at
* 462.5 ns, so each decision is clear after the reset's own charge injection. Nothing touches ktop until
* the strobe after each.
vklev klevsrc levelsrc pwl(0 0 370n 0 371n {-kdiff} 460n {-kdiff} 461n {kdiff})
rklev klevsrc klev 10
vkrst krstsrc 0 pwl(0 0 403n 0 403.5n {dvdd} 465n {dvdd} 465.5n 0 468.5n 0 469n {dvdd})
rkrst krstsrc krst 50
xkrst ktop krst klev vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ckick ktop 0 106f
xbiask pda trk vbnk vcmk vref vdda 0 sar_bias
xkick level ktop level level vref clk cen rst selm_b sels_b qk vbnk pda vdda 0 sar_comp
cqk qk 0 10f

.save v(sup) v(dsup) v(clk) v(q) v(xcomp.lclk) v(ktop) v(level) v(qk) v(cms)

.control
set num_threads=1

* sampled level after four conversions
tran 0.1n 1.75u
meas tran vcm_v find v(cms) at=1.75u
set vcm_v = $&vcm_v

* The test is a second run from time zero, with the reset bus idle. Run on after the conversions, in one
* transient, ngspice stopped with a timestep too small at the first clock edge after rst.
alter @vtref[pwl] = [ 0 0 1 0 ]
alter @vtoprst[pwl] = [ 0 0 1 0 ]
alter @vtrk[pwl] = [ 0 0 1 0 ]
alter vlevel dc = $vcm_v
tran 20p 530n
meas tran vddv find v(sup) at=1n
meas tran dvddv find v(dsup) at=1n
let half = vddv/2
let dhalf = dvddv/2
let t1 = 431n
let t3 = 493.5n

* strobe after the rising edge of each small-input cycle
meas tran strobe1 trig v(clk) val=$&dhalf rise=1 td=$&t1 targ v(xcomp.lclk) val=$&half rise=1 td=$&t1
meas tran strobe3 trig v(clk) val=$&dhalf rise=1 td=$&t3 targ v(xcomp.lclk) val=$&half rise=1 td=$&t3

* q must move from 0 to 1 in cycle 1 and from 1 to 0 in cycle 3
meas tran decide1 trig v(xcomp.lclk) val=$&half rise=1 td=$&t1 targ v(q) val=$&half rise=1 td=$&t1
meas tran decide3 trig v(xcomp.lclk) val=$&half rise=1 td=$&t3 targ v(q) val=$&half fall=1 td=$&t3

* q just before and 1 ns after the rising edge that samples it
meas tran q1early find v(q) at=462.3n
meas tran q1late find v(q) at=463.5n
meas tran q3early find v(q) at=524.8n
meas tran q3late find v(q) at=526n

let correct = (q1early gt half) * (q1late gt half) * (q3early lt half) * (q3late lt half)

* ktop before a strobe, before the next rising edge and before the next strobe
let ktop = v(ktop) - v(level)
meas tran ka0 find ktop at=418.5n
meas tran ka1 find ktop at=431n
meas tran ka2 find ktop at=449.75n
meas tran kb0 find ktop at=480.75n
meas tran kb1 find ktop at=493.5n
meas tran kb2 find ktop at=512.25n
meas tran qka find v(qk) at=431n
meas tran qkb find v(qk) at=493.5n
let kick_hold_uv = 1e6*max(abs(ka1 - ka0), abs(kb1 - kb0))
let kick_uv = 1e6*max(abs(ka2 - ka0), abs(kb2 - kb0))
let kick_correct = (qka gt half) * (qkb lt half)
let strobe_ns = 1e9*max(strobe1, strobe3)
let decide_ns = 1e9*max(decide1, decide3)
print correct strobe_ns decide_ns kick_correct kick_uv kick_hold_uv
.endc
.end
