# Comparator: offset from the trim control lines

## 1 Failure

The first trim bank switched MOS capacitors onto the integrating nodes with static control lines. Bits 4 to 0 loaded fp through inverted control lines, bit 5 loaded fn straight from its pin, and idle dummies balanced the device count. At code 32 the comparator showed a systematic trip point of -1.28 mV at tt with no mismatch, so it read a -0.78 mV input as positive.

## 2 Cause

The inverters that drive the control lines of fp are weak, and the falling integrating node kicks them through the overlap capacitance of 31 units. The dipping line partly turns the idle units on, which adds capacitance to fp alone. With every control line tied to VDDA in a test copy the trip point returned to 0.001 mV.

## 3 Fix

Every control line of the bank is now driven by an inverter of the same size on both sides, so the kick is the same on fp and fn. The bank that replaced this one (see the note on the trim range) keeps that rule for its kick lines (see "Comparator: static trim capacitance too weak for the range").
