* pd_cycle14: power-down requested in cycle 14 of a conversion, then two conversions after release, run at ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.62 dvdd=1.62 vref=1.2
.param lsb={vref/256}
.param in1=153.5 in2=76.5 in3=204.5
.param period=31.25n

* Cycle k starts at the rising edge at k periods. pd rises 6 ns into cycle 14 and stays high for eight cycles.
* Synchronised, its fall lets the next conversion track from cycle 24, so the inputs step while vbus is parked.
.param tpd={14*period+6n} tpdfall={22*period+6n}
.param step2={19*period} step3={35*period}
.param cycles=57

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vlogic logic 0 {dvdd}
rlogic logic dvdd 1
vrefsrc refsrc 0 {vref}
rref refsrc vref 10
vgnd vssa 0 0
vdgnd dvss 0 0

* input through 100 ohm
vinsrc insrc 0 pwl(0 {in1*lsb} {step2} {in1*lsb} {step2+1n} {in2*lsb} {step3} {in2*lsb} {step3+1n} {in3*lsb})
rin insrc vin 100

* clock, first rising edge at one period; reset released before it
vclk clksrc 0 pulse(0 {dvdd} {period-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rclk clksrc clk 50
* rst_n falls at 1 ns, so the controller's asynchronous reset sets its outputs before the first clock edge
vrst rstsrc 0 pwl(0 {dvdd} 1n {dvdd} 1.5n 0 10n 0 10.5n {dvdd})
rrst rstsrc rst_n 50
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd+0.5n} {dvdd} {tpdfall} {dvdd} {tpdfall+0.5n} 0)
rpd pdsrc pd 50

xdut vdda vssa dvdd dvss vref vin clk rst_n pd
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid gist_sar

* outputs into the next logic stage
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cdvalid dvalid 0 5f

.options klu
.tran 1n {cycles*period}
.save v(pd) v(xdut.xcore.pda) v(xdut.xcore.cen) v(xdut.xcore.trk) v(xdut.xcore.xcomp.lclk) v(dvalid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

.csparam half={dvdd/2} period={period} cycles={cycles} tpd={tpd} tpdfall={tpdfall}
.csparam code2={floor(in2)} code3={floor(in3)}

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7
run
rusage time

* pda edges, and the first strobe from cycle 15 on (D13 of the interrupted conversion, if it is made)
meas tran pda_rise when v(xdut.xcore.pda)=$&half rise=1
meas tran pda_fall when v(xdut.xcore.pda)=$&half fall=1
let t15 = 15*period
meas tran strobe_after when v(xdut.xcore.xcomp.lclk)=$&half rise=1 td=$&t15

* Registered outputs read 10 ns into each cycle, after the bridges' 3.9 ns. A dvalid between pd rising and
* two cycles after its fall belongs to the interrupted conversion, and a cen under pda is a decision made
* with the comparator cut.
let window_end = tpdfall + 2*period
let valid_in_pd = 0
let cen_under_pda = 0
let valid_after = 0
let code_errors = 0
let code_in_pd = -1
let code_after1 = -1
let code_after2 = -1
let k = 1
while k < cycles
  let tread = k*period + 10n
  meas tran pdav find v(xdut.xcore.pda) at=$&tread
  meas tran cenv find v(xdut.xcore.cen) at=$&tread
  meas tran trkv find v(xdut.xcore.trk) at=$&tread
  meas tran validv find v(dvalid) at=$&tread
  let code = 0
  let bit = 0
  while bit < 8
    meas tran level find v(dout$&bit) at=$&tread
    if level > half
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let pdab = pdav gt half
  let cenb = cenv gt half
  let trkb = trkv gt half
  let validb = validv gt half
  echo cycle $&k: pda $&pdab trk $&trkb cen $&cenb dvalid $&validb dout $&code
  if pdab*cenb > 0
    let cen_under_pda = cen_under_pda + 1
  end
  if validb
    if (tread gt tpd)*(tread lt window_end) > 0
      let valid_in_pd = valid_in_pd + 1
      let code_in_pd = code
    end
    if tread > window_end
      let valid_after = valid_after + 1
      if valid_after = 1
        let code_after1 = code
        if code ne code2
          let code_errors = code_errors + 1
        end
      end
      if valid_after = 2
        let code_after2 = code
        if code ne code3
          let code_errors = code_errors + 1
        end
      end
    end
  end
  let k = k + 1
end

* Both conversions after the release must give their codes.
let code_errors = code_errors + 2 - min(valid_after, 2)
let pda_rise_ns = pda_rise*1e9
let pda_fall_ns = pda_fall*1e9
let strobe_after_ns = strobe_after*1e9
let d13_strobed = strobe_after lt pda_rise
print valid_in_pd code_in_pd cen_under_pda pda_rise_ns pda_fall_ns strobe_after_ns d13_strobed
print valid_after code_after1 code_after2 code_errors
.endc
.end
