# Line fit offset of 12-bit codes

## 1 Failure

The first convert12 runs at slow_cold printed fit_offset_lsb = 1485.8 and
1485.2, where a trimmed converter should read a fraction of an LSB.
fit_error_lsb and fit_gain were right.

## 2 Cause

scripts/measure.tcl linefit gives the offset of the best-fit line against
the ideal code, the level plus 511.5, which holds for 10-bit codes only.
For 12-bit codes the ideal midscale is 2047.5.

## 3 Fix

linefit takes -bits 10 or 12 (10 when absent) and uses 2^(bits-1) - 0.5,
and the convert bench passes its own width. The same levels of seed 1 then
read 0.242 LSB, 0.094 mV, against a converter trim residual of +0.1 mV.
tests/test_measure.tcl checks the 12-bit offset and refuses another width.
