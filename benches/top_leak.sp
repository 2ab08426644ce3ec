* top_leak: charge each top loses through its off switches over the longest hold, at the highest level it reaches
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_array.spice
.include spice/sar_bias.spice
.include benches/reset_bus.spice
.param vdd=1.8 dvdd=1.8 vref=1.2
.param hold=62.5n T=31.25n
* three conversions of warm-up, so that the tops sample vcm at its running level
.param W={48*T}

* vin = 0 puts both tops highest: M1 and S1 each take half their units high 5 ns after the resets open
* (D1 and the secondary's first preset), every other section parks its quarter group high, and nothing
* else moves for the longest hold between two decisions on one top
vsup sup 0 {vdd}
rsup sup vdda 1
vref_src refsrc 0 {vref}
rref refsrc vref 10

* the tops' reset level as the converter makes it: vref in each first tracking cycle, then vcm until
* tracking ends, the bus floating on its decap after
vtref trefsrc 0 pulse({vdd} 0 {T} 0.5n 0.5n {15*T-0.5n} {16*T})
rtref trefsrc tref 50
vtrk trksrc 0 pulse({vdd} 0 {3*T} 0.5n 0.5n {13*T-0.5n} {16*T})
rtrk trksrc trk 50
vpda pdasrc 0 0
rpda pdasrc pda 50
xbias pda trk vbn vcm vref vdda 0 sar_bias
xbus tref trk vref vcm vrst vdda 0 reset_switches

* resets on in every warm-up tracking phase and open at W + 2.5 T for good
vrstb rstsrc 0 pulse(0 {vdd} {2.5*T} 0.5n 0.5n {13.5*T-0.5n} {16*T})
rrst rstsrc rst_b 50
vhigh highsrc 0 {vdd}
rhigh highsrc high 50
vlow lowsrc 0 0
rlowg lowsrc low 50
vstep stepsrc 0 pwl(0 0 {W+2.5*T+5n} 0 {W+2.5*T+5.5n} {vref})
rb0 stepsrc b0 100
rb29 stepsrc b29 100
* parked quarter groups (one unit of M2)
rb2 stepsrc b2 100
rb5 stepsrc b5 100
rb8 stepsrc b8 100
rb12 stepsrc b12 100
rb17 stepsrc b17 100
rb23 stepsrc b23 100
rb33 stepsrc b33 100
rb36 stepsrc b36 100
rb40 stepsrc b40 100
rb45 stepsrc b45 100
rb51 stepsrc b51 100

xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ top tm ts ref refs vrst rst_b high high high high high high high high high high high high high low vdda 0
+ sar_array
* the plates driven above step, every other plate sits low through its 100 ohm leg
rb1 lowsrc b1 100
rb3 lowsrc b3 100
rb4 lowsrc b4 100
rb6 lowsrc b6 100
rb7 lowsrc b7 100
rb9 lowsrc b9 100
rb10 lowsrc b10 100
rb11 lowsrc b11 100
rb13 lowsrc b13 100
rb14 lowsrc b14 100
rb15 lowsrc b15 100
rb16 lowsrc b16 100
rb18 lowsrc b18 100
rb19 lowsrc b19 100
rb20 lowsrc b20 100
rb21 lowsrc b21 100
rb22 lowsrc b22 100
rb24 lowsrc b24 100
rb25 lowsrc b25 100
rb26 lowsrc b26 100
rb27 lowsrc b27 100
rb28 lowsrc b28 100
rb30 lowsrc b30 100
rb31 lowsrc b31 100
rb32 lowsrc b32 100
rb34 lowsrc b34 100
rb35 lowsrc b35 100
rb37 lowsrc b37 100
rb38 lowsrc b38 100
rb39 lowsrc b39 100
rb41 lowsrc b41 100
rb42 lowsrc b42 100
rb43 lowsrc b43 100
rb44 lowsrc b44 100
rb46 lowsrc b46 100
rb47 lowsrc b47 100
rb48 lowsrc b48 100
rb49 lowsrc b49 100
rb50 lowsrc b50 100
rb52 lowsrc b52 100
rb53 lowsrc b53 100
rb54 lowsrc b54 100
rb55 lowsrc b55 100
rb56 lowsrc b56 100

* comparator inputs with their wires
ctm tm 0 4f
cts ts 0 4f
cref ref 0 4f
crefs refs 0 4f

.options klu
.tran 0.1n {W+2.5*T+10n+hold}
.save v(tm) v(ts) v(ref) v(refs) v(vcm)
.csparam vref={vref}
.csparam hold={hold}
.csparam W={W}
.csparam T={T}

.control
set num_threads=1
run
let lsb = vref / 256
let t0 = W + 2.5 * T + 9n
let t1 = t0 + hold
meas tran tm0 find v(tm) at=$&t0
meas tran tm1 find v(tm) at=$&t1
meas tran ts0 find v(ts) at=$&t0
meas tran ts1 find v(ts) at=$&t1
meas tran ref0 find v(ref) at=$&t0
meas tran ref1 find v(ref) at=$&t1
meas tran refs0 find v(refs) at=$&t0
meas tran refs1 find v(refs) at=$&t1
let tr = W + 2.5 * T + 4n
meas tran tmr find v(tm) at=$&tr
meas tran tsr find v(ts) at=$&tr
meas tran vcm_level find v(vcm) at=$&tr

* Each top's step is its attenuation times half of vref, so a loss in volts is divided by it to give LSB.
* The loss is read against each top's own reference, because vcm droops while the diode draws and moves
* every top and reference alike through the off resets.
let a_m = (tm0 - tmr) / (vref / 2)
let a_s = (ts0 - tsr) / (vref / 2)
let tm_level = tm0
let ts_level = ts0
let tm_loss_lsb = ((tm0 - ref0) - (tm1 - ref1)) / (a_m * lsb)
let ts_loss_lsb = ((ts0 - refs0) - (ts1 - refs1)) / (a_s * lsb)
print vcm_level tm_level ts_level a_m a_s tm_loss_lsb ts_loss_lsb
.endc
.end
