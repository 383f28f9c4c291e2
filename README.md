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
  [drivers P x9, N x8] <-- UP[8:0], DN[8:0] -- [SAR control] <-----------+
   VRT VCM VRB                                     ^ CLK, RST_N
                                                   |
                                            DOUT[9:0], DONE
```

## 1 Results

The table below gives each row of the specification with the figure of the
latest run and the run that made it. Every transistor figure comes from the
schematic with estimated wire loads, since nothing is drawn yet. Rows that
are not met, or not built, stand in signoff/pending, which CI prints.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| sine_tt | at least 56 dB | SNDR 60.9 dB, SFDR 62.0 dB, two decks retried | schematic, `signoff sim signoff/cassar.toml sine --corner tt` (32 single-conversion decks) |
| decision_margin | at least 1 us | 4.78 us at slow_cold, every code equal to the ideal one | schematic, `signoff sim signoff/cassar.toml timing --corner slow_cold` |
| sampler_sfdr | at least 62 dB | 72.7 dB at slow_cold (SNDR 70.8 dB, Ron at most 2.72 kOhm); 34.1 dB with the planted sampler fault | schematic, `signoff sim signoff/cassar.toml sampler --corner slow_cold` |
| trimmed_offset | within 0.8 mV | -0.28 to +0.20 mV in 8 of 10 seeds at tt (untrimmed -1.35 to +3.25 mV) | comparator schematic, trim bench in the first CI run; seeds 9 and 10 were not reached |
| logic_reset | 0 | 0 unknown outputs | RTL in Icarus, `signoff sim signoff/cassar.toml logic` |
| dc_linearity | at most 3 LSB | not measured, the bench times out | pending |
| power | at most 8 uW | 0.37 uW VDDA, 0.05 uW interface buffers, 0.05 uW references; the routed SAR control is not built | schematic, `signoff sim signoff/cassar.toml power --corner tt` |
| model_agreement, model_sndr, model_sfdr | | the model is not built | pending |
| logic_bench, flow rows | | not built | pending |

The comparator alone reads, from its own benches on the schematic at tt,
slow_cold and fast_hot: decision time at 0.5 LSB of 10.5, 16.0 and 8.8 ns,
settle delay of 103, 199 and 56 ns, 178, 165 and 234 fJ a decision, and an
input noise of 185, 162 and 222 uV rms (a .noise estimate, since ngspice has
no periodic noise analysis). Its trim step is 0.65, 0.37 and 1.18 mV, with a
range of +-21, +-12 and +-39 mV (comparator, cmpnoise and trimchar benches).

The converter decks run Gear integration with a tight tolerance. The kit's
MOS and MIM models still stop now and then on a too-small timestep at a
comparator edge, so a stopped run is run again with another tolerance, at
most three times, and every bench prints the number of such retries
(sim_retries). The notes in doc/notes/ give the failures met and their
fixes.

## 2 Use

Two commands cover the work. Both build what they need from source first
(the array netlist from circuit/cdac.tcl and the d_cosim library of the SAR
control).

| Command | What it does |
|---|---|
| `make convert` | runs the whole converter on transistors at typical on the 32-sample sine record and prints its codes, SNDR and SFDR |
| `make test` | runs the measurement, trim, d_cosim and logic tests, then `signoff run` on each configuration in signoff/, and closes with a line `N passed, N failed` |

The project needs the `signoff` command, which is installed on the
project's machines and is its sign-off. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing
item stands in signoff/pending, which `make test` prints. The tools used
besides it are ngspice 45 with d_cosim, Verilator, Icarus Verilog,
tclsh with tcllib and Python 3, all from the machine image or Debian's
packages.

## 3 Files

The tree below shows where each part lives.

| Folder | Contents |
|---|---|
| circuit/ | one block a file, the top level (cassar.spice), the array generator (cdac.tcl) and its output |
| rtl/ | SAR control, its d_cosim wrapper, build and test rules |
| benches/ | ngspice decks, trim templates and command benches |
| scripts/ | spectrum and line-fit measurements (Tcl), production trim and deck runner (Python) |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | measurement and trim tests, d_cosim and logic tests, planted faults, cases/ written here |
| doc/ | design review table, design notes |

## 4 Run time

The CPU time of each bench, as measured here on the machine of 8 cores, is
given below. The converter benches run Gear with reltol 1e-4 and split their
records into decks of one conversion, which run four at a time.

| Bench | Corner | Wall time | Note |
|---|---|---|---|
| sampler | slow_cold | 1.9 min | one deck |
| timing | slow_cold | 5.0 min | 6 decks, 8.7 CPU-min |
| power | tt | 6.6 min | one deck, averaged over three periods |
| sine | tt | 13.1 min | 32 decks, 45 CPU-min |
| trim | tt | 10 to 20 min a seed | about 27 comparator decks a seed |
| convert | every corner | past its 10-minute time-out | about 26 converter trim decks and 8 level decks a run |
| logic | none | 2 s | Icarus |

No whole `signoff run` finished in this session. The first one on a fresh
clone was stopped after 25 minutes, once its sine bench had failed on three
stopped retries of one long deck, and the benches were then split into the
single-conversion decks above. A second run on a fresh clone passed the
build, the measurement, trim, d_cosim and logic tests and the lock check,
and had finished the timing bench (4.78 us, every code ideal) when this
record was written. With the convert bench held to its time-out,
a whole run is projected at about 45 minutes on 8 cores and over 2 hours on
2 cores, which is past CI's limit there. The plan's target of 25 minutes on
8 cores is not met.
