# 12-bit convert deck stopped at power-up

## 1 Failure

In the first CI run with the 12-bit configuration, the convert12 level
deck at fast_hot with mismatch seed 1 stopped on a too-small timestep
15.3 ns into the run, in the first deck and in both retries at reltol 5e-5
and 3e-5 (trouble with the nodes vdda#branch and binn#branch), so
dc_linearity12 had no value for that run. The trim session and the level
decks of the other five runs passed the same start-up.

## 2 Cause

The level deck applied its first level, -0.72 V differential, from time
zero, so VINN stood at 0.96 V while VDDA was still ramping from 0 V over
200 ns. The bootstrapped sampler's isolated p-well, its bootstrap latch
and the switch connected to the input are all undefined with the supply
near 0 V, and Newton failed there at fast_hot. The trim session and the
sine decks hold both inputs near VCM during the ramp, and a copy of the
failing deck whose differential input starts at 0 V and ramps to -0.72 V
by 1 us ran through the start-up (2 us by hand on the run's own netlist).

## 3 Fix

benches/convert12.tpl holds the differential input at 0 V at time zero and
brings it to the first level by 1 us, 3 us before the first sampling
instant. The sampler's behaviour with an input driven before its supply is
up is not characterised; its start-up bench (note "12-bit sampler") ramps
the inputs with the supplies.
