# Model agreement through the model's own offset path

## 1 Design

The convert bench (benches/convert_bench.py) compares the model's codes with
the transistor codes at the eight DC levels of its level deck, and prints
the largest difference as model_error_lsb. The model takes every parameter
from model/extract.py at the run's corner and seed, as in the model bench.
Only the trim code passes from the run's production trim to the model. The
offset bisection of the extraction is made at code 32 and at that code, so
the model's trip point at the chosen code is measured, and its offset and
step come from the same session. When the trim chooses code 32, the second
code is the one nearest balance, as in the model bench. The extraction works
in the folder extract/ of the run, because its offset session writes a deck
and log of the same names as the trim session.

The first agreement run set the model's front-end offset to zero, took its
trim step from the production trim and its trip point from the trim's own
residual. Only the gain was then compared, and a sign or scale error in the
extraction's offset path, on which model_sndr runs, could not show.

The bench prints the offsets that the production trim would read on the
model beside the trim's own figures. The offset at code k is referred to
the input with the trim's sign as

    offset(k) = (frontend_offset_v - comparator_offset_v + (k - 32) trim_step_v) / frontend_gain

so the decision turns to 1 as the input rises through minus that offset.
The figures are listed in the table below.

| Figure | Meaning |
|---|---|
| model_offset_untrimmed_mv | offset(32) |
| model_residual_mv | offset at the trim code of the run |
| model_trim_step_mv | mean step between code 32 and model_step_code |
| model_step_code | second code of the bisection |
| model_error_lsb | largest difference between model and transistor codes over the eight levels |
| model_gain_error_pct | best-fit gain of the model's codes over that of the transistor codes, less 1 |

The trim's own offset_untrimmed_mv, residual_mv and trim_step_mv come from
bisections to 0.2 mV. The untrimmed offset is taken with one decision a
step and so carries the comparator's noise (about 0.2 mV rms), and the
trim's step is that between c and c+1. The extraction's bisection runs
without noise to 0.1 mV on the C8 bottom plate (about 0.05 mV at the input).

## 2 Mismatch draws

The comparison holds only if the extraction decks draw the same mismatch for
the sampler, both arrays and the comparator as the converter decks. The kit
draws each instance's mismatch in netlist order. The extraction decks
instance the top level first, without the SAR control (front-end deck) or
without the SAR control, ready detector and drivers (offset session). Those
blocks follow the comparator in circuit/cassar.spice, so the draws of the
kept blocks stay as they were.

This was checked on the decks of the tt run at seed 1. ngspice printed the
drawn instance parameters of the level deck, the trim session, the
front-end deck and the offset session: w, l, delvto and factuo of the 8
sampler and 77 comparator MOS, and the scale of the 512 array units and
the comparator's two cap_cmim units, 854 values a deck. The results are
given in the table below.

| Decks compared | Equal values |
|---|---|
| level deck and trim session, seed 1 | 854 of 854 |
| level deck and front-end deck, seed 1 | 854 of 854 |
| level deck and offset session, seed 1 | 854 of 854 |
| level deck, seed 1, and the model bench's front-end deck, seed 2 | 0 of 854 |

The same comparison of the level deck with the extraction decks gave 854
equal values of 854 at fast_hot on seed 2 (both decks) and at slow_cold on
seed 1 (offset session).

The offsets agree as well. Over the six runs of section 3 the extraction's
untrimmed offset lies within 0.33 mV of the trim's, which is within the
trim's resolution and noise, and the code nearest balance on the
extraction's own offset and step is in every run the code that the trim
chose (30 on seed 1, 33 on seed 2). Unrelated draws would leave offsets
some millivolts apart.

## 3 Results

The table below gives the runs of
`signoff sim signoff/cassar.toml convert --corner CORNER --samples 2 -j 1`
on the schematic of the other blocks with the extracted comparator. Offsets
and steps are in mV at the input, and the codes are those of the levels
from -720 mV to +720 mV.

The offsets and steps of each run are listed first.

| Run | Trim code | Untrimmed, trim and extraction | At the trim code, trim and extraction | Step, trim and extraction | model_error_lsb | Model gain error |
|---|---|---|---|---|---|---|
| tt, seed 1        | 30 | -1.5, -1.30 | +0.3, +0.21 | 1.0, 0.75 | 1 | -0.042 % |
| tt, seed 2        | 33 | +0.5, +0.82 | -0.1, -0.02 | 0.6, 0.85 | 1 | +0.009 % |
| slow_cold, seed 1 | 30 | -1.7, -1.40 | -0.1, +0.07 | 0.6, 0.74 | 1 | +0.035 % |
| slow_cold, seed 2 | 33 | +0.5, +0.64 | -0.1, -0.02 | 0.6, 0.66 | 1 | -0.026 % |
| fast_hot, seed 1  | 30 | -1.5, -1.33 | +0.3, +0.30 | 1.0, 0.82 | 1 | -0.051 % |
| fast_hot, seed 2  | 33 | +0.9, +0.96 | -0.1, -0.02 | 1.0, 0.98 | 1 | -0.025 % |

The codes of each run follow, on transistors and in the model.

| Run | -720 | -514 | -309 | -103 | +103 | +309 | +514 | +720 |
|---|---|---|---|---|---|---|---|---|
| tt, seed 1, transistors        | 23 | 162 | 302 | 442 | 581 | 721 | 861 | 1001 |
| tt, seed 1, model              | 23 | 163 | 302 | 442 | 581 | 721 | 861 | 1001 |
| tt, seed 2, transistors        | 23 | 162 | 302 | 441 | 581 | 721 | 861 | 1000 |
| tt, seed 2, model              | 23 | 162 | 302 | 441 | 582 | 721 | 861 | 1000 |
| slow_cold, seed 1, transistors | 26 | 165 | 303 | 442 | 581 | 720 | 859 | 997  |
| slow_cold, seed 1, model       | 26 | 165 | 304 | 442 | 581 | 720 | 859 | 998  |
| slow_cold, seed 2, transistors | 26 | 164 | 303 | 442 | 581 | 720 | 859 | 997  |
| slow_cold, seed 2, model       | 26 | 164 | 303 | 442 | 581 | 719 | 859 | 997  |
| fast_hot, seed 1, transistors  | 19 | 160 | 300 | 441 | 582 | 723 | 864 | 1004 |
| fast_hot, seed 1, model        | 19 | 160 | 300 | 442 | 582 | 723 | 863 | 1004 |
| fast_hot, seed 2, transistors  | 19 | 159 | 300 | 441 | 582 | 723 | 864 | 1004 |
| fast_hot, seed 2, model        | 19 | 159 | 300 | 441 | 582 | 722 | 864 | 1004 |

Every run meets the limit of 1 LSB with no margin left. The model and the
transistors differ by one code at one or two levels a run, in either
direction, while the extraction's offset at the trim code lies within
0.17 mV of the trim's residual. Most of these differences come from the
model's noise draws (kT/C and the comparator's .noise estimate), which the
transistor level deck does not carry. With noise_v set to 0 and the
temperature near zero in the saved parameter files, the model alone
(Icarus, no new transistor run) agreed at every level on five runs and
differed by one code at -103 mV on tt seed 2.

No run stopped on a too-small timestep (sim_retries 0). The bench took
10.2 CPU-min a run at tt (1,225 CPU-s for both seeds in turn, one-minute
load average 2.7 to 4.7 on the eight cores) and 13.1 and 13.8 CPU-min a
run at slow_cold and fast_hot, which ran side by side (load average 2.3 to
5.8). Other work shared the machine throughout. The offset session that
each run now adds takes 9 to 15 s.

The model bench, whose behaviour the shared extraction leaves as it was,
read a model SNDR of 60.58 and 60.04 dB at tt on seeds 1 and 2
(`signoff sim signoff/cassar.toml model --corner tt --samples 2 -j 1`).

## 4 Offset path seen

A sign error in the model's trip point was planted in a copy of the tree,
with comparator_figures() in model/extract.py returning minus the trip
point at code 32 while the step stayed as measured. The convert bench run
there at tt (`--samples 2 -j 2`, 1,565 CPU-s for both runs, load average
2.2 to 3.8) missed model_agreement on both seeds, as listed below.

| Run | Untrimmed offset, trim and model | Transistor codes | Model codes | model_error_lsb |
|---|---|---|---|---|
| tt, seed 1 | -1.5, +1.35 | 23 162 302 442 581 721 861 1001 | 25 164 304 444 583 723 863 1002 | 2 |
| tt, seed 2 | +0.5, -0.70 | 23 162 302 441 581 721 861 1000 | 21 161 301 441 580 720 860 999 | 2 |

This error and two others were also applied to the saved parameter files
of the six runs of section 3, and the model alone was run on them against
the transistor codes of those runs. At tt the sign error gave the same codes
as the runs in the copy. The table below gives model_error_lsb for each.

| Change | tt 1 | tt 2 | slow_cold 1 | slow_cold 2 | fast_hot 1 | fast_hot 2 |
|---|---|---|---|---|---|---|
| none                     | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_offset_v x -1 | 2 | 2 | 3 | 1 | 2 | 2 |
| comparator_offset_v x 2  | 1 | 1 | 2 | 1 | 1 | 1 |
| trim_step_v x -1         | 3 | 2 | 2 | 1 | 3 | 2 |

A wrong sign of the trip point or of the step shows on five of the six
runs. A factor of 2 in the trip point shows on one run only, because the
trip points of these seeds lie within about 1.4 mV of zero and the limit
is a whole code.
The agreement as it was before would have passed every row of the table,
since the model then took neither value from its extraction.
