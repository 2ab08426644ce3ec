* boot_ron: bootstrap switch resistance while tracking and the largest voltage across its devices
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_array.spice
.include spice/sar_bias.spice
.param vdd=1.8 dvdd=1.8 vref=1.2 itest=0

* supplies
vsup sup 0 {vdd}
rsup sup vdda 1
vboot vdda vdda_boot 0
vref_src refsrc 0 {vref}
rref refsrc vref 10

* input: 0, 1.2, 0.6 and 1.08 V, one level per tracking phase, 250 ns apart
vin_src insrc 0 pwl(0 0 260n 0 261n 1.2 510n 1.2 511n 0.6 760n 0.6 761n 1.08)
rin insrc vin 100

* tracking from 20 ns every 250 ns, resets open 15.6 ns before trk falls
* rst starts high, as in power-down, so that the tops sit on vref before the first tracking phase.
vtrk trksrc 0 pulse(0 {dvdd} 20n 0.5n 0.5n 93.25n 250n)
rtrk trksrc trk 50
vrstc rstsrc 0 pulse({dvdd} 0 98.125n 0.5n 0.5n 171.375n 250n)
rrst rstsrc rst 50
vstm stmsrc 0 {dvdd}
rstm stmsrc stm 50
vlow lowsrc 0 0
rlow lowsrc low 50
rlall lowsrc lall 50

* test current drawn from vbus from 10 ns into every tracking phase
itst vbus 0 pulse(0 {itest} 30n 0.5n 0.5n 70n 250n)

* the resets take vref in the first tracking cycle and vcm after it
vtref trefsrc 0 pulse(0 {dvdd} 20n 0.5n 0.5n 30.75n 250n)
rtref trefsrc tref 50
rpda lowsrc pda 50
xbias pda trk vbn vcm vref vdda 0 sar_bias
xboot vin vbus vg trk vdda_boot 0 sar_bootstrap
xdrv lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall
+ trk rst low low low low low low low low low low low stm low tref vg
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b stm_b sts_b jn_b tr_b vrst vbus vref vcm vdda 0 sar_drivers
xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ top tm ts ref refs vrst rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b jn_b jn_b tr_b vdda 0 sar_array

* estimated wire loads
cw_vg vg 0 30f
cw_vbus vbus 0 100f

.options klu
* KLU and a 1 ns step limit leave the figures as they were (doc/runs/residue_settings_ss.md)
.tran 1n 1.02u
.save v(vin) v(vbus) v(vg) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31) v(b32) v(b33) v(b34) v(b35) v(b36) v(b37) v(b38) v(b39) v(b40) v(b41) v(b42) v(b43) v(b44) v(b45) v(b46) v(b47) v(b48) v(b49) v(b50) v(b51) v(b52) v(b53) v(b54) v(b55) v(b56)

.control
set num_threads=1

* Ron is the change of the drop across the switch when 200 uA is drawn, 64 ns into tracking
run
meas tran vin_a find v(vin) at=584n
meas tran bus_a find v(vbus) at=584n
meas tran vin_b find v(vin) at=834n
meas tran bus_b find v(vbus) at=834n
meas tran vin_c find v(vin) at=334n
meas tran bus_c find v(vbus) at=334n
let drop = vin_a - bus_a
set drop_a = $&drop
let drop = vin_b - bus_b
set drop_b = $&drop
let drop = vin_c - bus_c
set drop_c = $&drop

* every pair of terminals of a thin-oxide device: the main switch and the 57 vbus legs
let vgg = v(vg)
let vbs = v(vbus)
let vi = v(vin)
let worst = vecmax(abs(vi - vgg))
let worst = max(worst, vecmax(abs(vi - vbs)))
let worst = max(worst, vecmax(abs(vgg - vbs)))
foreach plate b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
  let worst = max(worst, vecmax(abs(vgg - v($plate))))
  let worst = max(worst, vecmax(abs(vbs - v($plate))))
end
set worst = $&worst

alterparam itest=200u
reset
run
meas tran vin_a find v(vin) at=584n
meas tran bus_a find v(vbus) at=584n
meas tran vin_b find v(vin) at=834n
meas tran bus_b find v(vbus) at=834n
meas tran vin_c find v(vin) at=334n
meas tran bus_c find v(vbus) at=334n
let ron_0v6 = (vin_a - bus_a - $drop_a) / 200u
let ron_1v08 = (vin_b - bus_b - $drop_b) / 200u
let ron_1v2 = (vin_c - bus_c - $drop_c) / 200u
let vgs_max = $worst
print ron_0v6 ron_1v08 ron_1v2 vgs_max
.endc
.end
