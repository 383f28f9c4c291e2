# Held segments and groups of the 12-bit array

## 1 Design

The 12-bit array (cassar12_cdac) puts each of its seven 128-unit segments and
each binary group on its own cassar_driver, 15 on the P side and 14 on the N
side, whose B0 sits on VCM. Each segment carries the load of the 10-bit C8,
so the 10-bit driver serves it unchanged. The moves of a conversion follow
the segment decoder: D1 moves four segments, D2 two, D3 the last, D4 to D9
the binary groups B6 to B1, D10 B0a and D11 the P side's B0.

Every segment or group that has not moved yet is held at VCM through its own
1.2/0.5 um VCM switch. Its bottom plate follows the top-plate step of a move
and then returns to VCM through that switch, as in the 10-bit array (note
"Held groups' return to VCM after a move"). Two things make the 12-bit case
harder. After D1 the held part is three full segments and the binary groups,
the other 512 units of the P side, each segment with twice the load of the largest
10-bit held group on the same switch. The tolerance, 1/4 LSB of 12 bits, is
four times tighter.

## 2 Bench

The held-group bench of the 12-bit array (benches/held12.sp, design bench
`held12` in signoff/cassar12.toml) follows the 10-bit held bench. Both
arrays carry every segment and group on its own driver, with one kit
inverter on each gate net as in the SAR control. The references come
through 1 kOhm each. The 10-bit top level loads each rail with 100 fF for 17
drivers, and this bench scales that to 170 fF for 29 drivers. The top plates
carry the array's own 160 fF routing estimate and the 20 fF top-level wire of
the 10-bit bench. The 12-bit sampler tracks a 0.6 V input on both sides and
opens at 500 ns.

Every decision takes UP, so each move steps the P plates to VRT and the N
plates to VRB. This pushes the P side's held plates above VCM, where their
switches have the least gate drive. The moves start 800 ns apart from 600
ns, each timed from the start of its 2 ns source edge.

One LSB of 12 bits is 0.390625 mV differential at the input, so 1/4 LSB is
about 0.1 mV. The deck reads it at the top plate, where it is scaled by the
attenuation. The attenuation is taken from the D1 step itself, as the
differential step over its ideal value of half of VRT − VRB (0.4 V), and 1/4
LSB at the top plate is then about 0.095 mV at every corner. The bench prints the
figures in the table below.

| Figure | Meaning |
|---|---|
| attenuation | differential top-plate step of D1 over 0.4 V |
| settle_d1_ns to settle_d11_ns | time to the last crossing of 1/4 LSB of the differential top plate about its value at the end of the move's window |
| settle_d1_p_ns to settle_d3_n_ns | the same for the segment moves on each side alone, to 1/8 LSB |
| drift_d1_lsb to drift_d11_lsb | change over the last 200 ns of each window, which bounds the error of the final value |
| q_vrt_pc, q_vcm_pc, q_vrb_pc | charge out of each reference source over the eleven moves |

A run costs about 50 CPU-s with the machine loaded at about 13 on 8 cores.
A copy of the deck with reltol 1e-5 in place of 1e-4 moved no settling time
by more than 0.08 ns at tt or slow_cold.

## 3 Results

The table below gives the bench on the schematic with nominal devices, from
`signoff sim signoff/cassar12.toml held12 --corner CORNER`. The drift stays
below 0.016 LSB at slow_cold, 0.007 LSB at tt and 0.029 LSB at fast_hot, and
is the same in windows whose move settled within 5 ns, so it is leakage of
the top plates and not a slow tail.

| Move | slow_cold | tt | fast_hot |
|---|---|---|---|
| D1 | 163.9 ns | 26.1 ns | 21.3 ns |
| D1, P side | 192.7 ns | 41.6 ns | 32.5 ns |
| D1, N side | 172.8 ns | 42.1 ns | 29.7 ns |
| D2 | 124.9 ns | 24.3 ns | 19.4 ns |
| D2, P side | 149.0 ns | 23.9 ns | 18.8 ns |
| D2, N side | 78.9 ns | 24.5 ns | 20.3 ns |
| D3 | 41.3 ns | 16.4 ns | 12.1 ns |
| D4 | 13.6 ns | 9.6 ns | 7.6 ns |
| D5 | 8.6 ns | 6.4 ns | 5.5 ns |
| D6 to D11 | 4.5 to 5.7 ns | 4.6 to 5.3 ns | 4.3 to 4.8 ns |
| attenuation | 0.973 | 0.971 | 0.968 |

D1 waits on the held segments. A copy of the deck run at slow_cold with
every segment and group but S1 to S4 tied to the VCM rail on both sides
settled D1 in 22.8 ns, so the held plates set about 140 ns of its 164 ns.
The sides alone take longer than the difference because part of each side's
error is common to both and drops out of the difference, which is what the
comparator decides on.

The table below gives the same bench at slow_cold with mismatch, from
`signoff sim -j 2 signoff/cassar12.toml held12 --corner slow_cold --samples 5`
(seeds 1 to 5). D5 to D11 settled within 4.6 to 9.0 ns on every seed, and
the drift stayed at or below 0.0063 LSB.

| Seed | D1 | D1, P side | D1, N side | D2 | D3 | D4 |
|---|---|---|---|---|---|---|
| 1 | 178.9 ns | 203.4 ns | 178.0 ns | 118.1 ns | 38.0 ns | 14.5 ns |
| 2 | 184.3 ns | 207.1 ns | 180.9 ns | 143.8 ns | 33.1 ns | 14.5 ns |
| 3 | 184.6 ns | 207.9 ns | 181.3 ns | 129.5 ns | 37.2 ns | 14.5 ns |
| 4 | 161.8 ns | 185.4 ns | 169.0 ns | 122.8 ns | 32.9 ns | 14.1 ns |
| 5 | 162.2 ns | 186.1 ns | 165.1 ns | 110.1 ns | 35.8 ns | 13.3 ns |

The runs above used the first 12-bit sampler, a copy of the 10-bit
transmission gate. The same five seeds at slow_cold with the final
bootstrapped sampler read D1 in 161.8 to 184.6 ns, D2 in 110.1 to 143.8 ns
and D3 in 32.9 to 38.0 ns, the figures above (`signoff sim -j 5
signoff/cassar12.toml held12 --corner slow_cold --samples 5`, 4.5 CPU-min).

## 4 Margin

The moves start about 4 ns after READY falls in the 10-bit SAR control, and
the top plates must have settled when the comparator's clock rises. The
10-bit ready detector gives a settle delay of 229 ns at slow_cold, 123 ns at
tt and 73 ns at fast_hot in the 10-bit loop. The 12-bit comparator may load
the detector's clock output differently, so these are the 10-bit figures.
The table below gives the margin of the slowest move against them.

| Corner | Devices | Slowest move | Time available | Margin |
|---|---|---|---|---|
| slow_cold | seed 3 | D1, 184.6 ns | 225 ns | 40 ns |
| slow_cold | seed 2 | D2, 143.8 ns | 225 ns | 81 ns |
| tt | nominal | D1, 26.1 ns | 119 ns | 93 ns |
| fast_hot | nominal | D1, 21.3 ns | 69 ns | 48 ns |

Every move therefore settles to 1/4 LSB of 12 bits within the 10-bit settle
delay, and neither a resized driver nor a ready detector with a longer delay
is needed. The 12-bit variant keeps cassar_driver and cassar_readydet.

The settle delay that 12 bits need is set by D1 at slow_cold. The slowest of
the five seeds needs 189 ns including the 4 ns of the control. The five
seeds give a mean of 174.3 ns and a sigma of 11.5 ns for D1, so three sigma
above the mean needs about 213 ns. Five seeds give only a rough sigma. The
settle delay should not fall below about 215 ns at slow_cold, and the 12-bit
comparator's loop should be checked against that figure once it is sized.
The other corners need far less (30 ns at tt, 25 ns at fast_hot on nominal
devices), and the detector's delay scales with them, so slow_cold binds.

## 5 Reference charge

The bench's eleven moves are those of a conversion whose every decision
takes UP, the lowest code. The charge through each plate depends on the
moves and hardly on the input level, so the figures are that conversion's. The
return to VCM in the next track phase is not included. The table below
gives the charge out of each source, with VRB taking charge back.

| Corner | Devices | VRT | VCM | VRB |
|---|---|---|---|---|
| slow_cold | nominal | 1.187 pC | 0.026 pC | −1.131 pC |
| slow_cold | seeds 1 to 5 | 1.186 pC | 0.026 pC | −1.131 pC |
| tt | nominal | 1.122 pC | 0.041 pC | −1.048 pC |
| fast_hot | nominal | 1.068 pC | 0.059 pC | −0.986 pC |

At 100 kS/s the tt figure is a mean current of about 0.11 uA out of VRT for
this code.
