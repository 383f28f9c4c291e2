# Too-small timestep at coincident source breakpoints

## Symptom

The comparator trim deck stopped with 'Timestep too small' at exactly the
time of the enable edge, reported on the VDDD branch.

## Cause

The trrandom noise source steps every 50 ns from time zero, and the enable
PWL and the supply ramp had breakpoints on the same 50 ns grid. Two
breakpoints at one instant with a step into a kit buffer left ngspice unable
to take the step.

## Fix

The noise source starts 25 ns late, so its steps never fall on an edge of
the other sources. The converter trim deck starts its draws in the middle of
a track phase for the same reason.
