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

The table below gives each figure of the specification as the latest run
measured it. Every transistor figure comes from the schematic with estimated
wire loads, since nothing is drawn yet, and was made by `signoff run
signoff/cassar.toml` on a fresh clone (the CI run recorded in section 4)
unless the row names another run. Rows that are not met, or not built,
stand in signoff/pending, which CI prints.

RESULTS_TABLE

The converter decks run Gear integration with a tight tolerance. The kit's
MOS and MIM models still stop now and then on a too-small timestep at a
comparator edge, so a stopped run is run again with another tolerance, at
most twice, and every bench prints the number of such retries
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
besides it are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys,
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

RUN_TIME
