# Power-down in cycle 14 at ss

The controller passes pd through two flip-flops on the rising clock edge. The first stage stops the cycle
counter at the next edge, so the conversion under way ends there without dvalid, unless the counter has
already reached cycle 15. In that case D13 is still decided and its code is registered with dvalid at the end
of cycle 15. The second stage drives `pda`, one edge after the first, so `pda` rises at the same edge that
drops or registers the conversion and reaches the comparator and the bias through the same 2.5 ns output delay (the bridges' figure when this was run; the routed controller now gives 3.9 ns)
as every other controller output. After pd falls, `pda` falls two edges later and the next conversion starts
tracking at once.

The design review (R7) asks for a whole-converter run at ss with pd rising in cycle 14. The deck
benches/pd_cycle14.sp converts 153.5 LSB, raises pd 6 ns into cycle 14 (443.5 ns) for eight cycles, and then
converts 76.5 and 204.5 LSB. It reads `pda`, `trk`, `cen`, dvalid and dout 10 ns into every cycle. A second run
of the same deck moved the pd pulse one cycle earlier, so that the conversion is dropped. Both runs are on the
schematic (every block as transistors, the controller through d_cosim, ss, 1.62 V, -40 C, resistors and
capacitors high), on the blocks of commit 531e475 and the controller that `make all` builds from it.

    signoff sim benches/records.toml pd_cycle14 --corner ss -j 1 --out build/signoff/r7.pd_cycle14
    signoff sim benches/records.toml pd_cycle14 --corner ss -j 1 --at tpd=412.25n --at tpdfall=662.25n --out build/signoff/r7.pd_cycle13

Cycle k starts at the rising edge at 31.25 k ns.

| Figure | pd rising in cycle 14 | pd rising in cycle 13 |
|---|---|---|
| pd high (ns) | 443.5 to 693.5 | 412.25 to 662.25 |
| edge at which the first stage sees pd (ns) | 468.75, end of cycle 14 | 437.5, end of cycle 13 |
| last strobe of the interrupted conversion | D13, 493.41 ns | D12, in cycle 14 (decision dropped) |
| dvalid of the interrupted conversion | yes, cycle 16, code 153 | none, dout stays 0 |
| `pda` rises (ns) | 502.65 | 471.43 |
| cycles with `cen` high under `pda` | 0 | 0 |
| `pda` falls (ns) | 752.64 | 721.39 |
| next conversions | 76 (cycle 40) and 204 (cycle 56) | 76 (cycle 39) and 204 (cycle 55) |

With pd rising in cycle 14 the conversion is not dropped. The first stage sees pd at the end of cycle 14, the
counter is then in cycle 15, so D13 is strobed at 493.41 ns with the comparator running, the right code 153 is
registered at 500 ns, and dvalid is high in cycle 16. `pda` rises 2.65 ns after that edge. No strobe is made
under `pda`, and both conversions after the release give their right codes.

## Result

| Check | pd in cycle 14 | pd in cycle 13 |
|---|---|---|
| a conversion that `pda` overlaps gives no dvalid | pass (`pda` rises after D13, and the code is right) | pass (dropped) |
| `pda` rises only at or after the edge that registers or drops the conversion | pass | pass |
| no decision is made under `pda` | pass | pass |
| the next two conversions give their codes | pass | pass |

The failing case of R7 was a preamp cut before D12 and D13 with the code still flagged valid. Here the
conversion that pd interrupts in cycle 14 completes with the comparator running and gives the right code with
dvalid, which is what the architecture allows ("asserts pda only after the conversion under way is registered,
or drops that conversion without dvalid"). The review first worded the test as any dvalid of a conversion that
overlapped pd. That cannot hold for a pd that rises in the last cycle behind a two-stage synchroniser, so the
review table now holds the run and the controller bench to a conversion that `pda` overlaps.
