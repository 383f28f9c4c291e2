# Decision latch too weak for its drawn wiring

## 1 Symptom

Once every converter bench simulated the extracted comparator, two runs
showed DEC that did not follow the decision.

| Run | What was seen |
|---|---|
| convert bench at tt, mismatch seed 2 | D1 read high at code 32 for every trim input, and for a P input 50 mV below and 25 mV above the N input in a deck of its own |
| comparator bench at ff, 1.08 V, 70 C (`make crossings`, crossing ff_hot_low) | DEC kept its starting level for both +0.5 and -0.5 LSB, and rose for 0.1 ns before falling back |
| convert bench at tt, seed 1 | DEC read between 0.83 and 1.14 V 1 ns before READY fell, still on its way up |

## 2 Cause

The NOR latch that turns the raw outputs into DEC was drawn at minimum size
(0.15 um NMOS, 0.3 um series PMOS), sized against estimated wire loads of
0.5 fF on q and qb. The extracted layout gives q 13.6 fF and qb 18.2 fF,
with 1.7 fF from OUTN to q and 1.6 fF from OUTP to qb. A raw output stays
high only until the ready detector has clocked the comparator back into
reset, a few ns at ff, and the latch could not flip inside that pulse.

## 3 Fix

The latch devices are now 0.5 um NMOS and 1 um series PMOS. The extracted
netlist of the ff_hot_low run, with only those eight widths changed, gave
DEC 1.08 V for +0.5 LSB and 0 V for -0.5 LSB at READY's fall. The layout
script draws the new widths, and the kit's DRC and LVS pass on the redrawn
cell (`signoff run signoff/comparator.toml`).

## 4 The reset race

At fast_hot the comparator bench still fails on its negative input, with
the resized latch and also with the raw-output inverters doubled. The
waveforms show why. Node xb regenerates slowly at 0.5 LSB and OUTN has
reached only 0.7 V when the ready detector's input inverter trips. READY
rises at once, and the clock request then takes CLKC low about 0.2 ns
later, so the comparator is back in reset while q has fallen only to
0.47 V. The latch then returns to its old state and DEC stays high. The
same race stopped the production trim of the converter at fast_hot with
mismatch seed 2: after its third decision DEC read high for every input.

The comparator must not be reset before DEC has settled. The clock request
in the ready detector acted on READY's rising edge with no delay, while only
READY's falling edge was held back. It now follows the held ready (rdd)
alone, so the comparator stays in evaluation for the hold chain's delay
after READY rises. With that change and the resized latch, the comparator
bench on the extracted comparator gives DEC right for both signs at every
corner, with DEC settled this long before READY falls:

| Corner | +0.5 LSB | -0.5 LSB | Cycle |
|---|---|---|---|
| tt | 1.48 ns | 1.24 ns | 120 ns |
| slow_cold | 2.49 ns | 2.13 ns | 225 ns |
| fast_hot | 1.06 ns | 0.84 ns | 70 ns |
| ff, 1.08 V, 70 C (crossing ff_hot_low) | 1.52 ns | 1.28 ns | 97 ns |

Runs: `signoff sim signoff/cassar.toml comparator --corner C` and the same
bench on the crossings configuration.

The margin at fast_hot was too small for a converter that stores DEC on
READY's fall, and the hold was lengthened afterwards (note "Ready detector:
DEC setup too short at fast_hot").
