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

RESULTS

## 4 Difference against OpenSTA

DIFFERENCE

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
