# Gate-level power: clock activity taken from the timing clock

## 1 Failure

The first power session of the routed SAR control read the VCD of its
gate-level run, annotated all 1007 pins and still reported 58 uW, most of
it internal power of the flops and the READY tree. OpenSTA warned that the
VCD period of READY, 902 ns, differed from the 50 ns of the timing
constraints.

## 2 Cause

OpenSTA takes the activity of a clock net from the period of its clock
(two transitions a period) and not from the VCD. The timing constraints
give READY a period of 50 ns on purpose, so the power session clocked every
flop at 20 MHz instead of the 1.1 MHz mean rate of the conversions.

## 3 Fix

The power session does not read the timing constraints. It defines READY
and CLK with the mean period and high time of their recorded edges inside
the power window (909 ns and 6 ns for READY, 10 us and 3 us for CLK at tt).
The logic then read 4.46 uW with that clock tree of sg13g2_buf_4.

## 4 Gated clocks

The redrawn SAR control clocks each sequence flop from READY gated by the
bit's next change. With READY defined as a clock, OpenSTA propagated its
period through the NAND gates and gave all four flops READY's rate, though
each toggles only two to six times a conversion: the logic read 0.674 uW.
The power session now defines only a virtual clock, which report_power
needs, and every net, READY and CLK included, takes its activity from the
VCD. The same routed netlist and VCD then read 0.596 uW.
