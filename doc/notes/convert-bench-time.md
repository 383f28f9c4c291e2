# Convert bench past its time-out

## Symptom

In the CI run the six convert runs (three corners, two seeds) had not
finished their production trim after 13 minutes, with 5 of about 26 trim
decks done each, and the slowest were heading for 70 minutes a run. The
plan budgets 5 minutes of CPU for a convert run.

## Cause

Each trim decision set is a whole-converter transient of 3.1 us (supply ramp,
reset, three D1 conversions) under Gear with reltol 1e-4, which is about
35 s of CPU alone and two to four times that with the other benches on the
same cores. The bisections of the untrimmed offset and of codes c and c+1
take most of the decks.

## Fix

Not mended yet. The bench is held to its 5-minute budget (10 minutes with
the configuration's patience), so it times out in CI rather than holding
cores for an hour, and dc_linearity stays on the pending list. The next step
is to
take several D1 decisions at different input offsets in one deck, so that a
bisection step costs no new supply ramp and reset, and to shorten the
linearity decks the same way.
