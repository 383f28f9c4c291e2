# cassar

cassar is a 10-bit, 100 kS/s differential SAR ADC hard macro for the
digitiser of a wearable ECG and EEG front end, on IHP SG13G2 (sg13_lv MOS,
cap_cmim units, sg13g2_stdcell) at 1.08 V to 1.32 V and 0 C to 70 C. The
input is sampled on the top plates of two binary cap_cmim arrays whose
bottom plates all rest at VCM. The first decision is taken on the sampled
charge, each later one moves one group from VCM to VRT or VRB, and the last
needs no move, so 256 units a side give 10 bits. A StrongARM comparator with
a 6-bit capacitive offset trim decides, an XOR of its raw outputs times the
asynchronous loop, and a SystemVerilog SAR control runs in ngspice through
d_cosim. Full scale is 1.6 Vpp differential, so 1 LSB is 1.5625 mV.

```
            CLK (track high 3 us, convert low 7 us)
             |
  VINP --[sampler]-- TOPP --+-----------------+
  VINN --[sampler]-- TOPN --|--+              |
                            |  |     [comparator + trim] <-- TRIM[5:0]
      [array P]-------------+  |        ^ CLKC     | OUTP, OUTN (raw)    | DEC (latched)
      [array N]----------------+        |          v                     |
         ^ bottom plates                +-- [ready detector] <-- EN      |
         |                                         | READY               |
  [drivers P x9, N x8] <-- switch gates x 45 -- [SAR control] <-----------+
   VRT VCM VRB                                     ^ CLK, RST_N
                                                   |
                                            DOUT[9:0], DONE
```

## 1 Results

The table below gives each row of the specification, and the project's own
row dec_setup, with the figure of the latest run and the run that made it.
The comparator is drawn, and every converter figure below comes from the
schematic of the other blocks with the extracted comparator. Every row of
the specification is built and run, and `signoff run` gives SIGNOFF PASS on
both 10-bit configurations and on the 12-bit variant's, whose rows section
5 gives. Of the two stretch rows, which gate nothing,
power_stretch is met and model_sfdr is not; model_sfdr stands in
signoff/pending with the project's other open items, which CI prints.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| dc_linearity | at most 3 LSB | 0.49 and 0.55 LSB at tt, 0.47 and 0.42 LSB at slow_cold, 0.47 and 0.42 LSB at fast_hot (seeds 1 and 2), at eight levels from -0.72 V to +0.72 V; codes of the outer levels 23 and 1000 to 1001 (tt), 26 and 997 (slow_cold), 19 and 1004 (fast_hot); best-fit gain 1.061, 1.054 and 1.069 to 1.070 codes per input LSB, offset -0.12 to +0.12 LSB. Three of the six level decks (slow_cold on both seeds, tt on seed 2) stopped once on a too-small timestep and passed on their retry at reltol 5e-5. Trim in the converter's own session, 33 to 35 decisions: codes 30 and 33 at every corner; the offsets that chose them read -0.1 to +0.3 mV, biased towards zero and not measured again in this bench (the trimmed-offset rows measure again); untrimmed -1.7 to +0.9 mV | schematic with the extracted comparator, CI run of section 4 |
| sine_tt | at least 56 dB | SNDR 62.6 dB, SFDR 66.9 dB, 4 decks of 8 consecutive conversions, no deck retried | schematic with the extracted comparator, CI run of section 4 |
| decision_margin | at least 1 us | 4.40 us at slow_cold, in 2 decks of full scale followed by three near-edge levels, no deck retried. The near-edge codes read 511, 511, 512, 509, 514 and 511 against the ideal 512, 511, 513, 510, 514 and 511, one below where a converter offset between -0.05 and -0.5 LSB at trim code 32 puts them | schematic with the extracted comparator, CI run of section 4 |
| sampler_sfdr | at least 62 dB | 71.2 dB at slow_cold (SNDR 67.6 dB, Ron at most 5.45 kOhm); 33.8 dB with the planted sampler fault. The operating point now converges directly, with the clock high and a nodeset on the comparator's decision latch; with the transient fallback it read 71.8 dB | schematic, CI run of section 4 (the fault through `make check-sampler`) |
| trimmed_offset | within 0.8 mV | -0.55 to +0.45 mV over 10 seeds at tt, each the chosen code's offset measured again from 16 fresh decisions with a standard error of 0.063 to 0.067 mV (the readings that chose the code were -0.36 to +0.68 mV); untrimmed -4.35 to +2.25 mV, codes 27 to 35, noise estimate 185 to 193 uV rms, 57 to 75 decisions a seed, no decision timed out, no retry. The trim session loads the raw outputs with kit inverters, as the trim of signoff/comparator.toml does, and only the noise deck of this row carries the ready detector, so the two rows gave the same codes and residuals within 0.2 uV | extracted comparator, CI run of section 4 |
| trimmed_offset_extracted | within 0.8 mV | -0.55 to +0.45 mV over 10 seeds at tt, as above; kit DRC clean, LVS matched, planted layout fault caught by LVS; SIGNOFF PASS | extracted comparator alone, CI run of section 4 (`signoff run signoff/comparator.toml`) |
| dec_setup (own row) | at least 2 ns | DEC settled 4.06 to 4.34 ns before READY falls at fast_hot, 5 seeds, at +-0.5 LSB about each seed's trip point | extracted comparator with the ready detector, CI run of section 4 |
| logic_reset | 0 | 0 unknown outputs | RTL in Icarus, CI run of section 4 |
| power | at most 8 uW | total 1.18 uW: analog blocks 0.467 uW (VDDA), interface cells 0.074 uW (input buffers and switch-gate inverters), reference charge 0.049 uW, routed SAR control 0.589 uW (its routed netlist replayed in Icarus on the run's own READY, DEC, CLK and RST_N edges, read by OpenSTA with the typical Liberty and routed parasitics). The same netlist at transistor level on the same edges draws 0.550 uW (`make logic-power-spice`, outside CI), against the plan's 0.4 uW (pending) | schematic with the extracted comparator, and the routed SAR control at gate level, CI run of section 4; the transistor-level figure by hand on the CI run's netlist and edges |
| power_stretch (stretch) | at most 4 uW | met, 1.18 uW | as power |
| model_agreement | at most 1 LSB | 1 LSB at every corner and seed (tt, slow_cold, fast_hot, seeds 1 and 2); the model takes its own extracted comparator offset and trim step at the code that the converter's trim chose (untrimmed -1.40 to +0.96 mV, against the converter's -1.7 to +0.9 mV), and its gain is within -0.051 to +0.035 % of each run's best-fit slope | model on its own extraction against the schematic with the extracted comparator, CI run of section 4 |
| model_sndr | at least 58 dB | 59.1 to 60.8 dB over 3 corners x 10 seeds: 59.7 to 60.8 dB at tt, 59.4 to 60.8 dB at slow_cold, 59.1 to 60.4 dB at fast_hot; the planted array fault (unit counts of C4 and C3 swapped in the array generator) reads 33.4 dB | model, parameters from the schematic with the extracted comparator, CI run of section 4 |
| model_sfdr (stretch) | at least 72 dB | not met: 67.7 to 73.7 dB, 18 of the 30 runs below 72 dB (pending, with its figures) | model, as model_sndr |
| logic_bench | 0 | 0 failures in 176 conversions of 20 cases; a further case, CLK rising 5 ns after a stored decision, is a listed miss in 10 conversions (DOUT changes 5 ns before DONE rises, pending); the planted pending-bit fault gives 54 failures | RTL with the model, CI run of section 4 |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0 ns at the slow corner (1.08 V, 125 C) and at the fast (1.32 V, -40 C): the paths from DEC through the decision latches borrow time, which OpenSTA reports as 0 ns of slack; worst hold slack 0.061 and 0.021 ns; 5 % derate | routed SAR control, CI run of section 4 |
| flow_violations | 0 | 0 routing and 0 antenna violations; 148 cells, 96 x 96 um | routed SAR control, CI run of section 4 |

The convert bench applies its eight levels as input voltages evenly spaced
over +-0.72 V differential, +-90 % of full scale, which no gain scales, in
one deck whose order alternates between the ends of the range. The line fit
therefore sees the converter's own gain, and the outer codes show the room
left to the ends of the range: 19 codes at fast_hot, where the code gain is
largest. The converter's trim measures the untrimmed offset with one
decision a bisection step, since that figure is only reported, so it carries
the comparator's noise (about 0.2 mV rms). The search and the offsets of
codes c and c+1, which choose the code, keep their votes of three, and the
bisections at c and c+1 start over +-1.6 mV.

The comparator trims its offset with a static bank of MOS gate capacitors
on its integrating nodes, one gate a bit and side whose width sets its
weight (5.12 um down to 0.15 um, 0.45 um long), set by the static trim pins.
A scan of all 64 codes on the extracted cell without mismatch (trimchar
bench) found the trim monotonic at the three corners, with a range from
code 32 of 26.7 mV down and 25.9 mV up at tt, 21.1 and 20.2 mV at slow_cold
and 32.5 and 31.8 mV at fast_hot, and steps of 0.72 to 0.90, 0.62 to 0.87
and 0.68 to 1.10 mV (note "Comparator trim bank redrawn for simulation time
and trim range"). Its .noise estimate is 186, 166 and 218 uV rms at tt,
slow_cold and fast_hot, so it misses the budget of 200 uV at fast_hot
(pending). With the ready detector, the comparator bench reads a decision
time at 0.5 LSB of 11.7, 16.5 and 9.9 ns, a settle delay of 123, 229 and
73 ns, a decision cycle of 140, 255 and 87 ns, 190, 164 and 253 fJ a
decision at code 32, and DEC settled 5.3, 8.0 and 4.2 ns before READY falls
(all from the extracted cell, by hand with `signoff sim`: the cmpnoise and
trimchar benches on the redrawn cell before READY's hold was lengthened,
a change that leaves the ready detector's input devices as they were and
was not rerun in those two benches, and the comparator bench with the
lengthened hold
and the bench as it stands on the commits of section 4).

The comparator layout (layout/comparator.py, plotted in
doc/comparator_layout.png) is drawn from the kit's KLayout device PCells.
The input pair is a common-centroid quad with active dummies at its sides
and poly-only dummy rows above and below. The integrating capacitors, latch,
control-line inverters and the two trim banks are mirrored about the pair's
axis, and CLKC runs between two VSSA shield tracks. The cell measures 2677
um2, passes the kit's DRC with no violation, matches its schematic in LVS
and extracts to 77 MOS (207 before the bank was redrawn). The project's own
rule script counts no LU.b and no wide-metal spacing violation on it.

The ready detector holds READY's falling edge about 4 ns at fast_hot, so
DEC has settled well before the SAR control stores it on that edge. The
held groups of the array return to VCM after a move within 76 ns at
slow_cold (the C8 move, held bench, schematic, 5 seeds), inside the 229 ns
settle delay (note "Held groups' return to VCM after a move").

The block benches were also run at four crossings outside the lock's
corners (slow MOS with fast passives, fast MOS with slow passives, and fast
and hot at 1.08 V, besides slow and cold). Their generated record,
doc/crossings.md, lists every figure and each miss (note "Misses at the
corner crossings").

The converter decks run Gear integration with reltol 1e-4 and a shunt of
1 TOhm from every node to ground, which leaks under 1 pA. Without the shunt
the floating top plates and the ready detector's dynamic nodes stopped
decks on a too-small timestep, and the ready detector's trip stage carries
10 fF on each of its two nodes for the same reason (design note
"Too-small-timestep stops of the converter decks"). Every converter deck
converts several samples in a row: the sine record in 4 decks of 8, the
timing bench full scale before three near-edge levels, and the convert
levels in one deck of 8. A stopped deck or trim session is run again with a
tighter tolerance (reltol 5e-5, then 3e-5), never a looser one, and every
bench prints the number of such retries (sim_retries). In the CI run of
section 4 three convert decks stopped once each, at slow_cold on both
seeds and at tt on seed 2, each inside a conversion, and passed on their
retry; the timing deck that had stopped in the runs before ran through.
The notes in doc/notes/ give the failures met and their fixes.

The real-number model (model/cassar_model.sv) describes the sampler, both
arrays and the comparator as equations around the SAR control's own RTL,
and Icarus runs it from a build made once by `make`. The model bench takes
every parameter from transistor runs at its own corner and seed in about
20 CPU-s: each array group's capacitance as the kit drew it, the front
end's gain, offset and cubic term and each side's top-plate parasitic from
one short front-end transient, the comparator's trip point and trim step
from a bisection in one ngspice session, and its noise from a .noise run
(an estimate, and labelled as one). It then converts a -1 dBFS 21.00 kHz
tone over 1024 samples. The convert bench runs the model on its own eight
levels, with the comparator offset and trim step that the model's own
extraction bisects at the code that the converter's trim chose, so
model_agreement compares codes of one part and also sees the model's
offset path (note "Model agreement through the model's own offset path"). The planted array fault swaps the unit counts
of C4 and C3 in the array generator, and the model bench reads it through
the drawn capacitances (note "Model parameters from the blocks").

A self-checking logic bench drives the model and the SAR control through
codes across the range, both signs near zero, READY withheld at each
decision, resets in and between conversions and CLK rising mid-conversion,
and counts wrong codes (note "Logic bench around the model"). The SAR
control goes through the stock OpenROAD flow on ihp-sg13g2 with the slow
and fast corners, READY as a clock of 50 ns, CLK of 10 us and a derate of
5 %, and the flow bench times the routed netlist at each corner (note "SAR
control through the OpenROAD flow"). The power bench replays the READY,
DEC, CLK and RST_N edges of its own transistor run into the routed netlist
in Icarus and reads the logic's power with OpenSTA, so the total holds the
routed SAR control. The SAR control stores each decision once, in a latch
open only during its own decision cycle, and counts the decisions in four
Gray-coded flops, each clocked only when it changes from a decode of the
count, so no clock tree runs at every READY edge (notes "SAR control
redrawn for energy" and "SAR control: sequence re-encoded by synthesis"). `make logic-power-spice`
runs the routed netlist again at transistor level, outside CI, on the
power bench's own recorded edges (note "Routed SAR control power at
transistor level").

The datasheet (doc/datasheet.md) gives pins, timing, conditions, every
figure with its limit and margin, gain error, power by part and area. Its
figure tables are written by scripts/datasheet.py from the CI run, and its
plots by `make plots`.

The production trim (scripts/trim.py) drives one interactive ngspice
session a run, so the circuit and its mismatch draw load once. It alters
the trim and offset sources between decisions, and a vote of three ends as
soon as two agree. Once it has chosen between codes c and c+1 it measures
the chosen code's offset again from 16 fresh decisions at inputs spread
about the trip point, fits them with the comparator's known noise, and
reports that figure with its standard error, so the trimmed-offset rows do
not judge the reading that chose the code (note "Trimmed residual measured
apart from the choice"). The trim bench clocks the comparator alone from a kit
buffer. The convert bench trims the whole converter in a session that keeps
the 3 us track phase and ends each conversion shortly after D1.

## 2 Use

The commands below cover the work. Each builds what it needs from source
first, out of the array netlist from circuit/cdac.tcl, the d_cosim library
of the SAR control, the comparator layout, the model and the routed SAR
control: `make convert` builds only the first three, which its sine run
uses.

| Command | What it does |
|---|---|
| `make convert` | runs the whole converter on transistors at typical on the 32-sample sine record and prints its codes, SNDR and SFDR; on a fresh clone pinned to two cores it took 15.3 min and 29.8 CPU-min with the machine's load at 4 to 6, build included, and read 62.6 dB with the codes of the CI run (2026-12-26, on the commit that cut its build to the three parts) |
| `make test` | runs the measurement, trim, model, crossings record, d_cosim, logic, layout rule and flow-report tests and the rule measurement on the comparator layout, then `signoff run` on each configuration in signoff/, and closes with a line `N passed, N failed` |
| `make crossings` | runs the block benches once at four crossings of process, supply, temperature and passives outside the lock's corners, and writes the record doc/crossings.md (about 11 CPU-min, not part of `make test` or CI) |
| `make logic-power-spice` | runs the routed SAR control at transistor level in ngspice (the kit's standard-cell SPICE netlists with the SPEF's wire capacitance) on the edges that the last power bench run at tt recorded (`signoff sim signoff/cassar.toml power --corner tt`), and prints its power beside OpenSTA's (11.4 CPU-min on a quiet machine, not part of `make test` or CI) |
| `make plots` | runs the model and wave benches at tt and draws the datasheet's plots into doc/ from them and from the convert runs of the last `make test` (installs matplotlib into a venv under build/, not part of CI) |

The project needs the `signoff` command, which is installed on the
project's machines and is its sign-off. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing
item stands in signoff/pending, which `make test` prints. The tools used
besides it are ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts (in $FLOW_HOME),
tclsh with tcllib, Python 3 and KLayout's Python module (in $PYTHON_EXE),
all from the machine image or Debian's packages, and matplotlib from PyPI
for the plots alone.

## 3 Files

The tree below shows where each part lives.

| Folder | Contents |
|---|---|
| circuit/ | one block a file, the top levels (cassar.spice, cassar12.spice), the array generators (cdac.tcl, cdac12.tcl) and the 12-bit control's netlist generator (sar12.tcl), each with its output |
| rtl/ | SAR control of both widths, its d_cosim wrappers, build and test rules |
| model/ | real-number model, its record harness and its parameter extraction |
| flow/ | OpenROAD flow configuration, constraints and make rules of the SAR control |
| benches/ | ngspice decks, trim templates, command benches and the logic testbenches |
| scripts/ | spectrum and line-fit measurements, the crossings record and the flow report readers (Tcl), production trim, deck runner, gate-level and transistor-level power of the routed SAR control, datasheet tables and plots (Python) |
| layout/ | comparator layout script, own LU.b and wide-metal rule measurement, layout plot |
| signoff/ | configurations (cassar, comparator, cassar12), locked limits copies, pending list |
| tests/ | measurement, trim, crossings-record, model, flow-report, gate-level and transistor-level power tests, d_cosim and logic tests, planted faults, cases/ written here |
| doc/ | datasheet and its plots, design review table, design notes, layout plot |

## 4 Run time

The whole CI job, `.ci/run` in a fresh clone with an empty HOME, was timed
on 2026-12-26 on the commit "12-bit convert deck reaches its first level
after the supplies; side-by-side sign-off runs on half the cores each;
convert12 time-out 30 min; notes on the d_cosim vector order, the 12-bit
line fit offset and the start-up stop; budget note on the 12-bit
conversion", under `/usr/bin/time -v`, on all eight cores of a machine on
which nothing else ran. The one-minute load stood at 9.6 in the median and
12.6 at most.

| Command | Cores | Wall time | CPU | Result |
|---|---|---|---|---|
| `bash .ci/run` | 8 | 40.4 min | 263.6 CPU-min | `make test` "9 passed, 0 failed"; SIGNOFF PASS on signoff/cassar.toml, signoff/cassar12.toml and signoff/comparator.toml |

The run is within CI's 120 minutes and 10.4 minutes over the goal of 30
minutes on eight cores: the 12-bit configuration added about 140 CPU-min,
and its convert bench alone, at 16.5 CPU-min a run, sets the end of the
job. The commits after it change documents, the datasheet's tables and
signoff/pending, whose rows have no colon and so leave the verdicts as they
were. With four cores or more `make test` runs the configurations side by
side, each with half the cores; on two it runs them in turn. The run
before it, on the same day, ran every configuration on all eight cores: 17
to 23 processes shared the cores, three of the 10-bit convert runs passed
their time-outs, and one 12-bit convert deck stopped at power-up (note
"12-bit convert deck stopped at power-up"), so that run failed.

The CPU of each simulation bench is given below. It was read from /proc
every 2 s for every process working in the clone, and the benches of the
table add up to 253.0 of the 263.6 CPU-min. The rest is the build, with
the stock flow at 0.9 CPU-min by its own timing (build/flow/time.txt), the
tests, the logic and flow benches, DRC, LVS and extraction, and the fault
runs, which work in a copy of the tree.

| Configuration | Bench | Runs | CPU |
|---|---|---|---|
| signoff/cassar12.toml | convert12 | 3 corners x 2 seeds, each a trim of 32 to 34 decisions and one deck of 8 levels, 11 at slow_cold | 98.7 CPU-min |
| signoff/cassar.toml | convert | 3 corners x 2 seeds, each a trim of 33 to 35 decisions, one deck of 8 levels, the model's parameters and its own offset extraction | 62.0 CPU-min |
| signoff/cassar12.toml | sine12 | 4 decks of 8 conversions at tt | 40.2 CPU-min |
| signoff/cassar.toml | sine | 4 decks of 8 conversions at tt | 19.0 CPU-min |
| signoff/cassar.toml | model | 3 corners x 10 seeds | 9.1 CPU-min |
| signoff/cassar12.toml | power12 | one deck of five periods at tt | 5.5 CPU-min |
| signoff/cassar.toml | timing | 2 decks of 4 conversions at slow_cold | 4.8 CPU-min |
| signoff/comparator.toml | trim | 10 seeds at tt, extracted comparator alone, 57 to 75 decisions a seed | 3.9 CPU-min |
| signoff/cassar.toml | trim | 10 seeds at tt | 3.9 CPU-min |
| signoff/cassar.toml | power | one deck of five periods at tt and the gate-level replay | 2.5 CPU-min |
| signoff/cassar.toml | dechold | 5 seeds at fast_hot | 1.5 CPU-min |
| signoff/cassar12.toml | dechold12 | 5 seeds at fast_hot | 1.3 CPU-min |
| signoff/cassar.toml | sampler | one deck at slow_cold | 0.5 CPU-min |

`signoff run` printed these wall times for its checks: spec of
signoff/cassar.toml 29.3 min and its faults (the sampler, logic and array
faults, each run clean and patched) 1.4 min, spec of signoff/cassar12.toml
37.2 min, and spec of signoff/comparator.toml 2.2 min and its DRC 0.2 min.

Every bench printed sim_retries 0 except the 10-bit convert bench, three of
whose six level decks (slow_cold on both seeds, tt on seed 2) stopped once
on a too-small timestep inside a conversion and passed on their retry at
reltol 5e-5 (note "Too-small-timestep stops of the converter decks").

One conversion costs 32.2 CPU-s at tt in a deck of eight (the sine bench,
1,032 CPU-s for 32 conversions, run by hand under /usr/bin/time), against
the budget's 35 CPU-s, a trim with its second measurement of the chosen
code about 23 CPU-s a seed on the comparator alone against 1 CPU-min, and a
model bench run about 18 CPU-s against 30 CPU-s (both in the CI run above:
3.9 CPU-min for 10 seeds and 9.1 CPU-min for 30 runs). The simulation budget note
breaks the benches into conversions or decisions, timepoints and CPU a
timepoint.

## 5 The 12-bit variant

cassar12 is the same macro with 12 bits: the same pins with DOUT widened to
12 bits, the same supplies, references, clock and full scale, so 1 LSB is
0.390625 mV. Each array holds 1024 units of 2 x 2 um (6.47 pF a side),
whose three top weights are seven equal segments of 128 units. D1 moves
four segments, D2 two and D3 the last, and the SAR control decodes them so
that the segments at VRT on the P side are always ranks 1 to k, a
thermometer code. The variant reuses the 10-bit drivers and ready detector,
and has its own sampler, a bootstrapped NMOS switch a side in an isolated
p-well, and its own comparator, whose integrating nodes are about five
times larger for a .noise estimate under 90 uV rms at tt. The SAR control
is the file of the 10-bit macro with BITS = 12, run through d_cosim.
`make test` signs the variant off with the 10-bit configurations, and
`signoff sim signoff/cassar12.toml BENCH --corner tt` runs one of its
benches.

```
            CLK (track high 3 us, convert low 7 us)
             |
  VINP --[bootstrapped sampler]-- TOPP --+------------------+
  VINN --[bootstrapped sampler]-- TOPN --|--+               |
                                         |  |   [comparator + trim] <-- TRIM[5:0]
  [array P: S1..S7, C6..C0]--------------+  |      ^ CLKC     | OUTP, OUTN (raw)   | DEC (latched)
  [array N: S1..S7, C6..C0a]----------------+      |          v                    |
         ^ bottom plates                           +-- [ready detector] <-- EN     |
         |                                                    | READY              |
  [drivers P x15, N x14] <-- switch gates x 75 -- [SAR control, segment decoder] <-+
   VRT VCM VRB                                                ^ CLK, RST_N
                                                              |
                                                       DOUT[11:0], DONE
```

The table below gives the variant's locked rows and the project's own rows
for it, with the figure of the latest run and the run that made it. Every
figure comes from the schematic: no cell of the variant is drawn yet, and
its model, logic bench and routed SAR control come later (signoff/pending).

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| sine12_tt | at least 68 dB | SNDR 75.8 dB, SFDR 78.9 dB at tt, 4 decks of 8 consecutive conversions, coherent, no window, no deck retried; like the 10-bit record, 32 samples read an ideal quantiser high | schematic, CI run of section 4 |
| dc_linearity12 | at most 3 LSB | 0.46 and 0.39 LSB at tt, 0.77 and 0.46 LSB at slow_cold, 0.57 and 0.46 LSB at fast_hot (seeds 1 and 2), at eight levels from -0.72 V to +0.72 V; codes of the outer levels 141 and 3954 (tt), 147 to 148 and 3949 (slow_cold), 134 and 3960 (fast_hot); best-fit gain 1.034, 1.031 and 1.038 codes per input LSB, offset -0.84 to +0.73 LSB; no deck retried. Trim in the converter's own session, 32 to 34 decisions: codes 32 and 33; the offsets that chose them read -0.3 to +0.3 mV on the trim's bisection to 0.1 mV, biased towards zero and not measured again; untrimmed -0.1 to +0.7 mV | schematic, CI run of section 4 |
| decision_margin12 (own row) | at least 1 us | 3.64 and 3.86 us at slow_cold (seeds 1 and 2), the least over the eight levels and three levels placed +0.05, -0.05 and +1.05 LSB from the trim's reading of the trip point, which has a resolution of 0.1 mV, so their residues at D1 are a few tenths of an LSB at most | schematic, CI run of section 4 |
| dec_setup12 (own row) | at least 2 ns | DEC settled 4.16 to 4.26 ns before READY falls at fast_hot, 5 seeds, at +-0.5 LSB of 12 bits about each seed's trip point | schematic, CI run of section 4 |
| power12 (own row) | at most 8 uW | 1.34 uW at tt: analog blocks 1.080 uW (VDDA, of which the comparator takes most), interface cells 0.114 uW, reference charge 0.149 uW; the 12-bit SAR control's share comes with its routed netlist (pending) | schematic, CI run of section 4 |

The blocks were designed with the benches below, run by hand with `signoff
sim signoff/cassar12.toml BENCH` on the schematic; each note gives every
figure and the failures met.

| Block | Figure | Bench and note |
|---|---|---|
| comparator | .noise estimate 77.9 uV rms at tt, 67.6 at slow_cold and 92.3 at fast_hot (code 32); trim monotonic at the three corners, 26.0 and 25.2 mV from code 32 down and up at tt, steps at most 0.87 mV; production trim of the comparator alone over 10 seeds at tt: untrimmed -1.85 to +1.75 mV, residual -0.31 to +0.40 mV with standard errors of about 0.027 mV; decision time at 0.5 LSB of 12 bits 21.5, 29.4 and 19.8 ns and a decision cycle of 150, 267 and 97 ns at tt, slow_cold and fast_hot; 656 fJ a decision at tt | cmpnoise12, trimchar12, trim12, comparator12 (note "Comparator of the 12-bit variant") |
| sampler | SFDR 111.9 dB at tt with the final comparator as input load, and 113.3 dB at slow_cold and 99.6 dB at fast_hot with the comparator's first copy, for the -1 dBFS 21 kHz tone on the 12-bit array, above the simulator's floor of about 2.5 uV rms; Ron 50 to 69 Ohm over 0.2 to 1.0 V; one period lost after power-up at tt and slow_cold; every terminal pair within 1.37 V | sampler12, sampler12_start (note "12-bit sampler") |
| drivers and ready detector | the 10-bit cells serve: every move settles on the top plate to 1/4 LSB of 12 bits within 185 ns at slow_cold over 5 seeds (D1, four segments with the held ones returning to VCM), against a settle delay of 229 ns | held12, run again with the final bootstrapped sampler, 161.8 to 184.6 ns for D1 as with the first sampler copy (note "Held segments and groups of the 12-bit array") |
| SAR control | the segment decoder on every path of D1 to D3: 56 checks in Icarus and 56 through d_cosim, with the codes of 8 conversions | tests/logic/cassar_sar12_tb.sv, tests/cosim/segments12.sp (`make test`) |

One 12-bit conversion took 60.7 CPU-s at tt on the first schematic, with
the 10-bit sampler and comparator copied as the variant's first cells, and
67 CPU-s with its own cells (the sine12 bench by hand under
/usr/bin/time, at a load of 4 to 8 on 8 cores; simulation budget note),
and 75 CPU-s in the CI run of section 4, at a load of about 10.
