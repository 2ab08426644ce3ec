* array_threshold: threshold error of the array's decisions on the path to code 127, offset removed
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_array.spice
.include spice/sar_bias.spice
.include benches/reset_bus.spice
.param vdd=1.8 dvdd=1.8 vref=1.2
.param T=31.25n vin1=0.595 vin2=0.52 vin3=0.309375 vin4=0.290625
* three conversions of warm-up, after which vcm repeats within 1 mV from one conversion to the next
.param W={48*T}
.csparam vref={vref}
.csparam vin1={vin1}
.csparam vin2={vin2}
.csparam vin3={vin3}
.csparam vin4={vin4}
.csparam T={T}
.csparam W={W}

* After the warm-up, four conversions with the same plate and gate sequence, vin1 to vin4, so that each
* step's attenuation is the residue difference over the input difference of two of them. The sequence is
* the controller's for vin1: D1 on M1, D2 on M1+M2 (m2 toggles), the re-check of N1 on S1, then the main
* alone up to D12, while S2 to S5 join the secondary one cycle after each main step. It stops after D12.
* Main decisions are read on tm against ref and the re-check on ts against refs, each carrying its
* comparator input; the join stays open. D2 is read from vin3 and vin4, 2 LSB either side of its node: with
* the first two inputs its residue is over 40 LSB below vcm, where at ss and -40 C the junction switch
* cannot finish sharing until later decisions bring the chain back up.

* supplies
vsup sup 0 {vdd}
rsup sup vdda 1
vref_src refsrc 0 {vref}
rref refsrc vref 10

* the tops' reset level as the converter makes it: vref in each first tracking cycle, then vcm until
* tracking ends, the bus floating on its decap after
vtref trefsrc 0 pulse({dvdd} 0 {T} 0.5n 0.5n {15*T-0.5n} {16*T})
rtref trefsrc tref 50
vtrk trksrc 0 pulse({dvdd} 0 {3*T} 0.5n 0.5n {13*T-0.5n} {16*T})
rtrk trksrc trk 50
vpda pdasrc 0 0
rpda pdasrc pda 50
xbias pda trk vbn vcm vref vdda 0 sar_bias
xbus tref trk vref vcm vrst vdda 0 reset_switches

* Plate levels: vin while tracking (cycles 0 to 2), parked low at cycle 3, and high (vref) from 2 ns
* into the cycle that sets the group. lK rises in cycle K; l0 never does.
vl0 l0 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2}
+ {W+19*T+0.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0)
vl3 l3 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0 {W+19*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref})
vl5 l5 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+5*T+2n} 0 {W+5*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+21*T+2n} 0 {W+21*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+37*T+2n} 0 {W+37*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+53*T+2n} 0 {W+53*T+2.5n} {vref})
vl6 l6 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+6*T+2n} 0 {W+6*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+22*T+2n} 0 {W+22*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+38*T+2n} 0 {W+38*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+54*T+2n} 0 {W+54*T+2.5n} {vref})
vl8 l8 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+8*T+2n} 0 {W+8*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+24*T+2n} 0 {W+24*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+40*T+2n} 0 {W+40*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+56*T+2n} 0 {W+56*T+2.5n} {vref})
vl9 l9 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+9*T+2n} 0 {W+9*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+25*T+2n} 0 {W+25*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+41*T+2n} 0 {W+41*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+57*T+2n} 0 {W+57*T+2.5n} {vref})
vl10 l10 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+10*T+2n} 0 {W+10*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+26*T+2n} 0 {W+26*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+42*T+2n} 0 {W+42*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+58*T+2n} 0 {W+58*T+2.5n} {vref})
vl11 l11 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+11*T+2n} 0 {W+11*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+27*T+2n} 0 {W+27*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+43*T+2n} 0 {W+43*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+59*T+2n} 0 {W+59*T+2.5n} {vref})
vl12 l12 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+12*T+2n} 0 {W+12*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+28*T+2n} 0 {W+28*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+44*T+2n} 0 {W+44*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+60*T+2n} 0 {W+60*T+2.5n} {vref})
vl13 l13 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+13*T+2n} 0 {W+13*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+29*T+2n} 0 {W+29*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+45*T+2n} 0 {W+45*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+61*T+2n} 0 {W+61*T+2.5n} {vref})
vl14 l14 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+14*T+2n} 0 {W+14*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+30*T+2n} 0 {W+30*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+46*T+2n} 0 {W+46*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+62*T+2n} 0 {W+62*T+2.5n} {vref})

* Parked groups, one a section but M1: high from the end of tracking until the section is placed, low
* after it on this path. S6 is not placed before D12.
vp2 p2 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+4*T+2n} {vref}
+ {W+4*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+20*T+2n} {vref} {W+20*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+36*T+2n} {vref} {W+36*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+52*T+2n} {vref}
+ {W+52*T+2.5n} 0)
vp5 p5 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+6*T+2n} {vref}
+ {W+6*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+22*T+2n} {vref} {W+22*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+38*T+2n} {vref} {W+38*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+54*T+2n} {vref}
+ {W+54*T+2.5n} 0)
vp8 p8 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+8*T+2n} {vref}
+ {W+8*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+24*T+2n} {vref} {W+24*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+40*T+2n} {vref} {W+40*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+56*T+2n} {vref}
+ {W+56*T+2.5n} 0)
vp12 p12 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+10*T+2n} {vref}
+ {W+10*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+26*T+2n} {vref} {W+26*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+42*T+2n} {vref} {W+42*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+58*T+2n} {vref}
+ {W+58*T+2.5n} 0)
vp17 p17 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+12*T+2n} {vref}
+ {W+12*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+28*T+2n} {vref} {W+28*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+44*T+2n} {vref} {W+44*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+60*T+2n} {vref}
+ {W+60*T+2.5n} 0)
vp23 p23 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+14*T+2n} {vref}
+ {W+14*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+30*T+2n} {vref} {W+30*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+46*T+2n} {vref} {W+46*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+62*T+2n} {vref}
+ {W+62*T+2.5n} 0)
vp30 p30 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+5*T+2n} {vref}
+ {W+5*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+21*T+2n} {vref} {W+21*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+37*T+2n} {vref} {W+37*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+53*T+2n} {vref}
+ {W+53*T+2.5n} 0)
vp33 p33 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+7*T+2n} {vref}
+ {W+7*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+23*T+2n} {vref} {W+23*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+39*T+2n} {vref} {W+39*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+55*T+2n} {vref}
+ {W+55*T+2.5n} 0)
vp36 p36 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+9*T+2n} {vref}
+ {W+9*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+25*T+2n} {vref} {W+25*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+41*T+2n} {vref} {W+41*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+57*T+2n} {vref}
+ {W+57*T+2.5n} 0)
vp40 p40 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+11*T+2n} {vref}
+ {W+11*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+27*T+2n} {vref} {W+27*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+43*T+2n} {vref} {W+43*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+59*T+2n} {vref}
+ {W+59*T+2.5n} 0)
vp45 p45 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+13*T+2n} {vref}
+ {W+13*T+2.5n} 0 {W+16*T} 0 {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0
+ {W+19*T+2.5n} {vref} {W+29*T+2n} {vref} {W+29*T+2.5n} 0 {W+32*T} 0 {W+32*T+0.5n} {vin3} {W+35*T} {vin3}
+ {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+45*T+2n} {vref} {W+45*T+2.5n} 0 {W+48*T} 0
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref} {W+61*T+2n} {vref}
+ {W+61*T+2.5n} 0)
vp51 p51 0 pwl(0 {vin1} {W+3*T} {vin1} {W+3*T+0.5n} 0 {W+3*T+2n} 0 {W+3*T+2.5n} {vref} {W+16*T} {vref}
+ {W+16*T+0.5n} {vin2} {W+19*T} {vin2} {W+19*T+0.5n} 0 {W+19*T+2n} 0 {W+19*T+2.5n} {vref} {W+32*T} {vref}
+ {W+32*T+0.5n} {vin3} {W+35*T} {vin3} {W+35*T+0.5n} 0 {W+35*T+2n} 0 {W+35*T+2.5n} {vref} {W+48*T} {vref}
+ {W+48*T+0.5n} {vin4} {W+51*T} {vin4} {W+51*T+0.5n} 0 {W+51*T+2n} 0 {W+51*T+2.5n} {vref})

* one 100 ohm leg per group: M1 b0 (cycle 3), M3 b4 (6), M4 b7 (8), M5 b11 (10), M6 b16 (12), M7 b22 (14),
* S1 b29 (5), S3 b35 (9), S4 b39 (11), S5 b44 (13)
rb0 l3 b0 100
rb1 l0 b1 100
rb2 p2 b2 100
rb3 l0 b3 100
rb4 l6 b4 100
rb5 p5 b5 100
rb6 l0 b6 100
rb7 l8 b7 100
rb8 p8 b8 100
rb9 l0 b9 100
rb10 l0 b10 100
rb11 l10 b11 100
rb12 p12 b12 100
rb13 l0 b13 100
rb14 l0 b14 100
rb15 l0 b15 100
rb16 l12 b16 100
rb17 p17 b17 100
rb18 l0 b18 100
rb19 l0 b19 100
rb20 l0 b20 100
rb21 l0 b21 100
rb22 l14 b22 100
rb23 p23 b23 100
rb24 l0 b24 100
rb25 l0 b25 100
rb26 l0 b26 100
rb27 l0 b27 100
rb28 l0 b28 100
rb29 l5 b29 100
rb30 p30 b30 100
rb31 l0 b31 100
rb32 l0 b32 100
rb33 p33 b33 100
rb34 l0 b34 100
rb35 l9 b35 100
rb36 p36 b36 100
rb37 l0 b37 100
rb38 l0 b38 100
rb39 l11 b39 100
rb40 p40 b40 100
rb41 l0 b41 100
rb42 l0 b42 100
rb43 l0 b43 100
rb44 l13 b44 100
rb45 p45 b45 100
rb46 l0 b46 100
rb47 l0 b47 100
rb48 l0 b48 100
rb49 l0 b49 100
rb50 l0 b50 100
rb51 p51 b51 100
rb52 l0 b52 100
rb53 l0 b53 100
rb54 l0 b54 100
rb55 l0 b55 100
rb56 l0 b56 100

* Top-side gates, active low, every 16 cycles: resets open on the falling edge that ends cycle 2,
* jmK closes in cycle 2K and jsK in cycle 2K+3, until the next conversion's cycle 0.
vrstb rstsrc 0 pulse(0 {dvdd} {2.5*T} 0.5n 0.5n {13.5*T-0.5n} {16*T})
rrst rstsrc rst_b 50
vjm2 jm2src 0 pulse({dvdd} 0 {4*T+1n} 0.5n 0.5n {12*T-1.5n} {16*T})
rjm2 jm2src jm2_b 50
vjm3 jm3src 0 pulse({dvdd} 0 {6*T+1n} 0.5n 0.5n {10*T-1.5n} {16*T})
rjm3 jm3src jm3_b 50
vjm4 jm4src 0 pulse({dvdd} 0 {8*T+1n} 0.5n 0.5n {8*T-1.5n} {16*T})
rjm4 jm4src jm4_b 50
vjm5 jm5src 0 pulse({dvdd} 0 {10*T+1n} 0.5n 0.5n {6*T-1.5n} {16*T})
rjm5 jm5src jm5_b 50
vjm6 jm6src 0 pulse({dvdd} 0 {12*T+1n} 0.5n 0.5n {4*T-1.5n} {16*T})
rjm6 jm6src jm6_b 50
vjm7 jm7src 0 pulse({dvdd} 0 {14*T+1n} 0.5n 0.5n {2*T-1.5n} {16*T})
rjm7 jm7src jm7_b 50
vjs2 js2src 0 pulse({dvdd} 0 {7*T+1n} 0.5n 0.5n {9*T-1.5n} {16*T})
rjs2 js2src js2_b 50
vjs3 js3src 0 pulse({dvdd} 0 {9*T+1n} 0.5n 0.5n {7*T-1.5n} {16*T})
rjs3 js3src js3_b 50
vjs4 js4src 0 pulse({dvdd} 0 {11*T+1n} 0.5n 0.5n {5*T-1.5n} {16*T})
rjs4 js4src js4_b 50
vjs5 js5src 0 pulse({dvdd} 0 {13*T+1n} 0.5n 0.5n {3*T-1.5n} {16*T})
rjs5 js5src js5_b 50
vjs6 js6src 0 pulse({dvdd} 0 {15*T+1n} 0.5n 0.5n {T-1.5n} {16*T})
rjs6 js6src js6_b 50

* join open, join node on vrst
vjoin joinsrc 0 {dvdd}
rjoin joinsrc join_b 50
vtopreset trsrc 0 0
rtopreset trsrc tr_b 50

xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ top tm ts ref refs vrst rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b join_b join_b tr_b vdda 0
+ sar_array

* comparator inputs with their wires: one input device and 2 fF on each top and reference
ctm tm 0 4f
cts ts 0 4f
cref ref 0 4f
crefs refs 0 4f

.tran 0.1n {W+64*T}
.save v(tm) v(ts) v(ref) v(refs) v(vcm) v(rst_b)

.control
set num_threads=1
run
* decision cycles and their nodes as fractions of vref
compose cycle values 3 4 5 6 8 10 12 14
compose node values 0.5 0.25 0.5 0.375 0.4375 0.46875 0.484375 0.4921875
compose secondary values 0 0 1 0 0 0 0 0
compose pair values 0 1 0 0 0 0 0 0
let lsb = vref / 256
let count = length(cycle)
let err = vector(count) * 0
let i = 0
while i < count
  let t1 = W + cycle[i] * T + 28n + pair[i] * 32 * T
  let t2 = t1 + 16 * T
  let x1 = vin1
  let x2 = vin2
  if pair[i] > 0
    let x1 = vin3
    let x2 = vin4
  end
  if secondary[i] > 0
    meas tran top1 find v(ts) at=$&t1
    meas tran top2 find v(ts) at=$&t2
    meas tran ref1 find v(refs) at=$&t1
    meas tran ref2 find v(refs) at=$&t2
  else
    meas tran top1 find v(tm) at=$&t1
    meas tran top2 find v(tm) at=$&t2
    meas tran ref1 find v(ref) at=$&t1
    meas tran ref2 find v(ref) at=$&t2
  end
  let r1 = top1 - ref1
  let r2 = top2 - ref2
  let gain = (r1 - r2) / (x2 - x1)
  let error = (r1 / gain - (node[i] * vref - x1)) / lsb
  let err[i] = error
  let step = cycle[i]
  let fraction = node[i]
  echo "decision in cycle $&step: node $&fraction, attenuation $&gain, error $&error LSB"
  let i = i + 1
end
let thr_offset_lsb = mean(err)
let deviation = abs(err - thr_offset_lsb)
let thr_err_lsb = vecmax(deviation)
print thr_offset_lsb thr_err_lsb
.endc
.end
