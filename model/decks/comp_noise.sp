* comp_noise: sar_comp input noise (an estimate from .noise) and its capacitance on each top and reference
.include @HEADER@
.include @ROOT@/spice/sar_bias.spice
.include @ROOT@/spice/sar_comp.spice
.include @ROOT@/benches/reset_bus.spice

* supplies
vsup sup 0 {vdd}
rsup sup vdda 1

* four conversions of the tops' reset bus, run first to find the level the converter samples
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
vref_src refsrc 0 {vref}
rref refsrc vref 10
xbus tref trk toprst vref vcm vrst cms vdda 0 reset_bus

* every comparator input from its own source, moved to the sampled level before op; clk and cen held low
* so the latch stays in reset
vinrm inrmsrc 0 dc {vref} ac 0
rinrm inrmsrc inrm 10
vinm inmsrc 0 dc {vref} ac 1
rinm inmsrc inm 10
vinrs inrssrc 0 dc {vref} ac 0
rinrs inrssrc inrs 10
vins inssrc 0 dc {vref} ac 0
rins inssrc ins 10
vvaz vaz 0 {vref}
vlow low 0 0
rclk low clk 50
rcen low cen 50
rpda low pda 50
* rst low as in a decision, so the offset storage capacitors load the preamp through the latch gates only
rrst low rst 50

* the main path on the latch
vselm selm_b 0 0
vsels sels_b 0 {dvdd}

xbias pda trk vbn vcm vref vdda 0 sar_bias
xcomp inrm inm inrs ins vaz clk cen rst selm_b sels_b q vbn pda vdda 0 sar_comp
cq q 0 10f

* no KLU here: it breaks .noise
.control
set num_threads=1

* sampled level after four conversions
tran 0.1n 1.75u
meas tran vcm_v find v(cms) at=1.75u
set vcm_v = $&vcm_v
alter vinrm dc = $vcm_v
alter vinm dc = $vcm_v
alter vinrs dc = $vcm_v
alter vins dc = $vcm_v

op

* gain at 1 kHz, capacitance of each input at 10 MHz
ac lin 1 1k 1k
let gain_lf = mag(v(xcomp.popm) - v(xcomp.ponm))
set gain_lf = $&gain_lf
ac lin 1 10meg 10meg
let cin_m = imag(-i(vinm)/v(inm))/(2*pi*frequency)*1e15
set cin_m = $&cin_m
alter vinm ac = 0
alter vins ac = 1
ac lin 1 10meg 10meg
let cin_s = imag(-i(vins)/v(ins))/(2*pi*frequency)*1e15
set cin_s = $&cin_s
alter vins ac = 0
alter vinrm ac = 1
ac lin 1 10meg 10meg
let cin_rm = imag(-i(vinrm)/v(inrm))/(2*pi*frequency)*1e15
set cin_rm = $&cin_rm
alter vinrm ac = 0
alter vinrs ac = 1
ac lin 1 10meg 10meg
let cin_rs = imag(-i(vinrs)/v(inrs))/(2*pi*frequency)*1e15
set cin_rs = $&cin_rs
alter vinrs ac = 0
alter vinm ac = 1

* main preamp's output noise from 1 kHz to 10 GHz, referred to inm by the low-frequency gain
noise v(xcomp.popm, xcomp.ponm) vinm dec 20 1k 10g
let noise_uv = onoise_total/$gain_lf*1e6
let cin_m_ff = $cin_m
let cin_s_ff = $cin_s
let cin_rm_ff = $cin_rm
let cin_rs_ff = $cin_rs
print noise_uv cin_m_ff cin_s_ff cin_rm_ff cin_rs_ff
.endc
.end
