# Timing deck expression

## 1 Failure

The timing deck of full scale followed by near-edge levels stopped before
its first timepoint with "Formula() error" on the line that sets the
full-scale level, and the bench failed.

## 2 Cause

ngspice 45 misreads a unary minus behind the colon of a conditional
expression (`deck == 0 ? full : -full`), reporting a wrongly determined
negation.

## 3 Fix

The sign is taken out of the conditional, `(deck == 0 ? 1 : -1)*full`. The
deck then ran at slow_cold and read full-scale codes of 1014 and 9.
