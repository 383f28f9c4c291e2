# Comparator: one-sided kick compressed the trim range

## 1 Failure

With all kicked units on one side (fp above code 32, fn below), units of 0.5 x 0.13 µm gave a step of 0.64 mV near code 32 but only ±13.9 mV at codes 0 and 63. The local step fell to 0.29 mV a code near the ends.

## 2 Cause

A trip point of 20 mV needs the kicked node to be lifted by about 0.45 V, since the integration gain is about 23. Above VDDA plus the PMOS threshold the reset PMOS of that node conducts backwards and clamps the lift, and the drain junction starts to conduct.

## 3 Fix

The kick is split between the sides. Each enabled line lifts its own node, and its inverse pulls the other node down through an equal set of units, so each node moves about half as far. Units of 0.23 x 0.13 µm give -21.0 mV to +20.3 mV at codes 0 and 63, and the trimchar bench reads 0.648 mV a code at tt. A one-off bisection scan of all 64 codes at tt (outside the benches) is monotonic, with steps from 0.645 mV to 0.738 mV (the largest at the carries into bit 4).

## 4 Corners

The kick charge follows the gate overdrive of the units and the integration gain follows the pair current, so the step moves with the corner. The trimchar bench reads 0.37 mV a code and ±12 mV of range at slow_cold, and 1.18 mV a code and about ±39 mV at fast_hot. The slow_cold range covers three sigma of the untrimmed offset, and the fast_hot step leaves up to 0.6 mV of residual before noise. Both are trimmed in the deck where the trim acts, at that corner.
