* drivers_seq: comparator path select on a move between the arrays, and the D13 join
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
vin_src insrc 0 0.6
rin insrc vin 100

* move to the secondary at 20 ns, back at 82.5 ns, then the last step (sts joins stm) at 145 ns
vstm stmsrc 0 pwl(0 {dvdd} 20n {dvdd} 20.5n 0 82.5n 0 83n {dvdd})
rstm stmsrc stm 50
vsts stssrc 0 pwl(0 0 20n 0 20.5n {dvdd} 82.5n {dvdd} 83n 0 145n 0 145.5n {dvdd})
rsts stssrc sts 50
vlow lowsrc 0 0
rlow lowsrc low 50
rlall lowsrc lall 50

rpda lowsrc pda 50
xbias pda low vbn vcm vref vdda 0 sar_bias
xboot vin vbus vg low vdda 0 sar_bootstrap
xdrv lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall
+ low low low low low low low low low low low low low stm sts low vg
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b stm_b sts_b jn_b tr_b vrst vbus vref vcm vdda 0 sar_drivers
xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ top tm ts ref refs vrst rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b jn_b jn_b tr_b vdda 0 sar_array

* the array's gate and top lines' own loads come from the drawn array; the comparator's select
* inverters add about 2 fF each
cselm stm_b 0 2f
csels sts_b 0 2f

.options klu
* KLU gives the same figures as Sparse at tt (doc/runs/residue_settings_ss.md)
.tran 10p 180n
.save v(stm) v(sts) v(stm_b) v(sts_b) v(jn_b) v(tr_b) v(vdda)

.control
set num_threads=1
run
meas tran vdda_avg avg v(vdda) from=1n to=19n
let half = vdda_avg / 2
let low = vdda_avg / 10

* move to the secondary: the main's select opens, then the secondary's closes
meas tran in_a when v(stm)=$&half fall=1
meas tran off_a when v(stm_b)=$&half rise=1
meas tran on_a when v(sts_b)=$&half fall=1
meas tran full_a when v(sts_b)=$&low fall=1

* move back to the main
meas tran in_b when v(sts)=$&half fall=1
meas tran off_b when v(sts_b)=$&half rise=1
meas tran on_b when v(stm_b)=$&half fall=1
meas tran full_b when v(stm_b)=$&low fall=1

* D13: the join node's reset opens, then the join closes
meas tran in_c when v(sts)=$&half rise=2
meas tran off_c when v(tr_b)=$&half rise=1
meas tran on_c when v(jn_b)=$&half fall=1
meas tran full_c when v(jn_b)=$&low fall=1

let gap_ps = 1e12 * min(min(on_a - off_a, on_b - off_b), on_c - off_c)
let seq_ns = 1e9 * max(max(full_a - in_a, full_b - in_b), full_c - in_c)
print gap_ps seq_ns
.endc
.end
