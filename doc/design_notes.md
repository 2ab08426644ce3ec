# Design notes

Each failure met while designing gist-sar, with its cause and the fix now in the design. Figures come from
schematic runs (`signoff sim signoff/gist_sar.toml BENCH --corner C`) unless a note says otherwise.

## Bias

**Start-up held the loop back at ss.** The first start-up device shorted `vpg` to `vbn`. At ss and -40 C the
running loop has `vpg` at 0.38 V, below `vbn` at 0.71 V, so while `kick` was high the device held `vbn` down and
the startup bench saw no start. The device now pulls `vpg` to vssa, which overdrives the PMOS mirror, and a 2x
copy of the diode transistor drops `kick` once current flows. Settling is now under 0.09 us at every corner.

**Weak pull-up too strong.** A 0.42/8 pfet gated by `pda` sourced 1.1 to 1.8 uA at all times (tt to ff). It is now
a 0.42/6 hvt device with its gate on `vbn`, in series with a minimum hvt switch on `pda`, so it is strong only
while `vbn` is near 0. The whole bias draws 4.1 uA at tt.

**Kit model failures at ss, -40 C.** pfet_01v8_hvt at W = 0.42 um with L = 0.5, 8 or 10 um stops with BSIM4
parameter errors ("Pclm not positive"). We use L = 6 um for the pull-up and L = 0.15 um for the switch.

## Comparator

**Latch memory.** The first output latch loaded `la` and `lb` with different gates whose capacitance changed with
the stored q, so a 1.17 mV input after a large one of the other sign repeated the old decision at tt. Identical
inverters on `la` and `lb` now feed a NOR latch, and `pda` forces q low.

**Preamp noise bandwidth.** With only parasitics on its outputs the preamp reached beyond 1 GHz and the noise
estimate came out near 1.08 mV. 20 fF MIM caps on `pon` and `pop` put the pole near 140 MHz and also absorb the
latch kickback. The input pair went from W = 1 to 1.5 um (noise 658 to 531 uV at tt), which raises the
capacitance on `top` from 1.47 to 2.30 fF.

**Strobe delay.** A current-starved hvt delay varied too much over the corners, and its clock path toggled in
power-down. The delay is now a 41 kohm poly resistor into a 134 fF MIM cap, and the path only moves when `cen`
is high and `pda` low, so the running clock draws nothing in power-down.

## Controller

**Code bits reversed.** The first bench run gave code 128 where 2 was expected, because the packed decision
bits were concatenated with b7 at the MSB. A `code_of()` function now places b1 at the MSB.

**vlnggen library name.** `ngspice vlnggen` names its library after the first source ending in `.v`, so with `.sv`
sources it wrote a file called `.so`, and it exits 0 when the build fails. The build links `sar_ctrl_cosim.v` to
the wrapper and then moves the library, so a failed build fails at the move.

**Wide ports through d_cosim.** An 84-bit output port does not compile through the vlnggen shim, and a port of 33
to 64 bits builds but gives wrong bits. The wrapper has three ascending 28-bit output ports and an ascending
4-bit input, so node k of the instance is bit k.

**Icarus limits.** Icarus 13 rejects unpacked-array parameters and variable bit selects into a struct member on
the left of an assignment, so the section tables are functions with case statements.

**Latch strobe in idle cycles.** `cen` was first high in every decision cycle, so the latch also fired in the
secondary cycles that make no decision, which costs power and hides the re-check count. `cen` is now part of the
candidate state and is high only in cycles that decide.
