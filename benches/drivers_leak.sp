* drivers_leak: sar_drivers supply and reference current in power-down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_array.spice
.include spice/sar_bias.spice
.param vdd=1.8 dvdd=1.8 vref=1.2

* supplies, with the drivers' own branches measured
vsup sup 0 {vdd}
rsup sup vdda 1
vdrv vdda vdda_drv 0
vref_src refsrc 0 {vref}
rref refsrc vref 10
vrefdrv vref vref_drv 0
vin_src insrc 0 0.6
rin insrc vin 100

* power-down state: trk=0, rst=1, stm=1, every other input low
vhigh highsrc 0 {dvdd}
rrst highsrc rst 50
rstm highsrc stm 50
vlow lowsrc 0 0
rlow lowsrc low 50
rlall lowsrc lall 50

rtref highsrc high 50
rpda highsrc pda 50
xbias pda low vbn vcm vref vdda 0 sar_bias
xboot vin vbus vg low vdda 0 sar_bootstrap
xdrv lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall lall
+ low rst low low low low low low low low low low low stm low high vg
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b stm_b sts_b jn_b tr_b vrst vbus vref_drv vcm vdda_drv 0 sar_drivers
xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ top tm ts ref refs vrst rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b jn_b jn_b tr_b vdda 0 sar_array

* An operating point can settle a static state wrongly, so the current is averaged over a transient.
.tran 1n 400n
.save i(vdrv) i(vrefdrv)

.control
set num_threads=1
run
meas tran idda avg i(vdrv) from=200n to=400n
meas tran iref avg i(vrefdrv) from=200n to=400n
let idd_ua = 1e6 * (idda + iref)
print idd_ua
.endc
.end
