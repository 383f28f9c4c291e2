# cassar datasheet

cassar is a 10-bit, 100 kS/s differential successive-approximation ADC hard
macro on IHP SG13G2 for the digitiser of a wearable ECG and EEG front end. It
samples the input on the top plates of two binary cap_cmim arrays and
switches every bottom plate from VCM, so the first decision is taken on the
sampled charge and 256 units a side give 10 bits. A StrongARM comparator
with a 6-bit capacitive offset trim decides, an XOR of its raw outputs times
an asynchronous loop, and a small SystemVerilog SAR control stores each
decision. No block draws a bias current, so the power scales with the
conversion rate.

Every figure below names its source: the model, the schematic (which here
always carries the extracted comparator) or the extracted layout. Unless a
line says otherwise, the figures come from the CI run named in section 4.

## 1 Pins

The macro has the pins below. Bus pins are written TRIM5 ... TRIM0 in SPICE.

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input about a common mode of 0.6 V; the codes span about 0.22 V to 0.98 V on each input (section 5) |
| VRT, VCM, VRB | reference in | 1.0 V, 0.6 V and 0.2 V, each characterised from a source of 1 kOhm |
| VDDA, VSSA | supply | analog blocks |
| VDDD, VSSD | supply | SAR control and interface cells |
| CLK | digital in | conversion clock, high 3 us (track) and low 7 us (convert) at 100 kHz |
| RST_N | digital in | asynchronous reset, active low |
| TRIM[5:0] | static in | comparator offset trim code, offset binary, 32 at mid-range |
| DOUT[9:0] | digital out | output code, offset binary, 512 for an input just above zero |
| DONE | digital out | rises once DOUT holds the new code, falls at the next sampling instant |

## 2 Timing

The falling edge of CLK is the sampling instant. The samplers open, the
first decision is taken on the sampled charge, and each of the next nine
decisions moves one array group from VCM to VRT or VRB. The ready detector
clocks the comparator a settle delay after each move, and the SAR control
stores the latched decision DEC on the falling edge of READY. After the
tenth decision one more comparator cycle ends the conversion: DOUT takes
its code on the tenth READY fall and DONE rises on the next one, a whole
decision cycle later. The host reads DOUT on the rising edge of DONE. DOUT
holds its code while DONE is high, until the next sampling instant, and
shows 512 and then the trial code while a conversion runs.

When CLK rises, every bottom plate returns to VCM and the samplers close.
A conversion that has not finished by then ends there: its pending bit
reads 1 and every later bit 0, and DONE rises with CLK. A comparator can
only hang on a residue near zero, so when the stalled decision is still
pending at CLK's rise the code is within 1 LSB of the ideal one. When the
stalled decision s resolves in the last decision cycle before CLK rises,
the SAR control stores it and sets the next bit pending, so DOUT reads the
decided bits, a 1 at bit s+1 and 0 after it. That code lies the weight of
bit s+1 from the ideal one (256 LSB after D1, 128 LSB after D2, and
halving with each later decision), and if the decision was stored less
than 10 ns before CLK rose, DOUT changes less than 10 ns before DONE rises
(the logic bench's listed miss clk_after_store, open in the project's
pending list). The case needs a hang of more than 4 us that then resolves
within one decision cycle of the window's end. In the timing bench the
levels that leave residues of 0.05 LSB at D1, D9 and D10 at slow_cold
still finish with 4.40 us of the window left (decision_margin), and a
decision that the comparator's input noise (about 190 uV rms, .noise
estimate) does not resolve within that time is not expected.

The table below gives the loop's timing on the extracted comparator with
the ready detector (comparator bench, by hand with `signoff sim`, see the
project's README section 1) and the converter's decision margin.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| settle delay | 123 ns | 229 ns | 73 ns |
| comparator, 0.5 LSB input | 11.7 ns | 16.5 ns | 9.9 ns |
| decision cycle | 140 ns | 255 ns | 87 ns |
| DEC settled before READY falls | 5.3 ns | 8.0 ns | 4.2 ns |
| time left in the 7 us window, worst input | | 4.40 us (decision_margin) | |

The plot below shows one conversion of +0.3 V at tt: the top plates after
the sampling instant at 4 us and READY for each decision (wave bench,
schematic with the extracted comparator, `make plots`).

![One conversion at tt](conversion.png)

RST_N clears the SAR control at once. After reset DOUT reads 512 and DONE
is low until the first conversion. The SAR control stores each decision
once, in a latch that closes on the READY fall ending that decision, and
counts decisions in four Gray-coded flops that are clocked only when they
change, so its energy grows with the decisions and not with a clock tree. The trim pins are static and must be set
before the first sampling instant.

## 3 Operating conditions

The macro is characterised at the three corners below, with the references
at their nominal values through 1 kOhm, each input through 1 kOhm and CLK
with 2 ns edges through 100 Ohm.

| Corner | MOS | Supply (VDDA = VDDD) | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| slow_cold | slow | 1.08 V | 0 C | worst case |
| fast_hot | fast | 1.32 V | 70 C | best case |

The nominal full scale is 1.6 V peak to peak differential (+-0.8 V), so
1 LSB of the references is 1.5625 mV. The code gain of 1.054 to 1.070 narrows
the range that the codes span to about +-0.75 V and the input step of a
code to about 1.47 mV (section 5).

## 4 Performance

The table below gives every row of the specification, and the project's
own row dec_setup, from the CI run of the commit "12-bit convert deck
reaches its first level after the supplies; side-by-side sign-off runs on
half the cores each; convert12 time-out 30 min; notes on the d_cosim
vector order, the 12-bit line fit offset and the start-up stop; budget
note on the 12-bit conversion" (`.ci/run` on eight cores on 2026-12-26,
SIGNOFF PASS on all three configurations, the project's README section 4). The worst value is the one nearest its
limit over the row's corners and seeds, and the margin is its distance
from the limit. A stretch row gates nothing.

<!-- begin figures: generated by scripts/datasheet.py, do not edit -->
| Row | Limit | Worst value | Margin | Where (corner, seed) | Runs | Source | Status |
|---|---|---|---|---|---|---|---|
| dc_linearity | at most 3 LSB | 0.548 LSB | 2.45 LSB | tt sample 2 | 6 | schematic, extracted comparator | met |
| model_agreement | at most 1 LSB | 1 LSB | 0 LSB | tt sample 1 | 6 | model and schematic, extracted comparator | met |
| sine_tt | at least 56 dB | 62.6 dB | 6.64 dB | tt | 1 | schematic, extracted comparator | met |
| decision_margin | at least 1 us | 4.4 us | 3.4 us | slow_cold | 1 | schematic, extracted comparator | met |
| trimmed_offset | -0.8 to 0.8 mV | -0.546 mV | 0.254 mV | tt sample 7 | 10 | extracted comparator | met |
| sampler_sfdr | at least 62 dB | 71.2 dB | 9.19 dB | slow_cold | 1 | schematic | met |
| power | at most 8 uW | 1.18 uW | 6.82 uW | tt | 1 | schematic, extracted comparator, routed SAR control | met |
| power_stretch | at most 4 uW | 1.18 uW | 2.82 uW | tt | 1 | schematic, extracted comparator, routed SAR control | stretch, met |
| model_sndr | at least 58 dB | 59.1 dB | 1.11 dB | fast_hot sample 10 | 30 | model | met |
| model_sfdr | at least 72 dB | 67.7 dB | -4.26 dB | fast_hot sample 2 | 30 | model | stretch, not met |
| logic_bench | at most 0 | 0 | 0 | tt | 1 | RTL with the model | met |
| logic_reset | at most 0 | 0 | 0 | tt | 1 | RTL in Icarus | met |
| flow_slack_slow | at least 0 ns | 0 ns | 0 ns | tt | 1 | routed SAR control | met |
| flow_slack_fast | at least 0 ns | 0 ns | 0 ns | tt | 1 | routed SAR control | met |
| flow_violations | at most 0 | 0 | 0 | tt | 1 | routed SAR control | met |
| dec_setup | at least 2 ns | 4.06 ns | 2.06 ns | fast_hot sample 1 | 5 | extracted comparator | met |
| trimmed_offset_extracted | -0.8 to 0.8 mV | -0.546 mV | 0.254 mV | tt sample 7 | 10 | extracted comparator | met |
<!-- end figures -->

The spectrum below is the model's at tt on seed 1 (`make plots`), with its
parameters from the schematic and the extracted comparator. The model's
noise is a .noise estimate of the comparator with the sampled kT/C.

![Spectrum of the model at tt](model_spectrum.png)

## 5 Transfer characteristic

The convert bench applies eight levels evenly spaced from -0.72 V to
+0.72 V differential, which no gain scales, after the production trim in
the converter's own session. The table below gives, for each run of the CI
run of section 4, the gain error (best-fit slope less one), the offset of
the line at mid-scale, the codes of the outer levels, the largest distance
of a code from the line, and the model's agreement on the same levels.
The gain error comes from the top-plate parasitic, which attenuates every
move of the array but not the sampled charge.

<!-- begin transfer: generated by scripts/datasheet.py, do not edit -->
| Corner, seed | Gain error | Offset | Codes of -0.72 V and +0.72 V | Largest distance from the line | Model error | Model gain against fit |
|---|---|---|---|---|---|---|
| fast_hot, seed 1 | +6.93 % | +0.12 LSB (+0.18 mV) | 19 and 1004 | 0.47 LSB | 1 LSB | -0.051 % |
| fast_hot, seed 2 | +6.97 % | +0.00 LSB (+0.00 mV) | 19 and 1004 | 0.42 LSB | 1 LSB | -0.025 % |
| slow_cold, seed 1 | +5.40 % | +0.12 LSB (+0.19 mV) | 26 and 997 | 0.47 LSB | 1 LSB | +0.035 % |
| slow_cold, seed 2 | +5.45 % | +0.00 LSB (+0.00 mV) | 26 and 997 | 0.42 LSB | 1 LSB | -0.026 % |
| tt, seed 1 | +6.13 % | +0.12 LSB (+0.18 mV) | 23 and 1001 | 0.49 LSB | 1 LSB | -0.042 % |
| tt, seed 2 | +6.08 % | -0.12 LSB (-0.18 mV) | 23 and 1000 | 0.55 LSB | 1 LSB | +0.009 % |
<!-- end transfer -->

The codes clip at about +-0.8 V differential divided by the code gain,
since the gain makes each code narrower than 1.5625 mV at the input. The
table below gives the input range and the input step of one code at each
corner, from the best-fit gains of the CI run of section 4 (both seeds
within 0.05 % of each other). 60 fF of the top-plate parasitic that sets
the gain are wire estimates, so the drawn arrays will move these figures.

| Corner | Code gain | Differential input range | Each input (VCM 0.6 V) | Input step of one code |
|---|---|---|---|---|
| slow_cold | 1.054 | +-0.759 V | 0.220 V to 0.980 V | 1.482 mV |
| tt | 1.061 | +-0.754 V | 0.223 V to 0.977 V | 1.473 mV |
| fast_hot | 1.069 to 1.070 | +-0.748 V | 0.226 V to 0.974 V | 1.461 mV |

![Transfer and distance from the best-fit line of the DC levels](dc_levels.png)

## 6 Power

The power bench converts three levels across the range in three whole
periods at 100 kS/s at tt and integrates the charge drawn from each supply
and reference. The SAR control's share comes from its routed netlist at
gate level on the READY, DEC, CLK and RST_N edges of the same run, read by
OpenSTA with the typical Liberty and the routed parasitics. The table
below gives each part in the CI run of section 4.

<!-- begin power: generated by scripts/datasheet.py, do not edit -->
| Part | Power |
|---|---|
| analog blocks (VDDA) | 0.467 uW |
| interface cells (VDDD) | 0.074 uW |
| reference charge (VRT, VCM, VRB) | 0.049 uW |
| routed SAR control | 0.589 uW |
| total | 1.178 uW |
<!-- end power -->

The Walden figure of merit, P / (2^ENOB x fs), is given below from the
total power at tt and two SNDR figures of the same CI run. The long record
of the model is the fairer one: the 32-sample transistor record reads an
ideal quantiser about 2 dB high.

| SNDR taken | SNDR | ENOB | Figure of merit |
|---|---|---|---|
| model_sndr at tt, lowest of 10 seeds (model) | 59.7 dB | 9.62 bit | 15 fJ a conversion step |
| sine_tt, 32 samples (schematic, extracted comparator) | 62.6 dB | 10.11 bit | 11 fJ a conversion step |

The routed SAR control draws half of the total, 5.9 pJ a conversion as
OpenSTA reads it. The same routed netlist, run at transistor level in
ngspice on the same recorded edges over the same window (the kit's
standard-cell SPICE netlists with the SPEF's wire capacitance, `make
logic-power-spice` by hand on the netlist and power bench run of the CI
run), draws 0.550 uW, 5.5 pJ a conversion, 6.7 % below OpenSTA's reading
(note "Routed SAR control power at transistor level"). The table keeps
OpenSTA's figure, the higher one. Both exceed the plan's budget of 4 pJ a
conversion at transistor level, which stands open in the project's pending
list.

## 7 Area

Only the comparator is drawn. The table below gives its measured area and
estimates for the rest, each with its basis. The macro's outline is not
drawn yet, so the total is a sum of block areas without the top-level
routing.

| Block | Area | Basis |
|---|---|---|
| comparator with its trim bank | 2,677 um2 | drawn, 53.0 x 50.5 um, bounding box of the GDS from layout/comparator.py |
| two arrays of 256 cap_cmim units | about 7,500 um2, estimate | 2 x 2 um units at a pitch of about 3.4 um (the kit's 0.6 um MIM space and 0.6 um Metal5 enclosure at group edges), 5,900 um2, with a ring of dummy units |
| 17 drivers, two samplers and the ready detector | about 600 um2, estimate | 102 MOS at about 6 um2 each with their spacing |
| interface cells (45 sg13g2_inv_1, 4 sg13g2_buf_1, 1 sg13g2_buf_2) | 283 um2 | cell areas of the kit's Liberty |
| SAR control, routed | 9,216 um2 | 96 x 96 um block from the stock flow, 1,660 um2 of cells (148) in a 3,721 um2 core that the platform's power straps set (note "SAR control through the OpenROAD flow") |
| sum | about 20,300 um2 (0.020 mm2), estimate | |

![Comparator layout](comparator_layout.png)

The routed SAR control takes almost half of the sum, mostly in the flow's
ring margin and power straps around a small core, so a hand floorplan of
the macro would place its cells in far less.

## 8 Offset trim

The comparator's offset is trimmed by a static bank of MOS gate
capacitors on its two integrating nodes, one gate a bit and side, whose
width (5.12 um down to 0.15 um, 0.45 um long) sets its weight. TRIM is
offset binary: code 32 is mid-range, and a higher code raises the trip
point of the converter's input. The production trim (scripts/trim.py)
sets both inputs to VCM, takes the majority of repeated first decisions,
searches the six bits, then measures codes c and c+1 and keeps the one with
the smaller residual. Codes 0 and 63 are reported as out of range. The
chosen code's offset is then measured again from 16 fresh decisions, fitted
with the comparator's known input noise, and reported with its standard
error (about 65 uV at tt), so the trimmed offset is not the reading that
chose the code.

The table below gives the trim's reach and step, from a scan of all 64
codes on the extracted comparator without mismatch (trimchar bench, by
hand), and the trimmed offset over ten seeds at tt.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| range from code 32, down and up | 26.7 and 25.9 mV | 21.1 and 20.2 mV | 32.5 and 31.8 mV |
| step | 0.72 to 0.90 mV | 0.62 to 0.87 mV | 0.68 to 1.10 mV |
| monotonic over 64 codes | yes | yes | yes |
| offset after trim, 10 seeds | see trimmed_offset in section 4 | | |

The trim must run on the macro where it acts, with its own supplies and
references, because a trim code carries the offset of one part only.

## 9 Model

model/cassar_model.sv is a real-number SystemVerilog model of the sampler,
both arrays and the comparator around the SAR control's own RTL. It holds
each array group's capacitance as drawn with its mismatch, the top-plate
parasitic of each side, the front end's gain, offset and cubic term, the
comparator's trip point, trim step and noise, the references and the
loop's settle and decision times. Every parameter comes from transistor
runs at the same corner and seed (model bench, see the project's note
"Model parameters from the blocks"). The comparator noise is a .noise
estimate, and the sampled kT/C noise is computed from the capacitances,
so the model's noise is an estimate too. The model serves the long records
(model_sndr, model_sfdr) and is held to the transistor codes on the eight
DC levels of every convert run (model_agreement). In that run the model
bisects its own comparator offset and trim step at the code that the
converter's trim chose, so an error in the model's offset path shows in
the agreement: it agreed within 1 LSB on all six runs, with its gain
within -0.051 to +0.035 % of each run's best-fit slope (section 5).

## 10 12-bit variant

cassar12 is the same macro with 12 bits (1 LSB is 0.390625 mV): the pins
of section 1 with DOUT[11:0], the operating conditions of section 3 and the
timing of section 2 with twelve decisions. Its array holds 1024 units a
side, whose three top weights are seven segments of 128 units moved as a
thermometer code. Its sampler is a bootstrapped NMOS switch a side, and
its comparator has the 10-bit trim bank's structure on integrating nodes
about five times larger. The table below gives its rows from the CI run of
section 4, all on the schematic.

| Row | Limit | Worst value | Margin | Where (corner, seed) | Runs | Status |
|---|---|---|---|---|---|---|
| sine12_tt | at least 68 dB | 75.8 dB | 7.8 dB | tt | 1 | met |
| dc_linearity12 | at most 3 LSB | 0.774 LSB | 2.23 LSB | slow_cold seed 1 | 6 | met |
| decision_margin12 (project's own) | at least 1 us | 3.64 us | 2.64 us | slow_cold seed 1 | 2 | met |
| dec_setup12 (project's own) | at least 2 ns | 4.16 ns | 2.16 ns | fast_hot seed 4 | 5 | met |
| power12 (project's own, without the SAR control) | at most 8 uW | 1.34 uW | 6.66 uW | tt | 1 | met |

The top-plate parasitic is a smaller share of the 12-bit array than of the
10-bit one (the gain less one is 3.1 to 3.8 % against 5.4 to 7.0 %), so the
codes span more of the nominal full scale. The table below gives the input
range and the input step of one code at each corner, from the best-fit
gains of the same run (both seeds within 0.02 % of each other).

| Corner | Code gain | Differential input range | Input step of one code |
|---|---|---|---|
| slow_cold | 1.031 | +-0.776 V | 0.379 mV |
| tt | 1.034 | +-0.774 V | 0.378 mV |
| fast_hot | 1.038 | +-0.771 V | 0.376 mV |

The variant's cells are not drawn, its 12-bit SAR control runs as RTL
through d_cosim and its power above leaves out the control's share, which
comes with its flow. Its inputs must not be driven before the supplies are
up: that case is not characterised (the project's note "12-bit convert deck
stopped at power-up").
