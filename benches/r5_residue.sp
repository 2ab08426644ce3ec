* r5_residue: residue on top at every strobe, whole converter at ff, inputs 63.75 and 192.25 LSB (design review R5)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include spice/sar_array.spice
.include spice/sar_bootstrap.spice
.include spice/sar_drivers.spice
.include spice/sar_comp.spice
.include spice/sar_bias.spice
.include spice/gist_sar.spice

.param vdd=1.98 dvdd=1.98 vref=1.2
.param lsb={vref/256}
.param in1=63.75 in2=192.25

* Conversion k tracks from k*500 ns; its input steps 150 ns earlier, while vbus is parked.
.param period=31.25n conv=500n early=150n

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
vinsrc insrc 0 pwl(0 {in1*lsb} {1*conv-early} {in1*lsb} {1*conv-early+1n} {in2*lsb})
rin insrc vin 100

* clock, first rising edge at one period; reset released before it
vclk clksrc 0 pulse(0 {dvdd} {period-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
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
* KLU and a 1 ns step limit move no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
.tran 1n 1.05u
.save v(xdut.xcore.top) v(xdut.xcore.ref) v(xdut.xcore.xcomp.lclk) v(dvalid) v(dout0) v(dout1) v(dout2)
+ v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

.csparam half={dvdd/2}

.control
set num_threads=1
* ngspice lowers the time-step factor trtol from 7 to 1 when a deck holds XSPICE devices (here the
* bridges and the controller only); 7 moves no residue by 0.05 LSB (doc/runs/residue_settings_ss.md)
set xtrtol=7
run
rusage time
let residue = v(xdut.xcore.top) - v(xdut.xcore.ref)
* one line a strobe: time and the residue on top in mV and in LSB of vref
let k = 1
let tlast = 0
while k <= 40
  meas tran tstrobe when v(xdut.xcore.xcomp.lclk)=$&half rise=$&k
  if tstrobe = tlast
    break
  end
  let tlast = tstrobe
  meas tran mv find residue at=$&tstrobe
  let lsbs = mv/(1.2/256)
  let mv = mv*1e3
  echo strobe $&k at $&tstrobe s: residue $&mv mV, $&lsbs LSB
  let k = k + 1
end

* codes at the middle of each dvalid pulse
let n = 1
while n <= 2
  meas tran tvalid when v(dvalid)=$&half rise=$&n
  let tread = tvalid + 10e-9
  let code = 0
  let bit = 0
  while bit < 8
    meas tran level find v(dout$&bit) at=$&tread
    if level > half
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  echo conversion $&n gives code $&code
  let n = n + 1
end
.endc
.end
