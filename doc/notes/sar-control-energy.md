# SAR control redrawn for energy

## 1 Design

The first routed SAR control stored each decision three times (UP, DN and
the result bit), so 34 of its 36 flops were clocked at every fall of READY,
11 times a conversion, through a tree of nine sg13g2_buf_1 and a clock
inverter a flop. OpenSTA read 4.03 uW, 40 pJ a conversion. The control in
rtl/cassar_sar.sv keeps its pins and their behaviour and stores each
decision once.

| Part | Elements | Clocked |
|---|---|---|
| decision storage | 10 sg13g2_dlhq_1 latches, one a decision | each opens while its decision is pending and closes at the READY fall that ends it |
| sequence | 4 toggle flops holding a Gray-coded position of 12 states | a flop only at its own changes, 12 flop edges a conversion in all |
| run | 1 flop | once a conversion, at the first READY rise |
| armed | 1 flop | at every fall of CLK |

The position counts the stored decisions (0 to 10) and has one state more
that ends the conversion. Its code is the reflected Gray code with its four
middle codes removed, so every READY fall and the return to the start each
change one bit. Each bit is a flop whose clock is READY gated by a NAND
with that bit's next change, decoded from the position. The position
changes only just after READY falls, so the gate's enable is steady while
READY is high and the gated clock has no runt.

UP, DN and DOUT are decoded from the latches and the position. A group is
moved while its decision is stored and run is high, in the direction of its
latch. DOUT holds the stored bits, a 1 at the pending bit and 0 after it.
The latch of a decision is open while that decision is pending, so its
output has followed DEC before the READY fall that moves the plates, and
the plates never see the latch change.

run rises with the first READY of a conversion and is cleared while CLK is
high. Moves require run, so no plate leaves VCM in the track phase. The
position is cleared from the sampling instant until run rises, and is not
cleared with CLK, because it marks the pending bit of a conversion that CLK
ends through the track phase. A READY fall that comes after CLK has risen
still reaches a sequence flop, whose data is its own state while run is
low, so the code that DONE announced stays as it is.

With BITS = 12 the same file gives the 12-bit control: 14 states, and the
three top decisions move seven segments decoded so that their final state
is a thermometer code (tests/logic/cassar_sar12_tb.sv checks every path of
D1 to D3). Only the 10-bit control is built and signed off.

## 2 Energy

The routed control holds 152 cells (1707 um2): 6 flops, 10 latches, 5
buffers that repair_design adds for the Liberty fanout limit of 8, one
hold buffer, a tie cell and logic. The power bench at tt (`signoff sim
signoff/cassar.toml power --corner tt`, schematic with the extracted
comparator, routed netlist replayed in Icarus, OpenSTA with every net's
activity from the VCD) read the figures below over its window of three
conversions.

| Part | Power |
|---|---|
| 4 sequence flops | 0.134 uW |
| run and armed flops | 0.024 uW |
| 10 latches | 0.099 uW |
| logic, buffers and wires | 0.339 uW |
| routed SAR control | 0.596 uW, 6.0 pJ a conversion |

OpenSTA adds each flop's and latch's clock-pin internal-power group that
has no condition on top of the conditional groups, so these figures are an
upper bound (note "Gate-level power: clock activity taken from the timing
clock"). The same netlist at transistor level on the same edges draws
0.580 uW, 5.80 pJ a conversion (note "Routed SAR control power at
transistor level"), within 3 % of OpenSTA's reading, and misses the plan's
budget of 4 pJ, which stands in signoff/pending. The netlist of the CI run
of 2026-12-26, 148 cells from the same logic, reads 0.589 uW by OpenSTA and
0.550 uW at transistor level.
