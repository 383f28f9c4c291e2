# SAR control: sequence re-encoded by synthesis

## 1 Failure

The first synthesis of the redrawn control gave 14 flops where 6 were
written. The 4-bit position had become 12 flops, one a state, each clocked
at every READY fall.

## 2 Cause

Yosys's FSM pass found the position register, whose next state depends only
on itself, and encoded it one-hot. The Gray code that keeps every READY
fall to one changed bit was lost, and with it the reason for four flops.

## 3 Fix

An fsm_encoding "none" attribute on the register kept the code. When each
bit later became a toggle flop with a gated clock of its own, Verilator
refused one vector driven from four always blocks (MULTIDRIVEN), so each
bit now lives in its own generate block and the vector is assembled from
them. Yosys finds no FSM in that form, and the attribute went.

## 4 Coverage

The routed netlist holds 6 sg13g2_dfrbpq_1 and 10 sg13g2_dlhq_1, named
after the RTL (sequence_bit[0].state to sequence_bit[3].state, run, armed,
decision[1] to decision[10]). The d_cosim library builds with Verilator's
warnings as errors.
