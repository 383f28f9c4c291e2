# Comparator of the 12-bit variant

## 1 Design

cassar12_comparator (circuit/comparator12.spice) is the StrongARM of the
10-bit cell with its integrating nodes about six times larger, so that its
.noise estimate falls from about 200 µV to 78 µV rms at tt. The pins, the
raw outputs, the decision latch and the structure of the trim bank are
those of cassar_comparator. The bank is scaled with the node, so the trim
range in mV stays about as it was. The cell is not drawn yet, and its
schematic carries wire loads estimated from the extraction of the drawn
10-bit cell.

The devices that differ from the 10-bit cell are listed below.

| Device | 10-bit cell | 12-bit cell | Reason |
|---|---|---|---|
| xinp, xinn | 8/0.5 µm, 4 fingers | 32/0.5 µm, 16 fingers | halves flicker and mismatch, gm/I 26 at the noise bias |
| xtail | 0.15/1 µm | 0.3/1 µm | twice the current for the larger node, 12.9 ns of integration at tt |
| xcip, xcin | 2.3 x 2.3 µm | 8.5 x 8.5 µm (110 fF) | node capacitance |
| xlnp, xlnn | 1/0.13 µm | 2/1 µm | latch noise in the .noise estimate (section 4.2) |
| xrfp, xrfn | 0.5/0.13 µm | 1/0.13 µm | recharges the larger node within the 25 ns reset of the trim session |
| trim unit | one 0.15/0.45 µm gate | one 0.8/0.45 µm finger, weight k of 2^k fingers | scaled with the node |
| trim line inverters | 0.15 µm for every bit | 0.05 µm a unit, at least 0.15 µm (1.6 µm for bit 5) | line bounce (section 4.3) |
| wire loads | none, the cell is extracted | fp and fn 20 fF, xa and xb 12.6 fF, q 13.6 fF, qb 18.2 fF | estimates after the drawn 10-bit cell |

An AC run by hand on the cell at tt, with fp held at 0.9 V in evaluation,
gives 327 fF on fp at code 32. Of that, the MIM holds 110 fF and the wire
estimate 20 fF, and the rest is the bank and the devices on the node.

## 2 Results

### 2.1 Noise

The cmpnoise12 bench measures the noise as benches/cmpnoise.sp
does for the 10-bit cell (1 kΩ source resistors, .noise at the evaluation
operating point, box-car weighting over the integration time). Its
transient runs to 34 ns instead of 20 ns, because the integration lasts
19 ns at slow_cold. Every figure below is a .noise estimate on the
schematic with its wire loads, at code 32 and without mismatch.

| Corner | Integration time | Input-referred noise |
|---|---|---|
| tt | 12.91 ns | 77.9 µV rms |
| slow_cold | 18.72 ns | 67.6 µV rms |
| fast_hot | 9.92 ns | 92.3 µV rms |

The 90 µV target holds at tt. At fast_hot the estimate is 2.3 µV above
it, where the budget does not apply.

A by-hand rerun of the tt deck with per-device noise (ptspersum) gives the
contributions below, weighted as in the bench.

| Source | Each, µV rms | Flicker alone, µV rms |
|---|---|---|
| xinp, xinn | 38.5 | 11.1 |
| xlnp, xlnn | 29.0 | 15.8 |
| rinp, rinn (bench) | 25.4 | |

Together these make 77.0 of the 77.9 µV rms. The tail, the reset devices
and the latch PMOS add less than 1 µV each. The trim bank and the output
stages were not broken down.

### 2.2 Trim bank

The trimchar12 bench is trimchar.sp with a 50 ns evaluation instead of
30 ns, so that a decision near the trip point at slow_cold has time to
finish. It bisects the trip point of all 64 codes on the schematic without
mismatch. Its figures are given below in mV.

| Corner | Code 32 | Step at 32 | Range down (code 0) | Range up (code 63) | Smallest step | Largest step | Monotonic |
|---|---|---|---|---|---|---|---|
| tt | -0.004 | 0.789 | 26.03 (-26.04) | 25.17 (+25.16) | 0.777 | 0.871 | yes |
| slow_cold | +0.004 | 0.641 | 21.06 (-21.05) | 20.36 (+20.36) | 0.637 | 0.699 | yes |
| fast_hot | -0.004 | 0.961 | 31.88 (-31.89) | 30.81 (+30.81) | 0.941 | 1.074 | yes |

No search reached the edge of its window, and no code needed the search
over the whole window. The largest step, 1.07 mV at fast_hot, leaves at
most 0.54 mV of residual before noise. The 10-bit bank reached -27.04 to
+26.14 mV at tt on its schematic (note on the static trim bank).

### 2.3 Production trim

The trim12 bench runs benches/trim_bench.py with `--alone --cell
cassar12_comparator --noise-deck benches/cmpnoise12.sp`, which is the trim
of signoff/comparator.toml on the 12-bit cell and its own noise deck. The
table below gives its figures at tt for mismatch seeds 1 to 10, on the
schematic.

| Seed | Noise estimate | Untrimmed offset | Code | Residual | Choosing reading | Decisions |
|---|---|---|---|---|---|---|
| 1 | 78.2 µV | +1.75 mV | 34 | +0.111 ± 0.026 mV | +0.12 mV | 71 |
| 2 | 78.7 µV | -0.75 mV | 31 | +0.008 ± 0.027 mV | +0.04 mV | 57 |
| 3 | 77.9 µV | -0.55 mV | 31 | +0.112 ± 0.027 mV | +0.20 mV | 58 |
| 4 | 78.1 µV | +0.65 mV | 33 | -0.164 ± 0.027 mV | -0.12 mV | 57 |
| 5 | 78.8 µV | +1.75 mV | 34 | +0.260 ± 0.026 mV | +0.20 mV | 69 |
| 6 | 77.9 µV | -1.15 mV | 31 | -0.310 ± 0.027 mV | -0.36 mV | 69 |
| 7 | 78.5 µV | -0.85 mV | 31 | -0.164 ± 0.029 mV | -0.12 mV | 71 |
| 8 | 78.1 µV | -0.55 mV | 31 | +0.102 ± 0.028 mV | +0.04 mV | 61 |
| 9 | 78.9 µV | -1.85 mV | 30 | -0.240 ± 0.027 mV | -0.12 mV | 70 |
| 10 | 78.2 µV | -1.15 mV | 30 | +0.395 ± 0.027 mV | +0.44 mV | 70 |

The untrimmed offsets lie between -1.85 and +1.75 mV, well inside the
range, and the residuals between -0.310 and +0.395 mV, with at least
0.40 mV of margin to the ±0.8 mV limit. No decision timed out and no
session was retried. The untrimmed offset is smaller than the 10-bit
cell's (-4.35 to +2.25 mV over seeds 1 to 10, extracted) because the
input pair has four times the area.

### 2.4 Decision time, cycle and energy

The comparator12 bench is comparator.sp at ±0.1953 mV, half an LSB of 12
bits, with the ready detector cassar_readydet in closed loop, and a 1.2 µs
transient for three cycles at slow_cold. The table below gives its figures
on the schematic at code 32. The decision time is the worse sign, the
settle delay runs from READY falling to the next clock edge, and the energy
is one cycle's charge from each cell's own supply.

| Corner | Decision time | Settle delay | Decision cycle | First clock after enable | Comparator energy | Ready detector energy |
|---|---|---|---|---|---|---|
| tt | 21.47 ns | 122.5 ns | 149.8 ns | 192.5 ns | 656 fJ | 177 fJ |
| slow_cold | 29.39 ns | 229.0 ns | 267.1 ns | 306.7 ns | 585 fJ | 133 fJ |
| fast_hot | 19.81 ns | 72.5 ns | 96.9 ns | 117.5 ns | 866 fJ | 282 fJ |

Every run read DEC right for both signs. At slow_cold the twelfth decision
ends 306.7 + 11 x 267.1 + 29.4 = 3274 ns after the enable, and the cycle
of 267 ns lies well below the bound of about 450 ns. The settle delay is
the ready detector's own: the 10-bit schematic cell in the same loop gives
122.65 ns at tt (comparator bench of signoff/cassar.toml with
--schematic), with 8.1 ns of decision at half an LSB of 10 bits. Whether
that delay covers the array's settling to 1/4 LSB of 12 bits is measured
with the array, not here. The comparator draws about five times the energy
of the 10-bit cell, about 8 pJ a conversion at tt.

### 2.5 DEC setup at fast_hot

The dechold12 bench is dechold.sp with the 12-bit cell, half an LSB of 12
bits about the trip point, 6.6 pF on each input for the array and its
wiring, and ten bisection steps (0.031 mV) instead of eight. The table
below gives its figures at fast_hot on the schematic.

| Seed | Trip point | +0.5 LSB | -0.5 LSB | dec_settle_ns |
|---|---|---|---|---|
| none | -0.016 mV | 4.38 ns | 4.20 ns | 4.20 ns |
| 1 | +0.547 mV | 4.49 ns | 4.20 ns | 4.20 ns |
| 2 | +1.234 mV | 4.51 ns | 4.26 ns | 4.26 ns |
| 3 | -0.266 mV | 4.45 ns | 4.23 ns | 4.23 ns |
| 4 | +0.734 mV | 4.35 ns | 4.16 ns | 4.16 ns |
| 5 | -1.859 mV | 4.29 ns | 4.17 ns | 4.17 ns |

DEC settles at least 4.16 ns before READY falls, against the 2 ns of the
10-bit row dec_setup.

## 3 Open points

- The figures come from the schematic with estimated wire loads. The cell
  is not drawn, and the extracted node will differ from the 20 fF estimate.
- The trim session deck (benches/trim.tpl) loads the inputs with the 10-bit
  array's 1.62 pF, not the 6.47 pF of the 12-bit array, so the kickback in
  the production trim is larger than in the converter.
- The .noise estimate at fast_hot is 92.3 µV rms.
- The untrimmed offsets span less than ±2 mV, so a bank with half the range
  and half the step would still cover them. The bank kept the 10-bit range.

## 4 Failures met

### 4.1 The copied cell was far too noisy

The first cut, a renamed copy of the 10-bit cell, read 206.1 µV rms at tt
on the schematic without wire loads (cmpnoise12, integration 5.51 ns). An
integrating StrongARM's noise falls about as the square root of the node
capacitance, so the node had to grow about six times.

### 4.2 Latch noise did not scale with the node

An exploration copy with the node scaled about six times (MIM 5.6 µm,
bank unit 0.95 µm, input pair 16/0.5 µm, tail 0.3/1 µm, 20 fF of wire)
read 117.5 µV rms at tt, far above the target. The per-device
breakdown gave 66.4 µV rms to each latch NMOS, 58.5 µV of it flicker.

The .noise estimate holds the latch nodes high, so in its operating point
each latch NMOS carries the pair current into its integrating node. Its
current noise then adds to the pair's at the node and does not depend on
the node capacitance. At 1/0.13 µm that device has half the pair's gm
(129 against 255 µS at that operating point) on 0.13 µm² of gate, so its
flicker dominates.

The latch NMOS became 2/1 µm, with 15 times the gate area, and the input
pair 32/0.5 µm, which brings the latch's gm to a third of the pair's (113
against 310 µS). The estimate then read 82 µV rms with the same node, and
78 µV with the final MIM and bank.

### 4.3 Bit 5 line bounced and code 32 sat on code 31

With the scaled bank on the minimum line inverters of the 10-bit cell, a
bisection by hand at tt put codes 31, 32 and 33 at -0.535, -0.504 and
+0.535 mV. The comparator12 bench then read DEC high for the -0.1953 mV
input, and its measure of the falling DEC found nothing.

The 32-finger gate of bit 5 hangs on one minimum inverter, while the 31
fingers that face it on fn share five. The likely cause is that the
falling node pushes the channel charge of the wide gate into its line
through the weak driver, so the units load fp less than their count. The drivers are now sized at 0.05 µm
a unit and at least 0.15 µm. The same bisection then read -1.027, -0.004
and +1.027 mV.

### 4.4 The noise deck stopped before slow_cold integrated

The 20 ns transient of benches/cmpnoise.sp ends before the latch node
falls at slow_cold, where the integration lasts 18.7 ns after a clock edge
at 3.5 ns, and its measure found nothing. cmpnoise12.sp runs the transient
to 34 ns, the end of the evaluation.

## 5 Runs

Every bench figure of section 2 comes from the runs below, from the project's
root, on the schematic (`signoff/cassar12.toml` has no layouts). The
machine was shared with other work, with a 1-minute load average between
4 and 19 while they ran.

| Command | Figures | CPU |
|---|---|---|
| `signoff sim signoff/cassar12.toml cmpnoise12 --corner C` | 2.1 | about 2 s each |
| `signoff sim signoff/cassar12.toml trimchar12 --corner C` | 2.2 | 457, 474 and 498 s user at tt, slow_cold and fast_hot |
| `signoff sim signoff/cassar12.toml trim12 --corner tt --samples 10 -j 3` | 2.3 | 173 s user, 72 s wall |
| `signoff sim signoff/cassar12.toml comparator12 --corner C` | 2.4 | |
| `signoff sim signoff/cassar.toml comparator --corner tt --schematic` | 2.4, 10-bit settle delay | |
| `signoff sim signoff/cassar12.toml dechold12 --corner fast_hot --samples 5 -j 3`, and with no `--samples` | 2.5 | 104 s user for five seeds |

The noise breakdown, the node capacitance, the operating point and the
explorations of section 4 were run by hand with ngspice on copies of these
decks and of the cell, which are not kept in the tree.
