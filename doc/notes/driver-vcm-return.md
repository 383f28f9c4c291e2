# Driver return to VCM

## 1 Design

When CLK rises the SAR control clears UP and DN, and each driver returns its
group from VRT or VRB to VCM through one NMOS (xswc) while the sampler tracks
the input. Whatever the bottom plate still lacks at the sampling instant
enters the sampled charge. The MSB group of 128 units is the slowest, and its
switch runs near threshold at slow_cold, where its gate sees only about
0.48 V above VCM.

The error is referred to the comparator input as the bottom-plate error
times 128/256, the group's share of the array. The top-plate parasitic is
left out of that ratio, which overstates the error by 5 to 6 %. The P side's
group returns from VRT while the N side's returns from VRB, so their errors
add at the differential input, and the bench prints their sum as well. The
requirement is 0.1 LSB (156 uV) at the comparator input 1.5 us after the
release, half the 3 us track phase, at slow_cold.

## 2 Bench

The driver bench (benches/driver.sp, design bench `driver`) drives the
128-unit group of one array from kit buffers. It moves the group to VRT and
later to VRB, with the top plate floating as in a conversion, and releases
each move into a 3 us track phase. The references come through 1 kOhm with
100 fF of rail load, and the array's other groups sit on the VCM rail. CLK
rises 100 ns before each release, so the sampler holds the top plate at a
0.6 V input through 1 kOhm and no top-plate transient helps the return. The
figures it prints are listed below.

| Figure | Meaning |
|---|---|
| vcm_return_from_vrt_lsb, vcm_return_from_vrb_lsb | error at the comparator input 1.5 us after the release, in LSB |
| vcm_return_sum_lsb | sum of the two, the differential error when both sides return |
| vcm_return_time_vrt_us, vcm_return_time_vrb_us | time from the release to the last crossing of 0.1 LSB |
| settle_up_ns, settle_dn_ns | move to VRT or VRB within 0.4 mV of the bottom plate |
| driver_fj | energy over the two moves and returns from the driver's VDDA; since the drivers lost their decode (note "Converter transient too slow for its CPU budget", second cut), from the VDDD of the three gate inverters that feed it |
| overlap_up_fc, overlap_dn_fc | charge through the driver's VCM pin around each move |

The held groups' own return to VCM after a move of another group is timed
by the held-group bench (note "Held groups' return to VCM after a move").

## 3 Results

The table below gives the return of the first cut (xswc W/L 0.3/0.5 um) and
of the resized switch (1.2/0.5 um). All figures come from the schematic,
from `signoff sim signoff/cassar.toml driver --corner CORNER` with the
halved sampler of the top-plate parasitic note, the first cut through a copy
of the configuration that names a copy of the driver.

| Corner | Switch | From VRT to 0.1 LSB | From VRB to 0.1 LSB | Error at 1.5 us, sum | driver_fj | overlap_up_fc |
|---|---|---|---|---|---|---|
| slow_cold | 0.3/0.5 | 1.473 us | 0.631 us | 0.079 LSB | 14.6 | 0.07 |
| tt | 0.3/0.5 | 0.185 us | 0.137 us | 3.3e-5 LSB | 18.9 | 0.34 |
| fast_hot | 0.3/0.5 | 0.093 us | 0.081 us | 2.1e-4 LSB | 34.6 | 0.56 |
| slow_cold | 1.2/0.5 | 0.318 us | 0.158 us | 5.5e-6 LSB | 18.7 | 0.81 |
| tt | 1.2/0.5 | 0.059 us | 0.048 us | 2.1e-5 LSB | 25.5 | 1.45 |
| fast_hot | 1.2/0.5 | 0.036 us | 0.033 us | 1.8e-4 LSB | 44.8 | 2.13 |

The first cut met the requirement on nominal devices by 27 ns. With mismatch
on (`--samples 3` at slow_cold, seeds 1 to 3) its return from VRT took
1.285, 1.514 and 1.455 us, and seed 2 left 0.113 LSB at 1.5 us. The switch
works in weak inversion there, where one sigma of its threshold (10 mV on
0.15 um2) moves its current by about 40 %. With the 1.2/0.5 um switch the
same seeds took 0.299, 0.321 and 0.315 us, with an error below 3e-6 LSB at
1.5 us. The moves settle in 8.1 and 8.4 ns at slow_cold with either switch.

## 4 Cost

The wider gate costs 2.1, 3.3 and 5.1 fJ more a move and return at
slow_cold, tt and fast_hot. Even if all 17 drivers moved in every
conversion, that is below 6 nW at tt. The overlap with the reference switch
and the VCM switch's channel charge put up to 2.1 fC a move into the VCM
rail (fast_hot), against 0.56 fC before. The bottom plate is driven by the
reference switch at that moment, so the charge costs no accuracy. It passes
between the reference rails and decays in the 0.1 ns of the rail's 1 kOhm
and 100 fF. The converter decks now convert several samples in a row, so
the return between conversions is part of every converter row.

After the drivers lost their decode, the driver bench was run again at
slow_cold and tt on the schematic, through a copy of the configuration: settling to VRT and
VRB in 8.0 and 8.4 ns (slow_cold) and 6.7 and 6.0 ns (tt), return to 0.1
LSB in 0.32 and 0.16 us (slow_cold) and 0.06 and 0.05 us (tt), and
driver_fj, now the gate inverters' energy, 32 and 73 fJ.
