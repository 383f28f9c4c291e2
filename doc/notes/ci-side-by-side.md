# Convert runs past their time-outs with three configurations side by side

## 1 Symptom

The first whole `.ci/run` with signoff/cassar12.toml, on a clean clone on
eight cores, ended after 48.1 minutes with SIGNOFF FAIL on signoff/cassar.toml:
three of the six 10-bit convert runs had not finished within their
time-out of 30 minutes, so dc_linearity and
model_agreement read no value for them. The same run also lost one
convert12 deck at power-up (note "12-bit convert deck stopped at
power-up").

## 2 Cause

`make test` started the three configurations side by side, and each
`signoff run` ran as many benches at a time as the machine has cores. The
sine12 bench runs its four decks at a time inside one bench, so 17 to 23
ngspice processes shared the eight cores (one-minute load 17 to 23), and
each convert run got about 40 % of a core. A 10-bit convert run takes about
11 CPU-min, so it needed more than 27 minutes of wall time.

## 3 Fix

With four cores or more, each configuration now runs with `-j` set to half
the cores, so the two converter configurations take four benches each
(Makefile, test-signoff), and convert12 has 30 minutes (60 with patience).
The next run on the same machine held the load at 9.6 in the median and
12.6 at most, every convert run finished, and the job took 40.4 minutes
(README, run time).
