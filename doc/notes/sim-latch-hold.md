# Latch held at its balance point by a long time step

## Symptom

The comparator trim deck gave no decision at all. CLKC stayed high for
microseconds with both latch nodes near 0.7 V and both raw outputs low, at an
input of a few tens of uV. The same comparator resolved a 2 uV input in its
own bench.

## Cause

The trim deck ran with a step ceiling of 5 ns and the converter decks with a
free step. The regeneration of the StrongARM latch has a time constant of
about 100 ps. With a step many times longer, trapezoidal and Gear integration
both damp the growing mode, so a latch sitting at its balance point stays
there. ngspice devices carry no noise in transient, so nothing else tips it.
A free step also stopped several converter decks with a too-small timestep
at the first comparator edges.

## Fix

The comparator trim deck runs with a 0.5 ns ceiling. The converter decks
that must resolve residues of tens of uV (timing and the converter trim) run
Gear with reltol 1e-4, which passed residues of 0.05 LSB at slow_cold. The
sine deck runs trapezoidal with a 5 ns ceiling. A decision that still hangs
is ended by the SAR control at the window end, which costs at most 1 LSB.

The comparator trim session (trim bench, tt, ten seeds) was run once with a
2 ns ceiling in place of 0.5 ns. It saved a sixth of the CPU time but gave 2
to 10 timed-out decisions a seed and one stopped session, against none with
0.5 ns, so the ceiling stays.
