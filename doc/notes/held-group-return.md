# Held groups' return to VCM after a move

## 1 Design

Each decision moves one group of each array from VCM to VRT or VRB, and
the top plates step by the group's share of the array. Every group that
has not moved yet is held at VCM through its own VCM switch (xswc, 1.2/0.5
um NMOS). Its bottom plate follows the top-plate step at first and then
returns to VCM through that switch, and the top plate reaches its final
value only once every held group has returned. At slow_cold the switch has
only about 0.48 V of gate drive above VCM, so the large held groups return
slowly. A held plate pushed above VCM is the slowest, since the switch's
source is then the VCM side and its gate drive cannot grow.

The driver bench ties every group but the driven one to the VCM rail, so
its settling figures cover the driven plate alone. The converter benches
do not show this error either, because none of their DC levels leaves a
small residue at the decisions that follow the large moves.

## 2 Bench

The held-group bench (benches/held.sp, design bench `held`) holds both
arrays as at the top level, with every group on its own driver, the N
side's C0 on VCM, the gate inverters of the SAR control, the sampler and the
references through 1 kOhm with 100 fF of rail load. The sampler tracks a
0.6 V input and opens at 500 ns. C8, C7, C6 and C5 then take UP in turn,
700 ns apart, so each P plate steps to VRT and each N plate to VRB while
the smaller groups stay held. Each move is timed from the start of its
2 ns source edge, which stands for the SAR control's output bridge.

The tolerance is 1/4 LSB at the differential top plate. The deck takes the
top-plate attenuation from the C8 step itself, as the step's ratio to the
ideal 128/256 of 0.8 V, and scales the LSB of 1.5625 mV by it. The
differential settles when both sides do, so the C8 move is also timed on
each side to 1/8 LSB, half the differential tolerance. It prints the
figures in the table below.

| Figure | Meaning |
|---|---|
| attenuation | top-plate step of C8 over its ideal value |
| settle_c8_ns to settle_c5_ns | time to the last crossing of 1/4 LSB of the differential top plate about its value at the end of the window |
| settle_c8_p_ns, settle_c8_n_ns | the same for the C8 move on each side alone, to 1/8 LSB |
| drift_c8_lsb to drift_c5_lsb | change over the last 200 ns of each window, which bounds the error of the final value |

A run costs about 11 CPU-s.

## 3 Results

The table below gives the bench on the schematic, from
`signoff sim signoff/cassar.toml held --corner CORNER` with nominal devices.
The drift stays below 0.001 LSB at slow_cold and tt and below 0.007 LSB at
fast_hot.

| Corner | Attenuation | C8 | C8, P side | C8, N side | C7 | C6 | C5 |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.960 | 71.4 ns | 79.0 ns | 51.8 ns | 24.1 ns | 3.9 ns | 2.0 ns |
| tt | 0.957 | 12.0 ns | 14.4 ns | 7.3 ns | 6.2 ns | 4.1 ns | 3.0 ns |
| fast_hot | 0.953 | 5.3 ns | 8.4 ns | 8.0 ns | 5.1 ns | 3.5 ns | 3.0 ns |

The C8 move waits on the held C7, the largest held group, and the P side,
whose held plates are pushed above VCM, is the slower one. A copy of the
deck run by hand at slow_cold, with the held groups tied to the VCM rail as
in the driver bench, settled the C8 move in 8.1 ns, so the held groups set
nearly all of its 71 ns.

Mismatch moves the VCM switches' current in weak inversion. The table
below gives the same bench at slow_cold over 5 samples, from
`signoff sim -j 2 signoff/cassar.toml held --corner slow_cold --samples 5`
(seeds 1 to 5).

| Seed | C8 | C8, P side | C8, N side | C7 | C6 | C5 |
|---|---|---|---|---|---|---|
| 1 | 73.1 ns | 80.6 ns | 51.0 ns | 23.4 ns | 5.7 ns | 1.9 ns |
| 2 | 70.1 ns | 77.3 ns | 49.3 ns | 22.0 ns | 3.9 ns | 1.8 ns |
| 3 | 59.8 ns | 66.2 ns | 39.9 ns | 21.3 ns | 6.6 ns | 2.2 ns |
| 4 | 71.4 ns | 78.8 ns | 51.5 ns | 24.7 ns | 3.7 ns | 1.8 ns |
| 5 | 75.8 ns | 83.4 ns | 30.7 ns | 23.0 ns | 3.8 ns | 2.0 ns |

## 4 Margin

The moves start after the SAR control's input bridge and logic, about
4 ns after READY falls, and the top plates must have settled when the
comparator's clock rises. The comparator bench at slow_cold gives a settle
delay of 229.2 ns and a decision cycle of 260.8 ns on the present ready
detector (225.8 and 251.4 ns before the lengthened hold of the note
"Ready detector: DEC setup too short at fast_hot"). The table below gives
the margin at slow_cold from the slowest seed.

| Move | Settling, slowest seed | Time available | Margin |
|---|---|---|---|
| C8 | 75.8 ns | 225 ns | 149 ns |
| C7 | 24.7 ns | 225 ns | 200 ns |
| C6 | 6.6 ns | 225 ns | 218 ns |

The settle delay therefore covers the held groups' return with about
150 ns to spare at slow_cold. At tt the C8 move needs 12.0 ns of about
119 ns, and at fast_hot 5.3 ns of about 69 ns, both on nominal devices.
The moves of C4 and below were not timed.
