* leg_track: bottom-plate error at the sampling instant while vin steps from 0 to 1.2 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_array.spice
.include spice/sar_bias.spice
.param vdd=1.8 dvdd=1.8 vref=1.2

* supplies
vsup sup 0 {vdd}
rsup sup vdda 1
vref_src refsrc 0 {vref}
rref refsrc vref 10

* vin steps by 50 mV just before every tracking phase
vin_src insrc 0 pwl(
+ 0 0 165n 0.00 165.5n 0.05 315n 0.05 315.5n 0.10 465n 0.10 465.5n 0.15 615n 0.15 615.5n 0.20 765n 0.20 765.5n 0.25
+ 915n 0.25 915.5n 0.30 1065n 0.30 1065.5n 0.35 1215n 0.35 1215.5n 0.40 1365n 0.40 1365.5n 0.45 1515n 0.45 1515.5n 0.50 1665n 0.50 1665.5n 0.55
+ 1815n 0.55 1815.5n 0.60 1965n 0.60 1965.5n 0.65 2115n 0.65 2115.5n 0.70 2265n 0.70 2265.5n 0.75 2415n 0.75 2415.5n 0.80 2565n 0.80 2565.5n 0.85
+ 2715n 0.85 2715.5n 0.90 2865n 0.90 2865.5n 0.95 3015n 0.95 3015.5n 1.00 3165n 1.00 3165.5n 1.05 3315n 1.05 3315.5n 1.10 3465n 1.10 3465.5n 1.15
+ 3615n 1.15 3615.5n 1.20
+ )
rin insrc vin 100

* tracking from 20 ns every 150 ns, resets open 15.6 ns before trk falls
* rst starts high, as in power-down, so that the tops sit on vref before the first tracking phase.
vtrk trksrc 0 pulse(0 {dvdd} 20n 0.5n 0.5n 93.25n 150n)
rtrk trksrc trk 50
vrstc rstsrc 0 pulse({dvdd} 0 98.125n 0.5n 0.5n 71.375n 150n)
rrst rstsrc rst 50
vstm stmsrc 0 {dvdd}
rstm stmsrc stm 50
vlow lowsrc 0 0
rlow lowsrc low 50

* Every plate waits at the rail farther from the next input, vref below 0.6 V and vssa above.
vlvl lvlsrc 0 pwl(
+ 0 0 113.75n 0 114.25n {dvdd} 170n {dvdd} 170.5n 0
+ 263.75n 0 264.25n {dvdd} 320n {dvdd} 320.5n 0 413.75n 0 414.25n {dvdd} 470n {dvdd} 470.5n 0
+ 563.75n 0 564.25n {dvdd} 620n {dvdd} 620.5n 0 713.75n 0 714.25n {dvdd} 770n {dvdd} 770.5n 0
+ 863.75n 0 864.25n {dvdd} 920n {dvdd} 920.5n 0 1013.75n 0 1014.25n {dvdd} 1070n {dvdd} 1070.5n 0
+ 1163.75n 0 1164.25n {dvdd} 1220n {dvdd} 1220.5n 0 1313.75n 0 1314.25n {dvdd} 1370n {dvdd} 1370.5n 0
+ 1463.75n 0 1464.25n {dvdd} 1520n {dvdd} 1520.5n 0 1613.75n 0 1614.25n {dvdd} 1670n {dvdd} 1670.5n 0
+ )
rlall lvlsrc lall 50

* the resets take vref in the first tracking cycle and vcm after it
vtref trefsrc 0 pulse(0 {dvdd} 20n 0.5n 0.5n 30.75n 150n)
rtref trefsrc tref 50
rpda lowsrc pda 50
xbias pda trk vbn vcm vref vdda 0 sar_bias
xboot vin vbus vg trk vdda 0 sar_bootstrap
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
.tran 1n 3.77u
.save v(rst) v(vdda) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31) v(b32) v(b33) v(b34) v(b35) v(b36) v(b37) v(b38) v(b39) v(b40) v(b41) v(b42) v(b43) v(b44) v(b45) v(b46) v(b47) v(b48) v(b49) v(b50) v(b51) v(b52) v(b53) v(b54) v(b55) v(b56)

.control
set num_threads=1
run
meas tran vdda_avg avg v(vdda) from=1n to=19n
let edge_level = 0.9 * vdda_avg
let err_max_lsb = 0
let err_group = -1
let k = 0
while k < 25
  let edge = k + 1
* read as rst falls through 90%, before rst_b moves, because the kick of its edge is the same at every input
  meas tran ts when v(rst)=$&edge_level fall=$&edge
  let target = 0.05 * k
  foreach group 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56
    meas tran plate find v(b$group) at=$&ts
    let err = abs(plate - target) / 4.6875m
    if err > err_max_lsb
      let err_max_lsb = err
      let err_group = $group
    end
  end
  let k = k + 1
end
print err_max_lsb err_group
.endc
.end
