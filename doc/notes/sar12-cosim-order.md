# 12-bit SAR control: d_cosim vectors out of order

## 1 Failure

The first run of tests/cosim/segments12.sp, which drives the 12-bit SAR
control through d_cosim on every path of D1 to D3, failed 47 of its 56
checks. The codes at the end of each conversion were right, but the
segment outputs were wrong from the first decision on: a D1 of 1 raised
four segments on the UP outputs instead of the DN outputs, and a D1 of 0
showed three segments on DN.

## 2 Cause

The 12-bit wrapper has four output vectors, because d_cosim's shim reaches
no more than 32 bits a vector: dout (14 bits), gates (30), moves (15) and
steer (30), declared in that order. vlnggen does not keep the order of
declaration. It lists the vectors of up to 16 bits first and the wider ones
after them (build/cosim12/_obj_dir/outputs.h: dout, moves, gates, steer),
and d_cosim ties the nodes of the bracket list to the bits in that order.
The 10-bit wrapper's two vectors, dout and gates, are both 32-bit words,
so its order of declaration happened to be vlnggen's.

## 3 Fix

rtl/cassar_sar12_cosim.sv declares the vectors in vlnggen's order (dout,
moves, gates, steer) and says why, and circuit/sar12.tcl types out the node
list in the same order. The deck now passes all 56 checks (`make
test-cosim`, 287 checks with the 10-bit decks).

## 4 Latch warning of the segment decoder

Before that, the first `make cosim12` stopped in Verilator with two LATCH
warnings: the segment decoder's loop variables remaining and pick kept a
value from one evaluation to the next on paths where the loop did not run,
so Verilator inferred latches. Both now get a value at the top of the
block. The 10-bit control has no segment decoder and its logic did not
change, but Yosys and ABC mapped it to 148 cells instead of 152 (note "SAR
control through the OpenROAD flow", section 5).
