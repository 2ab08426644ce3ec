* d12_strobe: D12 decision at 153.5 LSB against the strobe instant, whole converter, run at ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.62 dvdd=1.62 vref=1.2
.param lsb={vref/256}
.param vconv=153.5
.param period=31.25n conv=500n

* Seventeen conversions of the same input. D12 is decided in cycle 14, from the rising edge at 14 periods.
* The strobe follows the falling edge through the comparator's own RC delay, so the high time of that one
* cycle sets the strobe instant. Conversions 1 to 15 shorten it to h1 .. h15, and conversions 0 and 16
* keep the nominal clock. At 1 ns the delay capacitor is only partly discharged, which moves the strobe
* earlier still, and from 0.75 ns down the latch is not reset at all.
* Each strobe time gets a conversion of its own in one transient, because rerunning with alterparam and
* reset once took the controller down another path of the search.
.param trise={14*period}
.param h1=13n h2=11n h3=9n h4=8n h5=7n h6=6n h7=5n h8=4n h9=3n h10=2.5n h11=2n h12=1.5n h13=1n h14=0.75n h15=0.5n
.param conversions=17

* supplies and reference
vsup sup 0 {vdd}
rsup sup vdda 1
vlogic logic 0 {dvdd}
rlogic logic dvdd 1
vrefsrc refsrc 0 {vref}
rref refsrc vref 10
vgnd vssa 0 0
vdgnd dvss 0 0

vinsrc insrc 0 {vconv*lsb}
rin insrc vin 100

* Clock, first rising edge at one period. The second source pulls the clock low early in the D12 cycle
* and hands back to the pulse exactly on its own falling edge, so the sum has one clean edge.
vclk clksrc clkcut pulse(0 {dvdd} {period-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
vcut clkcut 0 pwl(0 0
+ {1*conv+trise+h1-0.25n} 0 {1*conv+trise+h1+0.25n} {-dvdd} {1*conv+trise+period/2-0.25n} {-dvdd} {1*conv+trise+period/2+0.25n} 0
+ {2*conv+trise+h2-0.25n} 0 {2*conv+trise+h2+0.25n} {-dvdd} {2*conv+trise+period/2-0.25n} {-dvdd} {2*conv+trise+period/2+0.25n} 0
+ {3*conv+trise+h3-0.25n} 0 {3*conv+trise+h3+0.25n} {-dvdd} {3*conv+trise+period/2-0.25n} {-dvdd} {3*conv+trise+period/2+0.25n} 0
+ {4*conv+trise+h4-0.25n} 0 {4*conv+trise+h4+0.25n} {-dvdd} {4*conv+trise+period/2-0.25n} {-dvdd} {4*conv+trise+period/2+0.25n} 0
+ {5*conv+trise+h5-0.25n} 0 {5*conv+trise+h5+0.25n} {-dvdd} {5*conv+trise+period/2-0.25n} {-dvdd} {5*conv+trise+period/2+0.25n} 0
+ {6*conv+trise+h6-0.25n} 0 {6*conv+trise+h6+0.25n} {-dvdd} {6*conv+trise+period/2-0.25n} {-dvdd} {6*conv+trise+period/2+0.25n} 0
+ {7*conv+trise+h7-0.25n} 0 {7*conv+trise+h7+0.25n} {-dvdd} {7*conv+trise+period/2-0.25n} {-dvdd} {7*conv+trise+period/2+0.25n} 0
+ {8*conv+trise+h8-0.25n} 0 {8*conv+trise+h8+0.25n} {-dvdd} {8*conv+trise+period/2-0.25n} {-dvdd} {8*conv+trise+period/2+0.25n} 0
+ {9*conv+trise+h9-0.25n} 0 {9*conv+trise+h9+0.25n} {-dvdd} {9*conv+trise+period/2-0.25n} {-dvdd} {9*conv+trise+period/2+0.25n} 0
+ {10*conv+trise+h10-0.25n} 0 {10*conv+trise+h10+0.25n} {-dvdd} {10*conv+trise+period/2-0.25n} {-dvdd} {10*conv+trise+period/2+0.25n} 0
+ {11*conv+trise+h11-0.25n} 0 {11*conv+trise+h11+0.25n} {-dvdd} {11*conv+trise+period/2-0.25n} {-dvdd} {11*conv+trise+period/2+0.25n} 0
+ {12*conv+trise+h12-0.25n} 0 {12*conv+trise+h12+0.25n} {-dvdd} {12*conv+trise+period/2-0.25n} {-dvdd} {12*conv+trise+period/2+0.25n} 0
+ {13*conv+trise+h13-0.25n} 0 {13*conv+trise+h13+0.25n} {-dvdd} {13*conv+trise+period/2-0.25n} {-dvdd} {13*conv+trise+period/2+0.25n} 0
+ {14*conv+trise+h14-0.25n} 0 {14*conv+trise+h14+0.25n} {-dvdd} {14*conv+trise+period/2-0.25n} {-dvdd} {14*conv+trise+period/2+0.25n} 0
+ {15*conv+trise+h15-0.25n} 0 {15*conv+trise+h15+0.25n} {-dvdd} {15*conv+trise+period/2-0.25n} {-dvdd} {15*conv+trise+period/2+0.25n} 0)
rclk clksrc clk 50
* rst_n falls at 1 ns, so the controller's asynchronous reset sets its outputs before the first clock edge
vrst rstsrc 0 pwl(0 {dvdd} 1n {dvdd} 1.5n 0 10n 0 10.5n {dvdd})
rrst rstsrc rst_n 50
vpd pdsrc 0 0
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
.tran 1n {conversions*conv+20n}
.save v(clk) v(xdut.xcore.top) v(xdut.xcore.ref) v(xdut.xcore.xcomp.lclk) v(xdut.xcore.q) v(dvalid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

.csparam half={dvdd/2} period={period} conv={conv} trise={trise} conversions={conversions} lsbv={lsb}

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7
run
rusage time
let residue = (v(xdut.xcore.top) - v(xdut.xcore.ref))/lsbv

* Node 154 lies above 153.5 LSB, so top sits above ref and q = 0 is right. The earliest right strobe
* starts the unbroken run of right decisions that ends at the nominal strobe.
* A strobe without a latch reset before it, inside the cycle, would repeat D11, so it is not counted.
let earliest_ns = 0
let wrong_points = 0
let no_reset_points = 0
let unbroken = 1
let k = 0
while k < conversions
  let tlook = k*conv + trise - 2n
  meas tran tclk when v(clk)=$&half rise=1 td=$&tlook
  meas tran tfall when v(clk)=$&half fall=1 td=$&tclk
  meas tran tstrobe when v(xdut.xcore.xcomp.lclk)=$&half rise=1 td=$&tclk
  meas tran residue_at find residue at=$&tstrobe
  meas tran lclk_low min v(xdut.xcore.xcomp.lclk) from=$&tclk to=$&tstrobe

* q as the controller samples it, just before the next rising edge
  let tread = k*conv + trise + period - 0.3n
  meas tran qlevel find v(xdut.xcore.q) at=$&tread

* code in the dvalid cycle that follows the conversion
  let tcode = (k + 1)*conv + 12n
  meas tran validlevel find v(dvalid) at=$&tcode
  let code = -1
  if validlevel > half
    let code = 0
    let bit = 0
    while bit < 8
      meas tran level find v(dout$&bit) at=$&tcode
      if level > half
        let code = code + 2^bit
      end
      let bit = bit + 1
    end
  end

  let high = (tfall - tclk)*1e9
  let after = (tstrobe - tclk)*1e9
  let qbit = qlevel gt half
  let reset = (lclk_low lt 0.2*half) * (tstrobe lt tclk + period)
  echo conversion $&k: high $&high ns, strobe $&after ns after the rising edge, latch reset $&reset, residue $&residue_at LSB, q $&qbit, code $&code

  if k = 0
    let nominal_strobe_ns = after
    let nominal_residue_lsb = residue_at
    let nominal_q = qbit
    let nominal_code = code
    let earliest_ns = after
    let unbroken = 1 - qbit
  else
    if k = conversions - 1
      let repeat_residue_lsb = residue_at
      let repeat_code = code

* residue on top after the rising edge of the last nominal D12 cycle, and the last instant of wrong sign
      let step = 2
      while step <= 12
        let tstep = tclk + step*1n
        meas tran profile find residue at=$&tstep
        echo nominal D12: residue $&profile LSB at $&step ns after the rising edge
        let step = step + 1
      end
      let wrongsign = (residue le 0) * (time gt tclk) * (time lt tclk + period/2)
      let right_sign_ns = (vecmax(time*wrongsign) - tclk)*1e9
    else
      if reset = 0
        let no_reset_points = no_reset_points + 1
      else
        if qbit = 0
          if unbroken = 1
            let earliest_ns = min(earliest_ns, after)
          end
        else
          let unbroken = 0
          let wrong_points = wrong_points + 1
        end
      end
    end
  end
  let k = k + 1
end

let margin_ns = nominal_strobe_ns - earliest_ns
print nominal_strobe_ns nominal_residue_lsb nominal_q nominal_code right_sign_ns
print earliest_ns margin_ns wrong_points no_reset_points repeat_residue_lsb repeat_code
.endc
.end
