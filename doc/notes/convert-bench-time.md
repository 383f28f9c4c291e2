# Convert bench past its time-out

## 1 Symptom

In the first CI run the six convert runs (three corners, two seeds) had not
finished their production trim after 13 minutes, with 5 of about 26 trim
decks done each, and the slowest were heading for 70 minutes a run.

## 2 Cause

Each vote of the trim was a deck of its own: a whole-converter transient of
3.1 us with supply ramp, reset and three D1 conversions of 0.6 us. One such
deck took 142 CPU-s at tt (4,803 accepted and 1,965 rejected timepoints,
27,160 iterations, 88 % of the time in device evaluation), so a vote cost
about 47 CPU-s a decision and a trim of 26 votes about an hour. Most of a
conversion window went to D2 to D4, which the trim never reads.

## 3 Fix

The trim now drives one interactive ngspice session a run (scripts/trim.py,
class Session). The circuit, its state and its mismatch draw load once, the
trim and offset sources are altered early in each track phase, and a vote
ends as soon as two of its three decisions agree. The session keeps the
product's 3 us track phase, so the 128-unit groups return to VCM as in
operation, and ends each conversion 40 ns after D1. That window comes from
one calibration conversion at the run's corner, because D1 falls 189 ns
after sampling at tt and much later at slow_cold.

A pulse source altered in a stopped transient was tried first, to end each
conversion at READY. ngspice took the new edges without breakpoints and
stepped across them, so the clock stays a fixed pulse.

## 4 Result

A run of `signoff sim signoff/cassar.toml convert --corner tt` (schematic,
two seeds side by side, other work on the machine) took 28 minutes a seed.
The trim took 46 and 47 decisions and 19 minutes, at about 950 accepted
timepoints and 17 to 24 CPU-s a decision. One session stopped once on a
too-small timestep and was restarted at reltol 5e-5. The eight level decks
took 7 minutes, four at a time. The trim found codes 35 and 38 from
untrimmed offsets of 1.5 and 4.1 mV, with residuals of -0.24 and 0.24 mV,
and the levels lay within 0.42 and 0.69 LSB of their best-fit line.

The same run with the static trim bank (a copy of the configuration with
the bench's time-out raised to 20 minutes, the machine loaded by other
runs) took 32 minutes a seed, 17 of them for 51 and 49 decisions. It found
codes 34 and 37 from untrimmed offsets of 1.9 and 4.5 mV, with residuals of
0.08 and 0.40 mV, and the levels again lay within 0.42 and 0.69 LSB of
their best-fit line.

The bench cannot finish in CI yet. A whole CI job pinned to two cores,
where the tool runs two benches at a time, took 95.5 minutes with the six
convert runs cut at 10 minutes, and its sine bench ran past its own
time-out. The convert bench is now cut at 6 minutes in CI, and the row
dc_linearity stays pending until a conversion costs less.

## 5 In CI

Three changes brought the bench into CI. The comparator's trim bank was
redrawn as one wide gate a weight, so the extracted cell holds 77 MOS
instead of 207 and every timepoint of the converter is about a quarter
cheaper (note "Comparator trim bank redrawn for simulation time and trim
range"). The converter's trim measures the untrimmed offset, which it only
reports, with one decision a bisection step, and starts the bisections of
codes c and c+1 over +-1.6 mV instead of +-5.12 mV, falling back to the
full span only when the offset lies beyond it. The search and the offsets
at c and c+1 keep their votes of three. A trim then takes 33 to 35
decisions instead of 47 to 51. The eight levels run in one deck in an
order that alternates between the ends of the range, so the converter
starts up once.

The first run with these changes, at slow_cold with both seeds side by side
(`signoff sim signoff/cassar.toml convert --corner slow_cold` under
/usr/bin/time), took 917 CPU-s and 7.7 minutes of wall time: about 3
minutes for the trim of a seed and 4.5 minutes for its eight levels. The
bench now has 15 minutes (30 with the configuration's patience).

With 3 to 4 mV of untrimmed offset the single decisions read the untrimmed
offset up to about 0.8 mV away from a voted reading (-1.5 mV at fast_hot
seed 2 of the landed cell, where a voted trim of an earlier run had read
-2.3 mV), and the range that the trim estimates from it moves by the same
share. The trim range itself comes from the 64-code scan of the trimchar
bench.
