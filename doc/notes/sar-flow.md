# SAR control through the OpenROAD flow

## 1 Design

The SAR control (rtl/cassar_sar.sv) is synthesized by Yosys through its
slang front end and placed and routed by the stock OpenROAD flow scripts on
the ihp-sg13g2 platform, which run where they are installed ($FLOW_HOME).
`make flow` writes everything below build/flow and is part of `make all`.
The project holds only flow/config.mk, flow/constraint.sdc, the track and
global-routing scripts and the make rules.

Synthesis gives 6 sg13g2_dfrbpq_1 flops, 10 sg13g2_dlhq_1 latches and
their logic. The flow adds five buffers for the Liberty fanout limit of 8
(DEC and the position bits), one hold buffer and a tie cell, and no clock
tree or port buffer, so the routed block holds 152 cells of 1707 um2 (note
"SAR control redrawn for energy").

The floorplan and flow settings are listed below.

| Setting | Value | Reason |
|---|---|---|
| Die | 96 x 96 um | the core, inside the platform's 17.5 um ring margin |
| Core | 61 x 61 um, 50 % filled when routed | the smallest square that takes the platform's TopMetal1 and TopMetal2 straps (note "SAR control: core too small for the power straps") |
| Synthesis | ABC_AREA | timing has tens of nanoseconds to spare, and fewer gates toggle less |
| Pins | top and bottom edges only | the core ring's via stacks on the left and right edges blocked a pin (note "SAR control: detailed routing held by a pin beside the core ring") |
| Port buffers | none (DONT_BUFFER_PORTS) | every port meets one kit cell beside the block |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the platform, hold margin 0.1 ns | the flow repairs both corners |
| Clock tree | none: the clocks are withheld from the clock tree step (PRE_CTS_TCL and POST_CTS_TCL) | READY and CLK each reach five pins or fewer (note "SAR control: clock trees that no load needed") |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| Global routing | capacity adjustment 0.3 on Metal2 to Metal5 | |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells | |
| Threads | 1 | |

## 2 Constraints

READY and CLK act on their falling edges. READY is a clock of 50 ns with a
25 ns high phase, far faster than the comparator clocks it (its decision
cycle is 87 ns at fast_hot), and CLK a clock of 10 us, high for the 3 us
track phase. The gated clocks of the four sequence flops are derived from
READY through their NAND gates, whose enables are timed as clock gating
checks. The enables of the ten decision latches come from a decode of the
sequence, so they are given a clock of their own, STORE, with READY's
waveform. Their real closing edge comes about a nanosecond after READY
falls, which only adds to DEC's setup. A derate of 5 % (0.95 early, 1.05
late) applies to every path.

The paths between the two clocks are timed, not cut. CLK reaches the
asynchronous clears of run and of the sequence, the data of the sequence
flops through run, and the outputs EN and DONE. Its falling edge at 3 us
coincides with a READY rise, so the clear of run is released in the same
instant as its clock rises. In the converter the first READY rise of a
conversion follows a settle delay and a whole comparator decision after
the sampling instant, so that removal check is far tighter than operation.

The inputs and outputs are constrained as below.

| Port | Constraint | Basis |
|---|---|---|
| DEC | input delay against READY's rise, 23 ns max, 0 ns min | settled 2 ns before READY falls (the project's dec_setup row), changes only after the next READY rise, at least the 73 ns settle delay after the fall |
| RST_N | input delay of 10 ns against CLK's rise | released in the track phase |
| every input | driven by sg13g2_buf_1 | the macro's input buffers |
| UP, DN, UP_N, DN_N, MOVE | output delay of 10 ns against READY, 10 fF | each drives one kit inverter of the analog side, and must settle within 15 ns of READY's fall, the logic's share of the decision cycle |
| EN, DONE, DOUT | output delay of 10 ns against CLK, 10 fF | the same 15 ns from a READY fall, microseconds from a CLK edge |

## 3 Slack and violations

The flow bench (benches/flow_bench.tcl) times the routed netlist with its
OpenRCX parasitics (6_final.spef) and the constraints above, one Liberty
corner in each OpenSTA session, slow then fast, with propagated clocks.
Every driver has parasitics. It counts the violations of the router's last
report, which must agree with its log, and the antenna violations that
check_antennas finds on 6_final.odb.

DEC arrives while its latch is open, so OpenSTA borrows time into the latch
and reports the DEC path with a slack of exactly 0 ns, and carries the
borrowed time on to the paths through the latch. The borrowed time is
23.3 ns of the 24.8 ns that the latch allows at the slow corner. The worst
slack of each corner is therefore 0 ns by that convention, and the table
gives the figures beside it.

The figures of `signoff sim signoff/cassar.toml flow` on the routed netlist
are listed below.

| Figure | Slow | Fast |
|---|---|---|
| DEC into the decision latches | 0 ns, 23.3 of 24.8 ns borrowed | 0 ns, 23.3 of 24.8 ns borrowed |
| worst setup slack beyond the latches | 13.05 ns, position to UP[0] | 14.19 ns |
| clock gating setup and hold | 23.69 ns and 0.76 ns | 24.45 ns and 0.32 ns |
| removal of run's clear against READY | 0.063 ns | 0.023 ns |
| worst hold slack of a flop | 0.48 ns, sequence bit 3 | 0.20 ns |
| slack_slow_ns, slack_fast_ns | 0 ns | 0 ns |
| routing violations | 0 | |
| antenna violations | 0 | |

## 4 Gate-level power

The power bench (benches/power_bench.py) runs the power deck as before and
records VDDD, CLK, RST_N, READY and DEC of that run with wrdata. It turns
the recording into edges at VDDD/2 and replays them in Icarus into the
routed netlist (the kit's sg13g2_stdcell Verilog models) and the RTL side
by side. Every output is compared 1 ns after each input edge once RST_N is
high, and a single difference fails the bench. The routed instance's VCD
covers the deck's own power window, 21 us to 51 us (three conversions).
OpenSTA reads it with the typical Liberty (1.20 V, 25 C) and the routed
parasitics, and report_power gives logic_uw.

OpenSTA takes a clock net's activity, and that of every net that the clock
reaches through gates, from the clock's period and not from the VCD. The
power session therefore defines only a virtual clock, and every net takes
its activity from the VCD (note "Gate-level power: clock activity taken
from the timing clock").

Icarus refuses the models' `ifnone` on edge-sensitive paths, so the bench
drops those lines from a run copy of the models. Every path delay in the
models is zero, so the replay has no glitches, and their power is not in
the figure.

The figures of `signoff sim signoff/cassar.toml power --corner tt` (run by
hand on the redrawn control, in the commit that brought it) are listed
below. They come from the schematic of the sampler, arrays, drivers and
ready detector with the extracted comparator, and from the routed netlist
for the logic. The replay gave 121 checks and no difference, and all 497
pins took their activity from the VCD.

| Figure | Power |
|---|---|
| analog_uw (VDDA) | 0.467 uW |
| interface_uw (VDDD: input buffers and switch-gate inverters) | 0.074 uW |
| reference_uw | 0.049 uW |
| logic_uw (routed SAR control) | 0.596 uW |
| total_uw | 1.185 uW |

The total meets the specification's 8 uW (row power) and the stretch goal
of 4 uW (row power_stretch). The first routed control, with three flops a
decision and a clock tree, read 4.030 uW of logic and 4.620 uW in all; the
note "SAR control redrawn for energy" splits the new figure by part.

Each flop's clock pin has six internal-power groups with a condition and
one without, whose energy lies close to their mean. OpenSTA adds all seven,
so the group without a condition, 35 nW of a flop's 71 nW at the first
control's clock rate, reads as the library's default counted on top of the
others. On the first control that was about 1.2 uW of its 4.03 uW. It is
kept as OpenSTA reports it, and the figure is an upper bound. On the
redrawn control it adds little: the same netlist at transistor level on
the same edges draws 0.580 uW (note "Routed SAR control power at
transistor level").

The whole bench took 203 CPU-s (3 min 23 s wall) with four other
simulations on the machine, almost all of it the ngspice run.

## 5 Netlist of the CI run

The CI run of the README's section 4 (2026-12-26) synthesised the control
after an edit of rtl/cassar_sar.sv that only gives the 12-bit segment
decoder's two loop variables a value at the top of their block, so that
Verilator builds the 12-bit d_cosim library; the 10-bit control has no
segment decoder and its logic is the same. Yosys and ABC nevertheless
mapped it differently: 148 cells of 1660 um2 with two fanout buffers
instead of five, in the same 96 x 96 um block. The flow bench read setup
slack 0 ns at both corners (the latches borrow, as above), hold slack
0.061 and 0.021 ns, and no routing or antenna violation, and the power
bench 0.589 uW for the logic and 1.178 uW in all.
