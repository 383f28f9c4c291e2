# Routed SAR control power at transistor level

## 1 Design

scripts/gatespice.py simulates the routed SAR control at transistor level
in ngspice, on the inputs that the power bench recorded, and reads the
mean power drawn from VDDD over the bench's own window. It writes its deck
from the routed netlist and its parasitics, so it depends on the ports of
the SAR control and not on its cells or their count. The table below lists
what the deck holds.

| Part | Deck |
|---|---|
| cells | every instance of 6_final.v as its .subckt from the kit's sg13g2_stdcell SPICE, pins in the .subckt's order, VDD on VDDD and VSS on ground; cells without devices (fill) are left out, tie cells and any decap or antenna cell stay |
| open pins | a node of their own each |
| nets | the total capacitance of each *D_NET line of 6_final.spef as one capacitor to ground, coupling included; nets joined by an assign add up |
| inputs | CLK, RST_N, READY and DEC as the edges of logic_inputs.txt at VDDD/2, each a 1 ns ramp centred on the recorded crossing, through sg13g2_buf_1 |
| outputs | 10 fF and one sg13g2_inv_1 input on every output |
| supplies | VDDD at the recording's final supply; the input buffers and output inverters on a second supply at the same voltage |
| models | sg13_lv at tt, 27 C |
| solver | trapezoidal, reltol 1e-4, chgtol 1e-16, rshunt 1 TOhm, one thread |

The inputs are replayed as edges and not as the recorded waveforms, so the
ports are driven by the driving cell of the flow's constraints and see the
crossings that the power bench's Icarus replay uses. The 10 fF and the
inverter are the load that the constraints' set_load stands for.

The script integrates the current of VDDD over the window (trapezoids,
interpolated at the window's ends) and checks the charge against ngspice's
own integral to 0.5 %. It prints the mean power logic_spice_uw, the energy
a conversion (the window's energy over the CLK falls inside it), the cell
and net counts, the codes at each DONE rise in the window, the CPU and the
retries. A run that stops on a too-small timestep is run again at reltol
5e-5 and then 3e-5.

## 2 Use

`make logic-power-spice` runs it on the routed netlist of build/flow with
the inputs and window of the last power bench run at tt, which
`signoff sim signoff/cassar.toml power --corner tt` writes below
build/signoff/cassar.sim.power/spec/power/tt. `POWER_RUN=folder` names
another run folder, which must come from the same routed netlist. The deck
and its results go to build/gatespice/spice. The target is not part of
`make test` or CI. The tests of the deck writer and the integration
(tests/test_gatespice.py) run in the test-flow group.

## 3 Results

The first run below used the routed netlist and SPEF of the commit
"Review table: findings R23 to R27 and P6 to P10 drafted, R1's cover on
the model's own offset path", the first CI run of 2026-12-26, and the
recorded edges of a power bench run at tt on the same commit (`signoff sim signoff/cassar.toml power --corner tt`,
then `make logic-power-spice`). The deck simulated every one of the 152
cells and 156 nets, 526 fF of wire capacitance in all, over 51 us, and
read its window of 21 to 51 us.

| Figure | Transistor level (ngspice) | OpenSTA (power bench) |
|---|---|---|
| routed SAR control | 0.580 uW | 0.596 uW |
| energy a conversion (3 conversions in the window) | 5.80 pJ | 5.96 pJ |
| codes at DONE in the window | 430, 989, 77 | the replay's 121 checks, 0 mismatches |

ngspice's own integral of the VDDD current, 14.51 pC over the window,
agrees with the script's. No deck stopped (sim_retries 0). The run took
1,607 s of ngspice time and about 14.6 CPU-min on a machine of 8 cores
whose load stood between 10 and 13, beside a CI run.

The CI run of 2026-12-26 (README, section 4) synthesised the control to
148 cells (note "SAR control through the OpenROAD flow", section 5), and
the target was run again on its netlist, SPEF and power bench folder
(`make logic-power-spice POWER_RUN=build/signoff/cassar/spec/power/tt` in
the CI clone), on a machine with nothing else running.

| Figure | Transistor level (ngspice) | OpenSTA (power bench) |
|---|---|---|
| routed SAR control, 148 cells, 519 fF of wire | 0.550 uW | 0.589 uW |
| energy a conversion | 5.50 pJ | 5.89 pJ |
| codes at DONE in the window | 430, 989, 77 | |

That run took 684 CPU-s of ngspice (11.4 CPU-min), with no retry.

The plan's budget for the redrawn control is 4 pJ a conversion at
transistor level (0.4 uW) and about 6 pJ as OpenSTA reads it. OpenSTA's
reading meets its line, and the transistor-level figure misses its own by
1.8 pJ, so the row stands in signoff/pending. The split at transistor level
was not measured. OpenSTA puts 0.339 uW of its 0.596 uW (3.4 pJ a
conversion) in the logic, buffers and wires, 0.134 uW in the four sequence
flops and 0.099 uW in the ten latches (note "SAR control redrawn for
energy"). By a count of C x V^2 alone, the 57 output nets, each loaded with
the 10 fF and kit inverter of the constraints, take about 0.8 pJ of it: the
27 switch-gate nets that rise and fall once a conversion and the DOUT bits.

## 4 Difference against OpenSTA

The two readings differ by 2.7 % on the first netlist and 6.7 % on the
CI run's, well inside 20 %. For the first control
the review of the fourth landing read 2.69 uW at transistor level against
OpenSTA's 4.03 uW, a third less, because
OpenSTA adds each flop's unconditional clock-pin group on top of its
conditional groups, about 32 fJ a flop and clock cycle. The redrawn control
clocks each of its six flops only a few times a conversion, so that group
adds little, and the rest of the power is the switching of nets, which both
readings count alike.

## 5 Too-small-timestep stops

The first decks stopped on a too-small timestep (1.25e-19 s) within the
first conversion, each at an input edge, and ngspice named a node that did
not switch there. The stops moved but stayed with Gear at reltol 1e-4, 5e-5
and 3e-5, with KLU, with itl4=100, with rshunt, and with trapezoidal
integration at reltol 1e-4 and 5e-5. Backward Euler passed, at six times
the timepoints. A cell's nodes hold a few fC, below ngspice's default
chgtol of 10 fC, so the truncation error bounds no step across a
switching edge and Newton is left to fail there, as met before in the
ready detector (note "Too-small-timestep stops of the converter decks").
chgtol=1e-15 stopped at the same point as the default, and 1e-16 carried
the first conversion through, so the deck runs with 1e-16.

## 6 Codes read from a wider output file

The first run on the CI commit's netlist finished its transient and then
stopped in the script: the reader of the wrdata files wanted exactly the
columns that it was asked for, while outputs.txt holds every output of the
control and the codes need only DONE and DOUT. The reader now takes a
subset where the caller asks for one (tests/test_gatepower.py keeps the
exact check for the other callers), and the finished run was read again
with `--reread`, which checks that the deck in the folder is the one that
the inputs give before it reads the results.
