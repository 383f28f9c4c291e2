# d_cosim library path lost in command-bench decks

## Symptom

In the converter trim deck EN never rose and every decision timed out. The
log held "d_cosim failed to load simulation binary $ROOT/build/cosim/...".

## Cause

circuit/sar.spice names the SAR control's library through $ROOT. The
sign-off tool fills $ROOT in the decks it runs and in the files it inlines,
but a command bench writes its own decks, and ngspice reads included files
itself, so the field stayed unfilled.

## Fix

The convert bench writes copies of circuit/cassar.spice and circuit/sar.spice
with $ROOT filled into its run folder and includes those. The deck runner
now also fails on ngspice's "failed to load" and "cannot open" lines.
