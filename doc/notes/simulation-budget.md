# Simulation budget of the benches

## 1 Method

A bench costs its decisions or conversions, times the accepted and rejected
timepoints of each, times the CPU of a timepoint. The profiles below come
from ngspice's `rusage all` after a transient, run alone on the machine of
8 cores unless a line says otherwise. In every converter profile more than
85 % of the time goes to loading the matrix, which is almost all the
evaluation of the kit's PSP devices, so the CPU of a timepoint follows the
device count and the Newton iterations.

## 2 Profiles

The profiles measured here are listed below. All are schematic runs at tt
with mismatch seed 1.

| Deck | Accepted / rejected points | Iterations | CPU | CPU an iteration |
|---|---|---|---|---|
| converter trim deck of the first cut, start-up and three D1 conversions of 0.6 us (3.1 us) | 4,803 / 1,965 | 27,160 | 142 s | 5.1 ms |
| converter trim session, start-up and two slots (7.85 us), machine loaded | 2,366 / 833 | 11,482 | 63 s | 5.5 ms |
| comparator trim session, kick-line bank, 53 slots of 60 ns | 12,036 / 2,334 | 53,771 | 65 s | 1.2 ms |
| comparator trim session, static bank, 53 slots of 60 ns, machine loaded | 10,863 / 1,508 | 45,121 | 43 s | 1.0 ms |
| one conversion at -433.5 LSB, start-up and 13 us, no shunt, beside five other runs | 4,569 / 1,920 | 26,433 | 138 s | 5.2 ms |
| the same conversion with the 1 TOhm shunt of every node, beside two other runs | 4,547 / 1,900 | 26,141 | 71 s | 2.7 ms |
| sine deck 5 (start-up and one conversion to 13 us), old drivers, alone | 4,651 / 1,970 | 26,630 | 114 s | 4.3 ms |
| the same deck to 10.9 us, drivers without decode and 10 fF on db, alone | 4,374 / 1,973 | 24,025 | 86 s | 3.6 ms |

The redrawn comparator (note "Comparator trim bank redrawn for simulation
time and trim range") extracts to 77 MOS instead of 207, so the converter
holds 291 MOS instead of 421. The runs below were timed whole with
/usr/bin/time around `signoff sim`, on the machine of 8 cores with at most
one other bench beside them, and count every process of the run.

| Run | Comparator | Conversions or decisions | CPU | CPU a conversion |
|---|---|---|---|---|
| sine bench at tt, 4 decks of 8 conversions, four at a time | landed, 207 MOS | 32 conversions | 1,397 s | 43.7 s |
| the same | redrawn, 77 MOS | 32 conversions | 1,032 s | 32.2 s |
| timing bench at slow_cold, 2 decks of 4 conversions | landed | 8 conversions | 335 s | 42 s |
| convert bench at slow_cold, two seeds side by side | redrawn | 2 x (33 or 34 trim decisions and 8 conversions) | 917 s | |

The convert runs at slow_cold spent about 3 minutes of wall time on the
trim and 4.5 minutes on the eight levels each, so a decision of the
converter's trim costs about 5 CPU-s and a level conversion about 34 CPU-s
there.

The two conversions took almost the same timepoints and iterations, so
most of the difference in CPU is the load of the machine. CPU figures
taken on a loaded machine can be twice a quiet one's, and the machine's
own speed drifts too: the sine deck of the last two rows took 114 CPU-s
alone where the conversion above it took 71 CPU-s beside two runs.

A conversion at tt spends its points as follows (sine deck 5, old drivers):
about 500 in the start-up and first track phase, 167 at the sampling
instant, 3,700 in the 1.3 us of decisions and 290 after DONE. Each
decision takes about 75 points while the comparator evaluates, about 195
in the 20 ns after CLKC falls (comparator reset, READY, the SAR control's
update and the bottom-plate moves) and about 50 over the rest of the
settle delay. The decks now end 0.1 us before the next track phase, and
the drivers lost their decode (note "Converter transient too slow for its
CPU budget", second cut), which cut the CPU of a timepoint by a fifth.

ngspice holds trtol at 1 in any circuit with an XSPICE device, so every
converter deck steps seven times finer than the kit's default would. A
trtol of 2 cut a conversion by a quarter, and one of 7 by more than half,
but a trtol of 2, 3 or 7 each stopped at least one deck that passes at 1,
and at 7 the settle delays went astray (note "Too-small-timestep stops").
The decks therefore keep it at 1.

A converter trim slot holds about 950 accepted points: 165 at the sampling
instant, 405 around D1, 184 where the clock rises after D1 and the SAR
control clears, and 150 over the 3 us track phase. A decision of the
converter therefore costs 17 to 24 CPU-s, against 1.2 CPU-s for the
comparator alone.

## 3 Budget

The table below gives each bench of `signoff run` with its runs in CI and
their CPU in the eight-core CI run of the README (section 4), read from
/proc every 2 s, with the machine's one-minute load at 9.6 in the median.
The comparator is the redrawn cell of 77 MOS.

| Bench | Runs in CI | Count a run | CPU in CI |
|---|---|---|---|
| convert12 | 3 corners x 2 seeds | a trim of 32 to 34 decisions and one deck of 8 levels, 11 at slow_cold | 98.7 CPU-min, 16.5 CPU-min a run |
| convert | 3 corners x 2 seeds | a trim of 33 to 35 decisions, one deck of 8 levels, the model's front-end deck, its own offset bisection at the chosen code and the model | 62.0 CPU-min, 10.3 CPU-min a run |
| sine12 | 4 decks at tt | 8 conversions and one start-up | 40.2 CPU-min, 75 CPU-s a conversion |
| sine | 4 decks at tt | 8 conversions and one start-up | 19.0 CPU-min, 36 CPU-s a conversion |
| model | 3 corners x 10 seeds, and twice more for the fault | a front-end deck, an offset bisection of 15 decisions, a .noise run and the model | 9.1 CPU-min, 18 CPU-s a run |
| power12 | 1 deck at tt | five periods | 5.5 CPU-min |
| timing | 2 decks at slow_cold | 4 conversions and one start-up | 4.8 CPU-min |
| trim, both 10-bit configurations | 20 seeds at tt | 57 to 75 decisions (16 of them the second measurement of the chosen code) and a noise deck | 7.8 CPU-min, 23 CPU-s a seed |
| power | 1 deck at tt | five periods, then the routed SAR control replayed at gate level | 2.5 CPU-min |
| dechold, dechold12 | 5 seeds at fast_hot each | a trip-point bisection of 8 short transients and two decisions | 1.5 and 1.3 CPU-min |
| sampler | 1 deck at slow_cold, and twice more for the fault | 128 samples | 0.5 CPU-min sampled for the first |

The whole job took 263.6 CPU-min and 40.4 minutes on eight cores, against
the limit of 120 minutes and the aim of 30 minutes, about 220 CPU-min, set
for both variants. The 12-bit configuration added about 140 CPU-min. The
stock flow of the SAR control adds 0.9 CPU-min to the build. The two
convert benches are more than half of the job. Their levers are the trim's
decisions, of which 6 votes of the search and two bisections of 4 steps at
codes c and c+1 choose the code and 8 single decisions read the untrimmed
offset, and the level conversions, about 34 CPU-s each at slow_cold for 10
bits and 60 to 75 CPU-s for 12. The transistor-level run of the routed SAR
control (`make logic-power-spice`, about 150 cells over 51 us) took 11.4
CPU-min on a quiet machine and 14.6 CPU-min beside a CI run, and stays
outside CI.

## 4 The 12-bit variant

One 12-bit conversion was timed on the first schematic of the variant
before its benches were split: the sine12 bench at tt, 4 decks of 8
conversions run four at a time, under /usr/bin/time around `signoff sim`,
with the 12-bit array, the 12-bit SAR control through d_cosim and the
10-bit sampler and comparator copied as the variant's first cells. It took
1,941 CPU-s, 60.7 CPU-s a conversion, with the machine's load at 7 to 8 on
8 cores. With the variant's own comparator and bootstrapped sampler the
same bench took 2,154 CPU-s, 67 CPU-s a conversion, at a load of 4 to 7.
The plan's estimate was 45 to 50 CPU-s. The 12-bit converter holds 2,048
array units against 512 and 29 drivers against 17, and it takes two more
decision cycles a conversion.

| Run | CPU |
|---|---|
| sine12 at tt, 32 conversions, first schematic | 1,941 CPU-s, 60.7 CPU-s a conversion |
| sine12 at tt, 32 conversions, the variant's own cells | 2,154 CPU-s, 67 CPU-s a conversion |
| convert12 at slow_cold, two seeds side by side, each a trim of 33 or 34 decisions and 11 conversions | 1,904 CPU-s, 15.9 CPU-min a run |
| power12 at tt, one deck of five periods | 282 CPU-s |

The convert12 deck adds its three near-edge levels at slow_cold only, so
the decision margin needs no deck of its own.
