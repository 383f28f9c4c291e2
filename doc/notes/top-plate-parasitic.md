# Top-plate parasitic and code gain

## 1 Design

Each top plate carries the array's 256 units (Ctot, 1.6 pF at tt) and four
parasitic contributors: the array's own top-plate routing (a 40 fF estimate
in circuit/cdac.tcl, since the kit models no cap_cmim parasitic), the
sampler switches' junctions and overlaps, the comparator's input gate and
the 20 fF top-level wire estimate. The budget is 5 % of Ctot, 80 fF a side.

The code gain follows from charge conservation on the top plates. Their
charge is fixed at the sampling instant, when the comparator is in reset,
and at each decision threshold both top plates sit at the same voltage, so
the comparator's integration-phase charge is the same on both sides and
drops out. The code gain is therefore

    code gain = (Ctot + Cp) / Ctot x sampled gain

with Cp the parasitic at the sampling instant (comparator in reset). The
sampled gain is the held top-plate difference over the input difference. It
exceeds 1 because the channel charge that the switches leave on the top
plate at turn-off grows with the input, which acts as extra capacitance.

## 2 Bench

The parasitic bench (benches/parasitic.sp, design bench `parasitic`) drives
both top plates at a DC bias with a differential AC signal and reads each
contributor through its own probe, at 1 MHz, per side, in differential mode.
The samplers hold (CLK low) and the comparator is in reset for the AC runs.
The sampler and the comparator are also read at biases of 0.2 and 1.0 V.

For the integration phase a transient clocks the comparator with both inputs
at VCM. Where the mean of fp and fn has fallen 0.2 V, half way to turning on
the latch NMOS, the drain and tail voltages are read. A copy of the input
device at that bias, with drain and source AC-grounded as the differential
mode sees them, gives the gate capacitance. A first attempt read the
differential input current under a slow ramp through the integration and
gave about 135 fF at tt. That current is mostly kickback, which grows with
the input seen so far and not with its rate, so it is no capacitance and
returns at reset.

A second front end in the same deck samples ±0.36 V about VCM (90 % of full
scale) and gives the sampled gain. The bench prints the code gain estimate
from the two. Two conversions of the whole converter (the level decks of
the convert bench at ±433.5 LSB, trim code 32, no mismatch) were run
through a copy of the configuration to check the estimate.

## 3 Results

The table below gives the contributors a side in fF, from the schematic,
for the first-cut sampler (16/32 um) and for the halved sampler (8/16 um,
top plate on the drain). The runs were `signoff sim signoff/cassar.toml
parasitic --corner CORNER`, the first cut through a copy of the
configuration naming a copy of the old sampler.

| Contributor | tt | slow_cold | fast_hot |
|---|---|---|---|
| Ctot, the array's units | 1617.9 | 1771.3 | 1464.5 |
| array's own top plate | 40.0 | 40.0 | 40.0 |
| top-level wire | 20.0 | 20.0 | 20.0 |
| sampler, first cut, at 0.6 V | 26.4 | 27.2 | 25.6 |
| sampler, halved, at 0.6 V | 12.9 | 13.3 | 12.6 |
| sampler, halved, at 0.2 V and 1.0 V | 12.6, 13.5 | 12.9, 13.9 | 12.3, 13.1 |
| comparator in reset | 11.4 | 11.2 | 11.5 |
| comparator at mid-integration | 17.5 | 16.4 | 18.2 |
| Cp at sampling, halved sampler | 84.3 | 84.4 | 84.1 |
| Cp at integration, halved sampler | 90.4 | 89.7 | 90.7 |
| Cp at integration, first cut | 103.9 | 103.6 | 103.8 |

The attenuation Ctot/(Ctot + Cp) with Ctot of 1.6 pF and the comparator at
integration is 0.9465, 0.9469 and 0.9463 with the halved sampler, against
0.9390, 0.9392 and 0.9391 with the first cut. With the comparator in reset
it is 0.9500, 0.9499 and 0.9501, against 0.9424, 0.9421 and 0.9427.

The code gain estimate and the gain of the converter are compared below. The
converter figure is the code span over the input span of the two level
decks, from the schematic.

| Corner | Sampler | Sampled gain | Estimate | Converter | Codes at ±433.5 LSB |
|---|---|---|---|---|---|
| tt | first cut | 1.0103 | 1.0713 | 1.0715 | 47, 976 |
| slow_cold | first cut | 1.0062 | 1.0621 | 1.0623 | 51, 972 |
| fast_hot | first cut | 1.0156 | 1.0829 | 1.0819 | 43, 981 |
| tt | halved | 1.0048 | 1.0572 | 1.0577 | 53, 970 |
| slow_cold | halved | 1.0029 | 1.0507 | 1.0508 | 56, 967 |
| fast_hot | halved | 1.0074 | 1.0652 | 1.0646 | 50, 973 |

The estimate holds within 0.001 at every corner. The first cut's 7.2 % at
tt was 6.0 % of static parasitic and 1.0 % of sampled gain.

## 4 Sampler

The sampler was the only contributor that the schematic can cut. Its width
was swept at tt for the parasitic and at slow_cold for the sampler row
(`signoff sim signoff/cassar.toml sampler --corner slow_cold`, schematic),
with the top plate on the drain in every case but the first.

| NMOS/PMOS width | Sampler at tt | Sampled gain at tt | Code gain estimate at tt | SFDR slow_cold | SNDR slow_cold |
|---|---|---|---|---|---|
| 16/32 um, first cut | 26.4 fF | 1.0103 | 1.0713 | 73.1 dB | 70.9 dB |
| 16/32 um | 25.2 fF | 1.0103 | 1.0706 | 73.1 dB | 70.8 dB |
| 12/24 um | 19.1 fF | 1.0075 | 1.0639 | 73.9 dB | 71.0 dB |
| 8/16 um | 12.9 fF | 1.0048 | 1.0572 | 71.8 dB | 68.8 dB |
| 4/8 um | 6.8 fF | 1.0022 | 1.0506 | 66.3 dB | 63.5 dB |

Putting the top plate on the drain moves it to the four inner diffusions of
an even finger count, and saves about 1 fF at no cost. The halved sampler
keeps 9.8 dB above the 62 dB row and 5.8 dB above the 66 dB distortion
budget at slow_cold, while the quarter width sits at that budget. At tt and
fast_hot the halved sampler reads an SFDR of 76.4 and 70.4 dB against 71.3
and 64.9 dB for the first cut, since less channel charge also means less
signal-dependent charge. Its Ron peaks at 5.45 kOhm at slow_cold, a time
constant of about 11 ns with the 1 kOhm source and the array. The drivers do not see the
sampler during conversion, and the driver bench returns the group to VCM
with either sampler. The halved sampler with the drain on the top plate is
taken into circuit/sampler.spice, and the planted sampler fault still reads
33.8 dB at slow_cold.

## 5 Open

The parasitic stays above its budget: 84 fF a side at the sampling instant
and 90 fF with the comparator at integration. The 60 fF of wire estimates
are now most of it, and only the drawn array and top level can replace them
with extracted values. The comparator's 11 to 18 fF is frozen. At fast_hot
the ±433.5 LSB levels read codes 50 and 973, 50 codes from each end.
