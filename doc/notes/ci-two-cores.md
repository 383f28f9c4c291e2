# Sine bench past its time-out on two cores

## 1 Symptom

A whole `.ci/run` in a fresh clone, pinned with `taskset -c 0,1` while a
second clone ran on the other six cores, ended after 95.5 minutes with
SIGNOFF FAIL. The sine bench had not finished within its 60 minutes, so
the met row sine_tt read no value.

## 2 Cause

On two cores the sign-off tool runs two benches at a time. The sine bench
runs its 32 single-conversion decks four at a time, so they shared the two
cores with the other slot, which spent 60 CPU-min on six convert runs that
cannot finish in CI and time out anyway.

## 3 Fix

The sine bench has 45 minutes (90 with the configuration's patience) and
the convert bench is cut at 3 minutes (6 with patience). The job has not
been timed on two cores since then. On all 8 cores it passed in 23.7
minutes. The lasting fix is a cheaper conversion, which the simulation
budget note follows.

## 4 Timed again

After the drivers lost their decode and the decks were cut to end before
the next track phase, the whole job was timed pinned to two cores
(`taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME, the
other six cores running hand simulations): it passed in 66.7 minutes and
114 CPU-min, with the convert bench cut at 2 minutes. The sine bench took
51.6 CPU-min of it. Command benches now run one worker a core that the
process may use, so on two cores the sine bench no longer shares them
four ways.
