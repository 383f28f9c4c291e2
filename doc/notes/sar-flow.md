# SAR control through the OpenROAD flow

## 1 Design

The SAR control (rtl/cassar_sar.sv) is synthesized by Yosys through its
slang front end and placed and routed by the stock OpenROAD flow scripts on
the ihp-sg13g2 platform, which run where they are installed ($FLOW_HOME).
`make flow` writes everything below build/flow and is part of `make all`.
The project holds only flow/config.mk, flow/constraint.sdc, the track and
global-routing scripts and the make rules.

Synthesis gives 191 cells of 3317 um2, of which 36 are sg13g2_dfrbpq_1
flops (1764 um2). The kit has no falling-edge flop, so each flop of READY
or CLK gets its own clock inverter. After clock tree, repair and buffering
of the ports the routed block holds 348 cells of 4306 um2.

The floorplan and flow settings are listed below.

| Setting | Value | Reason |
|---|---|---|
| Die | 126 x 126 um | core at 40 % of the synthesized area, square, inside the platform's 17.5 um ring margin |
| Core | 7887 um2, 55 % filled when routed | placement density 0.6 |
| Pins | top and bottom edges only | the core ring's via stacks on the left and right edges blocked a pin (note "SAR control: detailed routing held by a pin beside the core ring") |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the platform, hold margin 0.1 ns | the flow repairs both corners |
| Clock tree | cluster size 8, buffer distance 100 um | the Liberty fanout limit of 8 |
| Clock buffers | sg13g2_buf_1 only | READY averages about 1 MHz and CLK 100 kHz, and the default sg13g2_buf_4 tree cost 0.43 uW more |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| Global routing | capacity adjustment 0.3 on Metal2 to Metal5 | |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells | |
| Threads | 1 | |

## 2 Constraints

Both clocks store on their falling edges. READY is a clock of 50 ns with a
25 ns high phase, far faster than the comparator clocks it (its decision
cycle is 87 ns at fast_hot), and CLK a clock of 10 us, high for the 3 us
track phase. A derate of 5 % (0.95 early, 1.05 late) applies to every
path.

The paths between the two clocks are timed, not cut. CLK reaches the
asynchronous clear of the decision sequence (clear_n = RST_N & ~(CLK &
armed)), the write enable of the result register and the outputs EN and
DONE as data. Its falling edge at 3 us coincides with a READY rise, so each
crossing is held to the next READY fall 25 ns later. In the converter the
first READY fall of a conversion follows a whole comparator decision, and
the last comes microseconds before CLK rises, so the constraint is tighter
than operation on both sides.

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
corner in each OpenSTA session, slow then fast, with propagated clocks. The
only drivers without parasitics are the tree builder's 14 dummy loads,
whose outputs drive no net. It counts the violations of the router's last
report, which must agree with its log, and the antenna violations that
check_antennas finds on 6_final.odb.

The figures of `signoff sim signoff/cassar.toml flow` on the routed netlist
are listed below.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 1.406 ns, DEC to UP[6] | 1.752 ns, DEC to UP[6] |
| worst hold slack | 0.445 ns, step[2] through its own enable | 0.187 ns, step[2] and UP[1] |
| slack_slow_ns, slack_fast_ns | 0.445 ns | 0.187 ns |
| recovery against READY | 14.2 ns from RST_N, 23.8 ns from CLK through clear_n | |
| routing violations | 0 | |
| antenna violations | 0 | |

The flow's own final report, with both corners in one session, gives a
setup slack of 1.406 ns and a hold slack of 0.182 ns. Without the derate
the slow corner reads 1.482 ns setup and 0.466 ns hold.

`make flow` took 114 s wall and 117 CPU-s (108 s user, 9 s system) under
/usr/bin/time on one thread. Detailed routing takes 75 s of it. A clean
clone run with only PATH and PDK_ROOT set (`env -i`, through the set-up of
.ci/run) took 114 s and 117 CPU-s and gave the same slack, violations and
power figures.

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

OpenSTA takes a clock net's activity from the clock's period, not from the
VCD, so the power session defines READY and CLK with the mean period and
high time of their recorded edges in the window (note "Gate-level power:
clock activity taken from the timing clock").

Icarus refuses the models' `ifnone` on edge-sensitive paths, so the bench
drops those lines from a run copy of the models. Every path delay in the
models is zero, so the replay has no glitches, and their power is not in
the figure.

The figures of `signoff sim signoff/cassar.toml power --corner tt` are
listed below. They come from the schematic of the sampler, arrays, drivers
and ready detector with the extracted comparator, and from the routed
netlist for the logic. The replay gave 121 checks and no difference, and
all 1007 pins took their activity from the VCD.

| Figure | Power |
|---|---|
| analog_uw (VDDA) | 0.467 uW |
| interface_uw (VDDD: input buffers and switch-gate inverters) | 0.074 uW |
| reference_uw | 0.049 uW |
| logic_uw (routed SAR control) | 4.030 uW |
| total_uw | 4.620 uW |

The total meets the specification's 8 uW (row power) and misses the
stretch goal of 4 uW (row power_stretch). Of the logic, OpenSTA gives
2.47 uW to the flops, 0.99 uW to the clock network and 0.57 uW to the
rest. READY clocks 34 flops at a mean 1.1 MHz, and its tree (one root and
eight leaf buffers and the flops' clock inverters) takes 0.76 uW.

Each flop's clock pin has six internal-power groups with a condition and
one without, whose energy lies close to their mean. OpenSTA adds all seven,
so the group without a condition, 35 nW of a flop's 71 nW, reads as the
library's default counted on top of the others. Across the READY flops
that is about 1.2 uW of the logic figure, which is kept as OpenSTA reports
it.

The whole bench took 164 CPU-s (2 min 44 s wall), almost all of it the
ngspice run.
