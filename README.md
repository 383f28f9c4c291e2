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

The table below gives each row of the specification with the figure of the
latest run and the run that made it. The comparator is drawn, and every
converter figure below comes from the schematic of the other blocks with
the extracted comparator. Rows that are not met, or not built, stand in
signoff/pending, which CI prints.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| sine_tt | at least 56 dB | SNDR 62.6 dB, SFDR 66.9 dB, no deck retried | schematic with the extracted comparator, CI run of section 4 (32 single-conversion decks) |
| decision_margin | at least 1 us | 4.44 us at slow_cold, no deck retried; two of the six near-edge codes read 1 below their ideal code (511 for 512, 509 for 510), as a converter offset between -0.05 and -0.5 LSB at trim code 32 gives | schematic with the extracted comparator, CI run of section 4 |
| sampler_sfdr | at least 62 dB | 71.8 dB at slow_cold (SNDR 68.8 dB, Ron at most 5.45 kOhm) with the halved switches; 33.8 dB with the planted sampler fault | schematic, CI run of section 4 (the fault through `make check-sampler`) |
| trimmed_offset | within 0.8 mV | -0.20 to +0.36 mV over 10 seeds at tt (untrimmed -7.45 to +3.35 mV, codes 18 to 38, noise estimate 165 to 169 uV rms), 54 to 60 decisions a seed, no decision timed out, no retry. Step between the found code and the next 0.32 to 0.72 mV, read with the bisection's 100 uV resolution; range from code 32 to either end estimated at 12 to 20 mV from the mean step between code 32 and the found code | extracted comparator with its ready detector load, CI run of section 4 |
| trimmed_offset_extracted | within 0.8 mV | -0.20 to +0.36 mV over 10 seeds at tt (untrimmed -7.45 to +3.35 mV, codes 18 to 38), kit inverters in place of the ready detector; kit DRC clean, LVS matching 65 devices and 14 ports, planted layout fault caught by LVS; SIGNOFF PASS | extracted comparator alone, CI run of section 4 (`signoff run signoff/comparator.toml`) |
| logic_reset | 0 | 0 unknown outputs | RTL in Icarus, `signoff sim signoff/cassar.toml logic` |
| dc_linearity | at most 3 LSB | 0.58 and 0.46 LSB at tt, 0.39 and 0.49 LSB at slow_cold, 0.46 and 0.41 LSB at fast_hot (seeds 1 and 2); best-fit gain 1.061, 1.054 to 1.055 and 1.070 codes per input LSB, offset 0.00 to 0.24 LSB. Trim in the converter's own session, 47 to 51 decisions: untrimmed 4.1 and -2.7 mV, codes 39 and 27 (tt); 3.9 and -2.7 mV, codes 41 and 26 (slow_cold); 4.3 and -2.3 mV, codes 38 and 28 (fast_hot); residuals within 0.40 mV; step at the found code 0.32 to 0.80 mV, range from code 32 to either end estimated at 18.6 to 18.8, 14.2 to 14.8 and 21.5 to 21.6 mV. One level deck at slow_cold (seed 2, its first level) stopped on a too-small timestep, ngspice naming node vcm, in the settle delay before D1, and passed on its retry. The same six runs with the 8 levels in one deck, alternating between the ends of the range, gave the same codes, with the same one stop and retry | extracted comparator, `signoff sim` of the convert bench at each corner by hand through a copy of the configuration with its time-out raised, on the commit of section 4 (about 30 minutes of two cores a corner); in CI the bench is cut at 2 minutes (pending) |
| power | at most 8 uW | 0.49 uW VDDA, 0.07 uW interface cells (input buffers and the switch-gate inverters), 0.05 uW references; the routed SAR control is not built, so no total | schematic with the extracted comparator, CI run of section 4 |
| model_agreement, model_sndr, model_sfdr | | the model is not built | pending |
| logic_bench, flow rows | | not built | pending |

The comparator trims its offset with a static bank of MOS gate capacitors
on its integrating nodes, one device of 2^k fingers a bit and side, set by
the static trim pins. The comparator alone reads, from its own benches on
the schematic at tt, slow_cold and fast_hot: decision time at 0.5 LSB of
10.4, 15.4 and 9.0 ns, settle delay of 103, 199 and 56 ns, 154, 143 and
210 fJ a decision at code 32, and an input noise of 186, 164 and 222 uV rms
(a .noise estimate, since ngspice has no periodic noise analysis). Its trim
step is 0.74, 0.61 and 0.88 mV a code near code 32, with a range of -27.0
to +26.1, -20.8 to +20.1 and -33.8 to +32.6 mV (comparator, cmpnoise and
trimchar benches, run through a copy of the configuration before the bank
replaced the kick-line bank, as doc/notes/comparator-trim-bank.md records;
the settle delay is the ready detector's, from the first cut). With
the present ready detector, whose trip stage carries 10 fF on db and dd,
the comparator bench reads a settle delay of 120, 226 and 71 ns and a
decision cycle of 138, 251 and 85 ns at tt, slow_cold and fast_hot
(`signoff sim` of the comparator bench by hand on the commit of section 4,
its window lengthened to 1.2 us at tt and 1 us at the others).

The comparator layout (layout/comparator.py, plotted in
doc/comparator_layout.png) is drawn from the kit's KLayout device PCells.
The input pair is a common-centroid quad with dummies, and the integrating
capacitors, latch, control-line inverters and the two trim banks are
mirrored about the pair's axis. Each trim weight is one PCell of 2^k
fingers, in two rows below the core. The cell measures 66.0 x 46.2 um
(3048 um2), passes the kit's DRC with no violation and matches its
schematic in LVS (65 devices, 14 ports). The project's own rule script
counts no LU.b and no wide-metal spacing violation on it.

The block benches were also run at four crossings outside the lock's
corners (slow MOS with fast passives, fast MOS with slow passives, and fast
and hot at 1.08 V, besides slow and cold). Their generated record,
doc/crossings.md, lists every figure and each miss; in its last run, on
the present circuit, every figure met its limit or budget (note "Misses at
the corner crossings").

The converter decks run Gear integration with reltol 1e-4 and a shunt of
1 TOhm from every node to ground, which leaks under 1 pA. Without the shunt
the floating top plates and the ready detector's dynamic nodes stopped
decks on a too-small timestep. With it the stops were rarer but not gone:
they fell where the ready detector's trip stage trips, inside one long
step of its slow ramp. That stage has since lost its feedback device and
carries 10 fF on each of its two nodes, and the sine (32 decks), timing (6
decks) and power decks then ran with no stop (design note
"Too-small-timestep stops of the converter decks"). One convert level deck
at slow_cold still stops, where the time step has grown to 74 ns over the
settle delay's ramp, and passes on its retry. A stopped deck or trim
session is run again with a tighter tolerance (reltol 5e-5, then 3e-5),
never a looser one, and every bench prints the number of such retries
(sim_retries). Each converter deck still converts one sample; the decks of
consecutive conversions that stopped before the fix have not been run
again. The notes in doc/notes/ give the failures met and their fixes.

The production trim (scripts/trim.py) drives one interactive ngspice
session a run, so the circuit and its mismatch draw load once. It alters
the trim and offset sources between decisions, and a vote of three ends as
soon as two agree. The trim bench clocks the comparator alone from a kit
buffer. The convert bench trims the whole converter in a session that keeps
the 3 us track phase and ends each conversion shortly after D1.

## 2 Use

Three commands cover the work. Each builds what it needs from source first
(the array netlist from circuit/cdac.tcl and the d_cosim library of the SAR
control).

| Command | What it does |
|---|---|
| `make convert` | runs the whole converter on transistors at typical on the 32-sample sine record and prints its codes, SNDR and SFDR |
| `make test` | runs the measurement, trim, crossings record, d_cosim, logic and layout rule tests and the rule measurement on the comparator layout, then `signoff run` on each configuration in signoff/, and closes with a line `N passed, N failed` |
| `make crossings` | runs the block benches once at four crossings of process, supply, temperature and passives outside the lock's corners, and writes the record doc/crossings.md (about 11 CPU-min, not part of `make test` or CI) |

The project needs the `signoff` command, which is installed on the
project's machines and is its sign-off. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing
item stands in signoff/pending, which `make test` prints. The tools used
besides it are ngspice 45 with d_cosim, Verilator, Icarus Verilog,
tclsh with tcllib, Python 3 and KLayout's Python module (in $PYTHON_EXE),
all from the machine image or Debian's packages.

## 3 Files

The tree below shows where each part lives.

| Folder | Contents |
|---|---|
| circuit/ | one block a file, the top level (cassar.spice), the array generator (cdac.tcl) and its output |
| rtl/ | SAR control, its d_cosim wrapper, build and test rules |
| benches/ | ngspice decks, trim templates and command benches |
| scripts/ | spectrum and line-fit measurements and the crossings record (Tcl), production trim and deck runner (Python) |
| layout/ | comparator layout script, own LU.b and wide-metal rule measurement, layout plot |
| signoff/ | configuration, locked limits copies, pending list |
| tests/ | measurement, trim and crossings-record tests, d_cosim and logic tests, planted faults, cases/ written here |
| doc/ | design review table, design notes, layout plot |

## 4 Run time

The whole CI job, `.ci/run` in a fresh clone with an empty HOME, was timed
twice on 2026-12-25 on the commit "Drivers without decode, gate inverters
in the SAR control, ready detector trip stage without feedback; decks end
before the next track phase", each under `/usr/bin/time -v`:

| Command | Cores | Wall time | CPU | Result |
|---|---|---|---|---|
| `bash .ci/run`, alone on the machine | 8 | 21.7 min | 119.7 CPU-min | `make test` "7 passed, 0 failed"; SIGNOFF OPEN on signoff/cassar.toml (every failing row pending), SIGNOFF PASS on signoff/comparator.toml |
| `taskset -c 0,1 bash .ci/run`, while hand runs of the convert bench used the other six cores | 2 | 66.7 min | 114.3 CPU-min | the same |

Both are within the targets of 30 minutes on 8 cores and 85 minutes on 2.
The commits after the timed one change documents, comments of
circuit/sar.spice and circuit/readydet.spice, the generated crossings record and the comparator
bench's window; no bench of `make test` runs the comparator bench, so the
job is the one that was timed. `bash .ci/run` was run once more, alone on
the 8 cores, on the commit "README and driver note: what changed after the
timed commit; driver figures are schematic": it passed in 19.2 minutes and
103 CPU-min with the same verdicts and the same sine, timing and power
figures; after it only a README commit and a comment of
circuit/readydet.spice changed.
With four cores or more `make test` runs the two configurations side by
side; on two it runs them in turn. The convert bench, which cannot finish
in CI yet (pending), is cut at 2 minutes (1 minute times the
configuration's patience of 2) in each of its six runs.

The CPU of each bench in the two-core run is given below. It was read from
/proc every 2 s for every process working in the clone; those figures add
up to 110 of the 114 CPU-min. Processes that had ended before the sampling
began (the build, the unit tests and the first two convert runs) and the
fault runs, which work in a copy of the tree, are not in the table.

| Configuration | Bench | Runs | CPU |
|---|---|---|---|
| signoff/cassar.toml | sine | 32 single-conversion decks at tt | 51.6 CPU-min |
| signoff/cassar.toml | trim | 10 seeds at tt | 15.2 CPU-min |
| signoff/comparator.toml | trim | 10 seeds at tt, extracted comparator alone | 15.5 CPU-min |
| signoff/cassar.toml | timing | 6 decks at slow_cold | 10.0 CPU-min |
| signoff/cassar.toml | power | one deck of five periods at tt | 7.8 CPU-min |
| signoff/cassar.toml | convert | 6 runs cut at 2 minutes (4 of them sampled) | 6.5 CPU-min |
| signoff/cassar.toml | sampler | one deck at slow_cold | 2.3 CPU-min |
| signoff/comparator.toml | DRC, LVS, extraction | once | 0.4 CPU-min |

`signoff run` printed these wall times for its checks in the two-core run:
spec of signoff/cassar.toml 52.7 min, its faults (the sampler bench clean
and with the planted fault) 4.5 min, spec of signoff/comparator.toml 8.8
min and its DRC, LVS and extraction 0.4 min. In the eight-core run they
were 17.1, 3.9, 9.6 (beside the other configuration) and 0.7 min.

The converter decks run Gear with reltol 1e-4, and the simulation budget
note breaks their cost into decisions, timepoints and CPU a timepoint. One
conversion costs about 86 CPU-s at tt run alone and 97 CPU-s in the
two-core job, against the budget's 45 CPU-s, and one trim about 1.5 CPU-min
a seed in CI against 1 CPU-min.
