* ctrl_cosim_smoke: sar_ctrl through d_cosim, fed the decisions of a 153.5 LSB input, then q held high
* Signoff puts in $ROOT. For plain ngspice, `make ctrl-smoke` writes a copy with the path filled in.
.param dvdd=1.8

* clock, reset and power-down pins through 50 ohm, 0.5 ns edges
vclk clksrc 0 pulse(0 {dvdd} 15.625n 0.5n 0.5n 15.125n 31.25n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 100n 0 100.5n {dvdd})
rrst rstsrc rst_n 50
vpd pdsrc 0 0
rpd pdsrc pd 50

* Comparator for 153.5 LSB: one level a cycle from each strobe (20 ns after the edge) to the next edge.
* The conversion starts at 78.125 ns, so cycle c strobes at 98.125 + 31.25 c ns.
vq qsrc 0 pwl(0 0 191.875n 0 192.375n {dvdd} 223.125n {dvdd} 223.625n 0 254.375n 0 254.875n {dvdd}
+ 285.625n {dvdd} 286.125n 0 348.125n 0 348.625n {dvdd} 379.375n {dvdd} 379.875n 0 410.625n 0
+ 411.125n {dvdd} 473.125n {dvdd} 473.625n 0 504.375n 0 504.875n {dvdd} 535.625n {dvdd} 536.125n 0
+ 566.875n 0 567.375n {dvdd})
rq qsrc q 50

* controller and its bridges, as in the analog top
aclkin [clk rst_n pd q] [d_clk d_rst_n d_pd d_q] in_bridge
actrl [d_clk d_rst_n d_pd d_q] [d_lvl0 d_lvl1 d_lvl2 d_lvl3 d_lvl4 d_lvl5 d_lvl6 d_lvl7 d_lvl8 d_lvl9 d_lvl10 d_lvl11
+ d_lvl12 d_lvl13 d_lvl14 d_lvl15 d_lvl16 d_lvl17 d_lvl18 d_lvl19 d_lvl20 d_lvl21 d_lvl22 d_lvl23
+ d_lvl24 d_lvl25 d_lvl26 d_lvl27 d_lvl28 d_lvl29 d_lvl30 d_lvl31 d_lvl32 d_lvl33 d_lvl34 d_lvl35
+ d_lvl36 d_lvl37 d_lvl38 d_lvl39 d_lvl40 d_lvl41 d_lvl42 d_lvl43 d_lvl44 d_lvl45 d_lvl46 d_lvl47
+ d_lvl48 d_lvl49 d_lvl50 d_lvl51 d_lvl52 d_lvl53 d_lvl54 d_lvl55 d_lvl56 d_trk d_rst d_jm2
+ d_jm3 d_jm4 d_jm5 d_jm6 d_jm7 d_js2 d_js3 d_js4 d_js5 d_js6 d_stm d_sts
+ d_nrst d_cen d_pda d_dvalid d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7] controller
actrlout [d_lvl0 d_lvl1 d_lvl2 d_lvl3 d_lvl4 d_lvl5 d_lvl6 d_lvl7 d_lvl8 d_lvl9 d_lvl10 d_lvl11
+ d_lvl12 d_lvl13 d_lvl14 d_lvl15 d_lvl16 d_lvl17 d_lvl18 d_lvl19 d_lvl20 d_lvl21 d_lvl22 d_lvl23
+ d_lvl24 d_lvl25 d_lvl26 d_lvl27 d_lvl28 d_lvl29 d_lvl30 d_lvl31 d_lvl32 d_lvl33 d_lvl34 d_lvl35
+ d_lvl36 d_lvl37 d_lvl38 d_lvl39 d_lvl40 d_lvl41 d_lvl42 d_lvl43 d_lvl44 d_lvl45 d_lvl46 d_lvl47
+ d_lvl48 d_lvl49 d_lvl50 d_lvl51 d_lvl52 d_lvl53 d_lvl54 d_lvl55 d_lvl56 d_trk d_rst d_jm2
+ d_jm3 d_jm4 d_jm5 d_jm6 d_jm7 d_js2 d_js3 d_js4 d_js5 d_js6 d_stm d_sts
+ d_nrst d_cen d_pda d_dvalid d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7] [
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11
+ lvl12 lvl13 lvl14 lvl15 lvl16 lvl17 lvl18 lvl19 lvl20 lvl21 lvl22 lvl23
+ lvl24 lvl25 lvl26 lvl27 lvl28 lvl29 lvl30 lvl31 lvl32 lvl33 lvl34 lvl35
+ lvl36 lvl37 lvl38 lvl39 lvl40 lvl41 lvl42 lvl43 lvl44 lvl45 lvl46 lvl47
+ lvl48 lvl49 lvl50 lvl51 lvl52 lvl53 lvl54 lvl55 lvl56 trk rst jm2
+ jm3 jm4 jm5 jm6 jm7 js2 js3 js4 js5 js6 stm sts
+ nrst cen pda dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7] out_bridge
.model in_bridge adc_bridge(in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=1e-12 fall_delay=1e-12)
.model controller d_cosim(simulation="$ROOT/build/ctrl/sar_ctrl_cosim.so" delay=3.9e-9)
.model out_bridge dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2e-9 t_fall=0.2e-9)

* pins that are read, loaded like the macro's output pins
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdvalid dvalid 0 10f

.tran 0.1n 1.15u

.control
set num_threads=1
run
meas tran logic_high max v(trk)

* code at the middle of each dvalid pulse
let weighted = v(dout0) + 2*v(dout1) + 4*v(dout2) + 8*v(dout3) + 16*v(dout4) + 32*v(dout5) + 64*v(dout6)
let weighted = (weighted + 128*v(dout7)) / logic_high
meas tran dvalid_rise1 when v(dvalid)=0.9 rise=1
meas tran dvalid_rise2 when v(dvalid)=0.9 rise=2
let at_first = dvalid_rise1 + 15n
let at_second = dvalid_rise2 + 15n
meas tran code_first find weighted at=$&at_first
meas tran code_second find weighted at=$&at_second

* units high on the plates at the D13 strobe, which is node 8 of the first conversion
let m1 = v(lvl0) + v(lvl1)
let m2 = v(lvl2) + v(lvl3)
let m3 = 2*v(lvl4) + v(lvl5) + v(lvl6)
let m4 = 4*v(lvl7) + 2*v(lvl8) + v(lvl9) + v(lvl10)
let m5 = 8*v(lvl11) + 4*v(lvl12) + 2*v(lvl13) + v(lvl14) + v(lvl15)
let m6 = 16*v(lvl16) + 8*v(lvl17) + 4*v(lvl18) + 2*v(lvl19) + v(lvl20) + v(lvl21)
let m7 = 32*v(lvl22) + 16*v(lvl23) + 8*v(lvl24) + 4*v(lvl25) + 2*v(lvl26) + v(lvl27) + v(lvl28)
let s1 = 2*v(lvl29) + v(lvl30) + v(lvl31)
let s2 = 2*v(lvl32) + v(lvl33) + v(lvl34)
let s3 = 4*v(lvl35) + 2*v(lvl36) + v(lvl37) + v(lvl38)
let s4 = 8*v(lvl39) + 4*v(lvl40) + 2*v(lvl41) + v(lvl42) + v(lvl43)
let s5 = 16*v(lvl44) + 8*v(lvl45) + 4*v(lvl46) + 2*v(lvl47) + v(lvl48) + v(lvl49)
let s6 = 32*v(lvl50) + 16*v(lvl51) + 8*v(lvl52) + 4*v(lvl53) + 2*v(lvl54) + v(lvl55) + v(lvl56)
let high = (m1 + m2 + m3 + m4 + m5 + m6 + m7 + s1 + s2 + s3 + s4 + s5 + s6) / logic_high
meas tran d13_units find high at=566.875n

let code = floor(code_first + 0.5)
let code_all_high = floor(code_second + 0.5)
let d13_high = floor(d13_units + 0.5)
print code code_all_high d13_high
.endc
.end
