* comp_noise: sar_comp preamp input noise (an estimate from .noise), its current and the capacitance on each top
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bias.spice
.include spice/sar_comp.spice
.include benches/reset_bus.spice
.param vdd=1.8 dvdd=1.8 vref=1.2

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vbias vdda vdda_bias 0
vcomp vdda vdda_comp 0
vref_src refsrc 0 {vref}
rref refsrc vref 10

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
xbus tref trk toprst vref vcm vrst cms vdda 0 reset_bus

* each comparator input from its own source, moved to the sampled level before op; clk and cen held low
* so the latch stays in reset
vinm inmsrc 0 dc {vref} ac 1
rinm inmsrc inm 10
vins inssrc 0 dc {vref} ac 0
rins inssrc ins 10
vinr inrsrc 0 dc {vref}
rinr inrsrc inr 10
vlow low 0 0
rclk low clk 50
rcen low cen 50
rpda low pda 50
* rst low as in a decision, so the offset storage capacitors load the preamp through the latch gates only
rrst low rst 50

xbias pda trk vbn vcm vref vdda_bias 0 sar_bias
* the main path on the latch
vselm selmsrc 0 0
rselm selmsrc selm_b 50
vsels selssrc 0 {vdd}
rsels selssrc sels_b 50
xcomp inr inm inr ins vref clk cen rst selm_b sels_b q vbn pda vdda_comp 0 sar_comp
cq q 0 10f

.control
set num_threads=1

* sampled level after four conversions
tran 0.1n 1.75u
meas tran vcm_v find v(cms) at=1.75u
set vcm_v = $&vcm_v
alter vinm dc = $vcm_v
alter vins dc = $vcm_v
alter vinr dc = $vcm_v

op
let preamp_ua = i(vcomp)*1e6
set preamp_ua = $&preamp_ua

* gain at 1 kHz and capacitance on each top at 10 MHz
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
alter vinm ac = 1

* Output noise is integrated from 1 kHz, below which 1/f noise acts as offset drift, to 10 GHz, far past the
* preamp pole, and referred to inn by the low-frequency gain. The latch adds little after that gain.
noise v(xcomp.popm, xcomp.ponm) vinm dec 20 1k 10g
let noise_uv = onoise_total/$gain_lf*1e6
let preamp_ua = $preamp_ua
let cin_m_ff = $cin_m
let cin_s_ff = $cin_s
let cin_ff = max(cin_m_ff, cin_s_ff)
let gain = $gain_lf
print preamp_ua cin_m_ff cin_s_ff cin_ff noise_uv gain
.endc
.end
