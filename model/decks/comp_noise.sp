* comp_noise: sar_comp input noise (an estimate from .noise) and its capacitance on inn
.include @HEADER@
.include @ROOT@/spice/sar_bias.spice
.include @ROOT@/spice/sar_comp.spice

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vref_src refsrc 0 {vref}
rref refsrc vref 10

* inn from its own copy of vref, clk and cen held low so the latch stays in reset
vinn innsrc 0 dc {vref} ac 1
rinn innsrc inn 10
vlow low 0 0
rclk low clk 50
rcen low cen 50
rpda low pda 50
* rst low as in a decision, so the offset storage capacitors load the preamp through the latch gates only
rrst low rst 50

xbias pda vbn vdda 0 sar_bias
xcomp vref inn clk cen rst q vbn pda vdda 0 sar_comp
cq q 0 10f

* no KLU here: it breaks .noise
.control
set num_threads=1
op
ac lin 1 1k 1k
let gain_lf = mag(v(xcomp.pop) - v(xcomp.pon))
set gain_lf = $&gain_lf
ac lin 1 10meg 10meg
let cin_ff = imag(-i(vinn)/v(inn))/(2*pi*frequency)*1e15
set cin_ff = $&cin_ff

* output noise from 1 kHz to 10 GHz, referred to inn by the low-frequency gain
noise v(xcomp.pop, xcomp.pon) vinn dec 20 1k 10g
let noise_uv = onoise_total/$gain_lf*1e6
let cin_ff = $cin_ff
print noise_uv cin_ff
.endc
.end
