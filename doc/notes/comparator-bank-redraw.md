# Comparator trim bank redrawn for simulation time and trim range

## 1 Design

Each binary trim weight of the comparator is now one NMOS gate, 0.45 um
long, whose width stands for its units. The minimum-width unit (0.15 um)
switches as much charge as 0.16 um of a wide gate, so weight k is drawn
about 2^k x 0.16 um less 0.01 um. The widths come from a sweep of the
charge that one gate takes while its node falls from the supply to 0.58 of
it, with the control line low and high, at tt, slow_cold and fast_hot. The
weights are given below.

| Weight | Units | Width (um) | Switched capacitance at tt, relative to the unit |
|---|---|---|---|
| xcp5, xcn5 | 32 | 5.12 | 31.95 |
| xcp4, xcn4 | 16 | 2.56 | 15.94 |
| xcp3, xcn3 | 8 | 1.28 | 7.98 |
| xcp2, xcn2 | 4 | 0.64 | 4.02 |
| xcp1, xcn1 | 2 | 0.31 | 1.99 |
| xcp0, xcn0, xcpd, xcnd | 1 | 0.15 | 1 |

The bank hangs in one row below the bottom rail on each side. The dummy
rows above and below the input quad keep their poly but have no active, so
they extract to no device. The side dummies of the quad rows stay as
devices, because they give the outer finger of each quad device the same
active neighbour at 1.2 um as its inner finger.

CLKC runs between two VSSA tracks, tied to the NMOS rail beyond the last
column on each side. The tail switch's gate riser is placed 0.47 um left of
the axis, where its coupling to xa makes up for the longer run of the PMOS
row's clock risers beside xb. Each integrating MIM is 2.3 x 2.3 um instead
of 4.2 x 4.2 um, so the drawn wiring of fp and fn makes up the rest of the
node.

## 2 Failure

The landed cell extracted to 207 MOS against 63 in the schematic, since
every finger of the bank was its own device and the quad had 24 dummies
with all terminals on VSSA. Device evaluation dominates the converter
decks, so every converter bench ran about 60 % longer with the extracted
comparator than with its schematic. The extracted wiring added about 29 fF
to fp and to fn on top of the 71 fF that the bank was designed around, and
the trim range from code 32 fell to 14.2 to 14.8 mV each way at slow_cold
(18.6 mV at tt, 21.5 mV at fast_hot) against a budget of 20 mV. CLKC ran
beside tp5 and tp4, both control lines of fp. These figures are the ones
recorded on the landed cell and were not run again here, except for the
extracted wiring and couplings in section 5.

## 3 Cause

The bank was drawn as 2^k fingers of 0.15 um, each with its own poly
contact, so Magic extracted 126 trim devices and 64 poly contacts and gate
stubs a side on top of the gate line. The MIMs were sized for the schematic,
which carries no wiring. The channel order put static trim lines beside
CLKC to keep it away from xa and xb, but only lines of fp.

## 4 Fix

The weights, the dummy rows, the clock shields and the MIMs are as in
section 1. The kit's DRC is clean, LVS matches, the sign-off run of the
comparator ends in SIGNOFF PASS, and its planted fault (weight 4 drawn on
the control line of bit 3) is caught by LVS. The project's latch-up and
wide-metal counts (`make rules`) read zero. The cell's bounding box shrank
from 3048 to 2677 um².

## 5 Extracted figures

The table below compares the extracted netlists that `signoff extract
signoff/comparator.toml` writes for the landed cell and for this one. The
wiring of a net is the sum of the extracted capacitors on it. The node
capacitance is the imaginary part of the admittance of fp at 10 MHz with
the comparator in reset at code 32, tt (ngspice AC run of the netlist
alone). The same run gives 68.8 fF for the schematic of the landed cell and
53.6 fF for the new schematic, which has no wiring.

| Figure | Landed cell | This cell |
|---|---|---|
| MOS instances | 207 | 77 |
| of which trim bank | 128 | 14 |
| of which quad dummies | 24 | 8 |
| wiring of fp, fn | 29.23, 29.27 fF | 15.77, 15.80 fF |
| wiring of xa, xb | 12.55, 12.64 fF | 13.14, 13.23 fF |
| node capacitance of fp, fn at code 32 | 97.1, 97.1 fF | 65.3, 65.3 fF |
| CLKC to tp5, tp4 | 3.68, 3.60 fF | 0.107, 0.027 fF |
| CLKC to tn5, tn4 | 0.061, 0 fF | 0.067, 0 fF |
| CLKC to all six tp lines, all six tn lines | 7.40, 0.06 fF | 0.25, 0.07 fF |
| CLKC to fp, fn | 0.833, 0.832 fF | 0.917, 0.916 fF |
| CLKC to xa, xb | 0.579, 0.547 fF | 0.561, 0.562 fF |

What CLKC still couples to the tp lines comes from crossings. Each tp line
runs the width of the cell, since the right inverter of a bit takes the
left one's output, while each tn line runs on the right half only.

## 6 Trim scan

The trimchar bench now finds the trip point of all 64 codes by bisection
(7.8 uV resolution, 1 kOhm source resistors) on the extracted cell. The
table below gives its figures. The carry step is the one from code 31 to
32, and the LSB step the one from 32 to 33.

| Corner | Code 0 | Code 32 | Code 63 | From 32 down | From 32 up | Carry step | LSB step | Smallest step | Largest step | Monotonic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -26.70 mV | -0.02 mV | 25.89 mV | 26.68 mV | 25.91 mV | 0.723 mV | 0.824 mV | 0.723 mV | 0.895 mV | yes |
| slow_cold | -20.91 mV | 0.14 mV | 20.29 mV | 21.05 mV | 20.15 mV | 0.871 mV | 0.637 mV | 0.621 mV | 0.871 mV | yes |
| fast_hot | -32.65 mV | -0.14 mV | 31.63 mV | 32.51 mV | 31.76 mV | 0.676 mV | 1.004 mV | 0.676 mV | 1.098 mV | yes |

The range at slow_cold is back above 20 mV each way, with 0.15 mV to spare
on the upper side, and its mean step is 0.654 mV. The bench's trim_step_mv
(half the distance from code 31 to code 33) reads 0.773, 0.754 and 0.840 mV,
since it takes in the carry step.

The weight of the 5.12 um gate against the five below it moves with the
corner, as the carry steps show. Against the LSB step of the same run it
reads 0.37 LSB heavy at slow_cold, 0.12 LSB light at tt and 0.33 LSB light
at fast_hot. A 5.08 um gate read 0.10 LSB heavy at slow_cold, 0.37 LSB light
at tt and 0.57 LSB light at fast_hot (carry steps 0.699, 0.520 and 0.434
mV), so 5.12 um sits between the two extreme corners.

## 7 Comparator benches

The table below gives the cmpnoise and comparator benches on the landed
extracted cell and on this one. The decision time is the longer of the two
inputs (tdec_ns), and the energy is one cycle from the comparator's own
supply.

| Figure | tt, landed | tt, this cell | slow_cold, landed | slow_cold, this cell | fast_hot, landed | fast_hot, this cell |
|---|---|---|---|---|---|---|
| integration time | 10.23 ns | 7.27 ns | 15.44 ns | 10.68 ns | 7.69 ns | 5.60 ns |
| input noise, .noise estimate | 165.2 uV | 185.7 uV | 148.0 uV | 165.9 uV | 194.8 uV | 218.0 uV |
| decision time | 15.56 ns | 11.68 ns | 22.80 ns | 16.41 ns (positive input only) | 13.08 ns | 9.89 ns |
| settle delay | 120.3 ns | 120.4 ns | 225.8 ns | 225.9 ns | 70.7 ns | 70.8 ns |
| decision cycle | 137.7 ns | 133.8 ns | 251.4 ns | 245.2 ns | 85.1 ns | 82.0 ns |
| energy a decision | 240.7 fJ | 184.8 fJ | 218.6 fJ | 160.7 fJ | 313.7 fJ | 244.4 fJ |
| DEC settled before READY falls, +0.5 LSB | 1.48 ns | 1.53 ns | 2.50 ns | 2.48 ns | 1.06 ns | 1.10 ns |
| DEC settled before READY falls, -0.5 LSB | 1.23 ns | 1.29 ns | 2.12 ns | not measured | 0.84 ns | 0.90 ns |

The noise returns to the schematic's figures in "Comparator: static
capacitive trim weighed against kick lines" (section 4), because the node
capacitance does. At fast_hot it is 218 uV rms against the
budget of 200 uV, which the landed cell met only through its extra wiring.

At slow_cold the comparator bench fails on the new cell. Its negative-input
transient starts from an operating point that ngspice could not find by
gmin or source stepping, so the transient operating point drops the .ic of
the decision latch, DEC starts low and never falls, and the measure of
dec_setup_neg_ns fails. The positive-input figures of that run are in the
table. The same operating point also fails in that deck with the new
schematic and with the schematic of the landed cell, and it converges by
gmin stepping when the deck skips ngspice's first direct Newton attempt
(option noopiter). The bench now sets that option. Run so on this cell
with the ready detector's longer READY hold (note "Ready detector: DEC
setup too short at fast_hot"), `signoff sim signoff/cassar.toml comparator`
gave DEC right for both inputs at the three corners, a decision time of
11.65, 16.47 and 9.89 ns, a settle delay of 122.8, 229.4 and 72.6 ns, a
decision cycle of 140.3, 254.5 and 87.3 ns and DEC settled 5.35, 8.00 and
4.24 ns (the worse input) before READY falls, at tt, slow_cold and
fast_hot.

The production trim of the sign-off run on the new cell (10 mismatch seeds
at tt, kit inverters in place of the ready detector) leaves residuals of
-0.36 to +0.68 mV against the limit of 0.8 mV, with noise estimates of 185
to 193 uV rms, 41 to 59 decisions a seed and no retry. The landed cell left
-0.20 to +0.36 mV (cassar, section 1). Its step at tt was about 0.58 mV
(18.6 mV over 32 codes) against 0.82 mV now, and the step that the trim
reads between the found code and the next, through the injected noise at
100 uV resolution, spreads from 0.56 to 1.36 mV. The largest residual (seed
9) comes with the largest of those readings.

## 8 Open points

- The input noise at fast_hot is 218 uV rms, over the 200 uV budget. A
  larger node with a proportionally larger bank would keep the trim range
  at lower noise, at more energy a decision.
- The comparator bench at slow_cold needed an operating point that does not
  drop the latch's .ic. It now sets noopiter (section 7).
- The trimmed residual reaches 0.68 mV of the 0.8 mV limit at tt, since
  the step there is 0.82 mV.
- The 64-code scan takes about 9.5 CPU-min a corner on an unloaded core,
  against the bench's time-out of 10 minutes times the configuration's
  patience of 2.
- The CPU of a whole-converter conversion with the new cell was measured
  after this note's runs: 32.2 CPU-s at tt in a deck of eight (note
  "Simulation budget of the benches").

## 9 Runs

Every figure of sections 5 to 7 comes from the extracted layout, with the
runs below from the project's root. Only the production trim has mismatch.

| Command | Figures |
|---|---|
| `signoff extract signoff/comparator.toml`, then the extracted capacitors summed by net | section 5 |
| `signoff sim signoff/cassar.toml trimchar --corner C` for tt, slow_cold, fast_hot | section 6 |
| `signoff sim signoff/cassar.toml cmpnoise --corner C` and `... comparator --corner C` | section 7 |
| the slow_cold comparator deck of that run, run again with ngspice after adding noopiter to its .option line | section 7, slow_cold diagnostic |
| `signoff run signoff/comparator.toml` | section 4, and the production trim of section 7 |
| `make rules` | section 4 |
| ngspice transients of one bank gate at a time, node from the supply to 0.58 of it, tt, ss at 1.08 V and 0 C, ff at 1.32 V and 70 C | section 1 |
