* unit_cap: sixteen cap_mim_m3_1 units of the array's size, each with its own mismatch draw
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=1

* units, top plate driven, bottom plate grounded
xc1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc5 p5 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc6 p6 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc7 p7 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc8 p8 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc9 p9 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc10 p10 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc11 p11 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc12 p12 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc13 p13 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc14 p14 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc15 p15 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
xc16 p16 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
v1 p1 0 dc 0 ac 1
v2 p2 0 dc 0 ac 1
v3 p3 0 dc 0 ac 1
v4 p4 0 dc 0 ac 1
v5 p5 0 dc 0 ac 1
v6 p6 0 dc 0 ac 1
v7 p7 0 dc 0 ac 1
v8 p8 0 dc 0 ac 1
v9 p9 0 dc 0 ac 1
v10 p10 0 dc 0 ac 1
v11 p11 0 dc 0 ac 1
v12 p12 0 dc 0 ac 1
v13 p13 0 dc 0 ac 1
v14 p14 0 dc 0 ac 1
v15 p15 0 dc 0 ac 1
v16 p16 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c1_ff = imag(-i(v1))/omega*1e15
let c2_ff = imag(-i(v2))/omega*1e15
let c3_ff = imag(-i(v3))/omega*1e15
let c4_ff = imag(-i(v4))/omega*1e15
let c5_ff = imag(-i(v5))/omega*1e15
let c6_ff = imag(-i(v6))/omega*1e15
let c7_ff = imag(-i(v7))/omega*1e15
let c8_ff = imag(-i(v8))/omega*1e15
let c9_ff = imag(-i(v9))/omega*1e15
let c10_ff = imag(-i(v10))/omega*1e15
let c11_ff = imag(-i(v11))/omega*1e15
let c12_ff = imag(-i(v12))/omega*1e15
let c13_ff = imag(-i(v13))/omega*1e15
let c14_ff = imag(-i(v14))/omega*1e15
let c15_ff = imag(-i(v15))/omega*1e15
let c16_ff = imag(-i(v16))/omega*1e15
print c1_ff c2_ff c3_ff c4_ff c5_ff c6_ff c7_ff c8_ff c9_ff c10_ff c11_ff c12_ff c13_ff c14_ff c15_ff c16_ff
.endc
.end
