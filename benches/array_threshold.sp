* array_threshold: threshold error of the array's decisions on the path to code 127, offset removed
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sar_array.spice
.param vdd=1.8 dvdd=1.8 vref=1.2
.param T=31.25n vin1=0.595 vin2=0.52
.csparam vref={vref}
.csparam vin1={vin1}
.csparam vin2={vin2}
.csparam T={T}

* Two conversions with the same plate and gate sequence, vin1 then vin2, so that each step's
* attenuation is the residue difference over the input difference. The sequence is the controller's for
* vin1: D1 on M1, D2 on M1+M2 (m2 toggles), the re-check of N1 on S1, then the main alone up to D12,
* while S2 to S5 join the secondary one cycle after each main step. It stops after D12. Main decisions
* are read on tm against ref and the re-check on ts against refs, each carrying its comparator input;
* the join stays open.

* supplies
vsup sup 0 {vdd}
rsup sup vdda 1
vref_src refsrc 0 {vref}
rref refsrc vref 10

* Plate levels: vin while tracking (cycles 0 to 2), parked low at cycle 3, and high (vref) from 2 ns
* into the cycle that sets the group. lK rises in cycle K; l0 never does.
vl0 l0 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {16*T} 0 {16*T+0.5n} {vin2} {19*T} {vin2} {19*T+0.5n} 0)
vl3 l3 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {3*T+2n} 0 {3*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {19*T+2n} 0 {19*T+2.5n} {vref})
vl5 l5 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {5*T+2n} 0 {5*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {21*T+2n} 0 {21*T+2.5n} {vref})
vl6 l6 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {6*T+2n} 0 {6*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {22*T+2n} 0 {22*T+2.5n} {vref})
vl8 l8 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {8*T+2n} 0 {8*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {24*T+2n} 0 {24*T+2.5n} {vref})
vl9 l9 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {9*T+2n} 0 {9*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {25*T+2n} 0 {25*T+2.5n} {vref})
vl10 l10 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {10*T+2n} 0 {10*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {26*T+2n} 0 {26*T+2.5n} {vref})
vl11 l11 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {11*T+2n} 0 {11*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {27*T+2n} 0 {27*T+2.5n} {vref})
vl12 l12 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {12*T+2n} 0 {12*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {28*T+2n} 0 {28*T+2.5n} {vref})
vl13 l13 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {13*T+2n} 0 {13*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {29*T+2n} 0 {29*T+2.5n} {vref})
vl14 l14 0 pwl(0 {vin1} {3*T} {vin1} {3*T+0.5n} 0 {14*T+2n} 0 {14*T+2.5n} {vref} {16*T} {vref} {16*T+0.5n} {vin2}
+ {19*T} {vin2} {19*T+0.5n} 0 {30*T+2n} 0 {30*T+2.5n} {vref})

* one 100 ohm leg per group: M1 b0 (cycle 3), M3 b4 (6), M4 b7 (8), M5 b11 (10), M6 b16 (12), M7 b22 (14),
* S1 b29 (5), S3 b35 (9), S4 b39 (11), S5 b44 (13)
rb0 l3 b0 100
rb1 l0 b1 100
rb2 l0 b2 100
rb3 l0 b3 100
rb4 l6 b4 100
rb5 l0 b5 100
rb6 l0 b6 100
rb7 l8 b7 100
rb8 l0 b8 100
rb9 l0 b9 100
rb10 l0 b10 100
rb11 l10 b11 100
rb12 l0 b12 100
rb13 l0 b13 100
rb14 l0 b14 100
rb15 l0 b15 100
rb16 l12 b16 100
rb17 l0 b17 100
rb18 l0 b18 100
rb19 l0 b19 100
rb20 l0 b20 100
rb21 l0 b21 100
rb22 l14 b22 100
rb23 l0 b23 100
rb24 l0 b24 100
rb25 l0 b25 100
rb26 l0 b26 100
rb27 l0 b27 100
rb28 l0 b28 100
rb29 l5 b29 100
rb30 l0 b30 100
rb31 l0 b31 100
rb32 l0 b32 100
rb33 l0 b33 100
rb34 l0 b34 100
rb35 l9 b35 100
rb36 l0 b36 100
rb37 l0 b37 100
rb38 l0 b38 100
rb39 l11 b39 100
rb40 l0 b40 100
rb41 l0 b41 100
rb42 l0 b42 100
rb43 l0 b43 100
rb44 l13 b44 100
rb45 l0 b45 100
rb46 l0 b46 100
rb47 l0 b47 100
rb48 l0 b48 100
rb49 l0 b49 100
rb50 l0 b50 100
rb51 l0 b51 100
rb52 l0 b52 100
rb53 l0 b53 100
rb54 l0 b54 100
rb55 l0 b55 100
rb56 l0 b56 100

* Top-side gates, active low, every 16 cycles: resets open on the falling edge that ends cycle 2,
* jmK closes in cycle 2K and jsK in cycle 2K+3, until the next conversion's cycle 0.
vrst rstsrc 0 pulse(0 {dvdd} {2.5*T} 0.5n 0.5n {13.5*T-0.5n} {16*T})
rrst rstsrc rst_b 50
vjm2 jm2src 0 pulse({dvdd} 0 {4*T+1n} 0.5n 0.5n {12*T-1.5n} {16*T})
rjm2 jm2src jm2_b 50
vjm3 jm3src 0 pulse({dvdd} 0 {6*T+1n} 0.5n 0.5n {10*T-1.5n} {16*T})
rjm3 jm3src jm3_b 50
vjm4 jm4src 0 pulse({dvdd} 0 {8*T+1n} 0.5n 0.5n {8*T-1.5n} {16*T})
rjm4 jm4src jm4_b 50
vjm5 jm5src 0 pulse({dvdd} 0 {10*T+1n} 0.5n 0.5n {6*T-1.5n} {16*T})
rjm5 jm5src jm5_b 50
vjm6 jm6src 0 pulse({dvdd} 0 {12*T+1n} 0.5n 0.5n {4*T-1.5n} {16*T})
rjm6 jm6src jm6_b 50
vjm7 jm7src 0 pulse({dvdd} 0 {14*T+1n} 0.5n 0.5n {2*T-1.5n} {16*T})
rjm7 jm7src jm7_b 50
vjs2 js2src 0 pulse({dvdd} 0 {7*T+1n} 0.5n 0.5n {9*T-1.5n} {16*T})
rjs2 js2src js2_b 50
vjs3 js3src 0 pulse({dvdd} 0 {9*T+1n} 0.5n 0.5n {7*T-1.5n} {16*T})
rjs3 js3src js3_b 50
vjs4 js4src 0 pulse({dvdd} 0 {11*T+1n} 0.5n 0.5n {5*T-1.5n} {16*T})
rjs4 js4src js4_b 50
vjs5 js5src 0 pulse({dvdd} 0 {13*T+1n} 0.5n 0.5n {3*T-1.5n} {16*T})
rjs5 js5src js5_b 50
vjs6 js6src 0 pulse({dvdd} 0 {15*T+1n} 0.5n 0.5n {T-1.5n} {16*T})
rjs6 js6src js6_b 50

* join open, join node on vref
vjoin joinsrc 0 {dvdd}
rjoin joinsrc join_b 50
vtopreset trsrc 0 0
rtopreset trsrc tr_b 50

xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28
+ b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 b40 b41 b42 b43 b44 b45 b46 b47 b48 b49 b50 b51 b52 b53 b54 b55 b56
+ top tm ts ref refs vref rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b join_b join_b tr_b vdda 0
+ sar_array

* comparator inputs with their wires: one input device and 2 fF on each top and reference
ctm tm 0 4f
cts ts 0 4f
cref ref 0 4f
crefs refs 0 4f

.tran 0.1n {32*T}
.save v(tm) v(ts) v(ref) v(refs)

.control
set num_threads=1
run
* decision cycles and their nodes as fractions of vref
compose cycle values 3 4 5 6 8 10 12 14
compose node values 0.5 0.25 0.5 0.375 0.4375 0.46875 0.484375 0.4921875
compose secondary values 0 0 1 0 0 0 0 0
let lsb = vref / 256
let count = length(cycle)
let err = vector(count) * 0
let i = 0
while i < count
  let t1 = cycle[i] * T + 28n
  let t2 = t1 + 16 * T
  if secondary[i] > 0
    meas tran top1 find v(ts) at=$&t1
    meas tran top2 find v(ts) at=$&t2
    meas tran ref1 find v(refs) at=$&t1
    meas tran ref2 find v(refs) at=$&t2
  else
    meas tran top1 find v(tm) at=$&t1
    meas tran top2 find v(tm) at=$&t2
    meas tran ref1 find v(ref) at=$&t1
    meas tran ref2 find v(ref) at=$&t2
  end
  let r1 = top1 - ref1
  let r2 = top2 - ref2
  let gain = (r1 - r2) / (vin2 - vin1)
  let error = (r1 / gain - (node[i] * vref - vin1)) / lsb
  let err[i] = error
  let step = cycle[i]
  let fraction = node[i]
  echo "decision in cycle $&step: node $&fraction, attenuation $&gain, error $&error LSB"
  let i = i + 1
end
let thr_offset_lsb = mean(err)
let deviation = abs(err - thr_offset_lsb)
let thr_err_lsb = vecmax(deviation)
print thr_offset_lsb thr_err_lsb
.endc
.end
