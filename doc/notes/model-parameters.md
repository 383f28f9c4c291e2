# Model parameters from the blocks

## 1 Design

The real-number model takes every parameter from transistor runs at the
corner and mismatch seed of its own run. model/extract.py makes them in
three ngspice runs through the sign-off header and netlist, and the model
bench (benches/model_bench.py) then converts a -1 dBFS 21.00 kHz tone of
1024 samples with them. The decks hold the converter's own top level
without its SAR control (written from circuit/cassar.spice into the run
folder), instanced first, so a seed draws the same mismatch for every
front-end device as in the converter decks. A comparison of the drawn
values confirms this (note "Model agreement through the model's own offset
path").

The table below lists how each parameter is taken.

| Parameter | Run | How |
|---|---|---|
| cap_p_8 ... cap_n_0 | front-end deck, operating point | sum of the instance capacitance of every cap_cmim unit, grouped by the bottom-plate port that the unit takes in the netlist, so a unit wired to the wrong group counts there |
| parasitic_p, parasitic_n | front-end deck, second transient | top plates sample VCM, then C5 moves as a DN decision through its driver while the comparator is held in evaluation; the load is C5 times the bottom-plate step over the top-plate step, less the nine groups |
| frontend_gain, frontend_offset_v, frontend_cubic | front-end deck, first transient | seven levels from -0.72 V to +0.72 V are sampled as in a conversion, the held top-plate difference is read in reset and fitted by least squares, then scaled by the ratio of the loads in reset and in evaluation |
| comparator_offset_v, trim_step_v | offset session | bisection of the P side's C8 bottom plate, one decision a step, at code 32 and at a second code, in one interactive ngspice session; the second code is the one nearest balance in the model bench and the one that the trim chose in the convert bench (the one nearest balance when the trim chose 32) |
| noise_v | cmpnoise deck | the comparator's input-referred .noise estimate, labelled as one wherever it is printed |
| trim_code | none | -1 in the model bench, so the model takes the code of a perfect production trim (the smallest trip point at its own step); the convert bench gives the code that its own trim chose |
| settle_s, decide_s | front-end deck, first transient | EN rises with +0.72 V sampled, and the run stops at the second rise of CLKC; settle is READY falling to that rise, decide is CLKC rising to READY rising |
| vrt, vcm, vrb, temperature_k, seed | sign-off header | corner parameters and temperature |

The top plates are sampled while the comparator resets, so the charge
captured at the sampling instant sits on the parasitic as well as on the
array. The moves of a conversion act through the array alone, and at each
decision threshold the two top plates are back at the trip point, where the
parasitic holds almost none of that charge. The charge balance therefore
sets the code gain as the sampled gain times (array plus parasitic in
reset) over the array. The model divides the sampled difference by its own
load, which is the load in evaluation, so the extraction scales the fitted
front end by the ratio of the two loads. The end-to-end gain is then right
whatever the evaluation load is, and the evaluation load only sets the trip
point and noise in top-plate volts.

The comparator is held in evaluation for the parasitic step by 1 mOhm from
both latch nodes to the supply with EN high, as the cmpnoise deck holds it
for .noise. A step of C7 (about 95 mV a side) gave 103 and 95 fF on the two
sides at tt, because the input pair's capacitance changes over that swing.
C5 moves the plates about 24 mV and gives the two sides within 1 fF.

The model takes its trip point at code k as comparator_offset_v minus
(k - 32) times trim_step_v. A higher code loads the P side's integrating
node more and so raises the trip point, so trim_step_v comes out negative,
about -0.8 mV. The production trim reports the same bank step as positive,
since its offset is input-referred with the opposite sign.

## 2 Results

The figures below come from the schematic of the sampler, array, drivers
and ready detector with the extracted comparator, by
`signoff sim signoff/cassar.toml model --corner CORNER --samples 2 -j 1`
(seeds 1 and 2), and at tt by the bench run by hand under /usr/bin/time on
the sign-off header of seed 10001, the first draw of `--seed 1`.

| Figure | tt, seed 10001 | slow_cold, seeds 1 and 2 | fast_hot, seeds 1 and 2 |
|---|---|---|---|
| model.sndr_db | 60.2 | 60.2, 60.4 | 59.6, 60.4 |
| model.sfdr_db | 73.1 | 69.2 to 71.5 | 67.7 to 70.1 |
| array a side, fF | 1618 | 1770 to 1771 | 1463 to 1465 |
| parasitic in evaluation, fF | 103.3, 102.3 | 101.1 to 102.5 | 101.8 to 102.8 |
| parasitic in reset, fF | 88.6, 91.0 | 87.6 to 92.5 | 89.3 to 89.9 |
| sampled gain | 1.0053 | 1.0029 | 1.0082 |
| code gain, estimate | 1.061 | 1.054 | 1.070 |
| trip point at code 32, mV | 3.91 | -0.59 to 1.41 | -0.86 to 1.36 |
| trim_step_v, mV | -0.79 | -0.73 to -0.66 | -0.98 to -0.82 |
| noise_v, .noise estimate, uV rms | 187 | 167 | 219 to 222 |
| settle, READY to CLKC, ns | 121 | 226 to 248 | 72 to 80 |
| decide, large input, ns | 5.1 | 8.4 to 8.7 | 4.6 to 4.8 |

At tt with ten seeds (`--samples 10 -j 1`) the model reads an SNDR of
59.7 to 60.8 dB and an SFDR of 69.5 to 73.6 dB, three seeds below the 72 dB
stretch, at 193 CPU-s for the ten runs.

The code gain estimate is the front-end gain times the evaluation load
over the array. It equals the convert bench's best-fit gain of the
converter at each corner (1.061, 1.054 and 1.069 to 1.070). One bench run
costs 19 CPU-s at tt (the hand run on seed 10001), 20 at
fast_hot and 25 at slow_cold, within the 30 CPU-s that the model's share of
CI allows. The offset bisection takes 15 decisions.

The convert bench runs the model on its own eight levels with every
parameter from this extraction and the trim code of its own session. Its
figures stand in the note "Model agreement through the model's own offset
path".

The planted array fault (tests/faults/cdac_group_swap.patch, C4 and C3
typed the wrong way round in circuit/cdac.tcl) reads 33.4 dB through
`make check-model`.
