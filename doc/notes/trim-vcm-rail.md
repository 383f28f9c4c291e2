# Trim deck stopped at the VCM node

## Symptom

About one comparator trim run in four stopped with "Timestep too small ...
trouble with node vcm", at random points of the run.

## Cause

In the comparator trim deck the VCM node had no capacitance to ground. It
sat between the 1 kOhm source and the two 1.6 pF array capacitors, whose
other plates carry the inputs and the comparator's kickback, so the node was
driven only through capacitors and the stiff series nodes of the kit's MIM
model.

## Fix

The deck gives the VCM rail the same 100 fF wire load as the top level, and
the input sources hang from the ideal VCM source through their own 1 kOhm,
as a front end would drive them, instead of from the loaded rail. The wire
load alone still left some runs stopping at that node.
