# Sampler bench operating point

## 1 Failure

The sampler bench's operating point failed the direct Newton iteration,
dynamic and true gmin stepping and source stepping, and converged only
through ngspice's transient operating point. Its figures then came from a
start whose floating nodes had no defined value.

## 2 Cause

The clock source started low, so both samplers were open at time zero and
each top plate floated between its array and the comparator's gates. The
comparator, held in reset, has both raw outputs low, so its decision latch
holds either state and gives the iteration a second solution to wander to.

## 3 Fix

The clock now starts high and falls at the first sampling instant, 3 us in,
as before, so the operating point finds the top plates on the inputs. A
nodeset on the decision latch (q low) picks one of its two states. The
operating point then converges in the direct iteration. At slow_cold the
bench read an SFDR of 71.2 dB and an SNDR of 67.6 dB (`signoff sim
signoff/cassar.toml sampler --corner slow_cold`, schematic with the
extracted comparator), where the start from the transient operating point
had read 71.8 and 68.8 dB. The samples spread over the same range, so the
difference lies in the start, which no longer depends on the fallback.
