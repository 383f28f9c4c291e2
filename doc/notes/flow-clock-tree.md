# SAR control: clock trees that no load needed

## 1 Failure

With the redrawn control the stock flow built a tree of three sg13g2_buf_1
on each of five clock nets (CLK, READY and three inverted or gated copies),
added five delay buffers on CLK and dummy loads to balance them, and cloned
a clock inverter next to every flop. No net had more than five sinks, all
within a few tens of microns. Every buffer on READY toggles 22 times a
conversion.

## 2 Cause

The clock tree step builds at least one level of buffers on every clock net
and balances the trees against each other, whatever the fanout. Its first
command (repair_clock_inverters) also gives each register a copy of a
shared clock inverter.

## 3 Fix

flow/cts_off.tcl, the flow's PRE_CTS_TCL, deletes the clocks before the
step, so it finds no clock net and inserts nothing. flow/cts_on.tcl, its
POST_CTS_TCL, reads the constraints again and propagates the clocks, so
every later step, the routing repairs and the final timing see them as
before. DONT_BUFFER_PORTS is set as well, since every port meets one kit
cell beside the block.

## 4 Coverage

The routed netlist holds no clkbuf, delaybuf or clkload instance and 152
cells against 166 with the trees. The flow bench times the routed netlist
with propagated clocks at both corners.
