# Trimmed residual measured apart from the choice

## 1 Failure

The production trim (scripts/trim.py) reported as residual_mv the offset
that it had bisected at the chosen code while it chose between codes c and
c+1, and both trimmed-offset rows were judged on that reading. The
bisection takes votes of three at 100 uV resolution against about 190 uV
rms of injected noise, so each reading carries a few tenths of a millivolt
of noise. Seed 9 read 0.68 mV at tt, where the step is at most 0.90 mV and
a noise-free choice leaves at most 0.45 mV.

## 2 Cause

The trim keeps the code whose reading is smaller, so the figure it reported
was the smaller of two noisy readings. That figure is biased towards zero
and its noise was not stated. In the synthetic test where codes 37 and 38
leave +0.325 and -0.325 mV, the reading that chose the code averages
0.268 mV in magnitude over 200 seeds, while a fresh measurement of the
chosen code averages 0.324 mV.

## 3 Fix

After the choice the trim measures the chosen code again from fresh single
decisions, which share no vote and no noise draw with the readings that
chose it. The decisions come in pairs at half a noise sigma below and above
the trip point fitted so far, starting at the choosing reading. After each
pair the trip point is fitted again by maximum likelihood, taking the
probability of a 1 as the normal distribution function of the input's
distance from the trip point over the known sigma. While every decision so
far agrees, the next pair moves by two sigma towards the other answer. The
standard error is the inverse square root of the Fisher information summed
over the decisions at the fitted trip point.

The trim bench passes the sigma of its injected draws, which is the
seed's .noise estimate and the only noise in the session. A decision that
is not exactly one of 0, 1 or a timeout fails the trim, and so do timeouts
in more than half of the decisions and decisions that all agree after the
last pair. The trim bench prints the figures below.

| Figure | Meaning |
|---|---|
| residual_mv | offset at the chosen code from the fit, judged by trimmed_offset and trimmed_offset_extracted |
| residual_uncertainty_mv | standard error of residual_mv |
| residual_choice_mv | the bisection reading that chose the code |
| residual_decisions | decisions of the fit (16) |

The measurement is an option of trim.run. The trim bench turns it on, and
the convert bench leaves it off, so its residual_mv stays the choosing
reading. The trim session's noise slots grow from 240 to 256, against at
most 141 decisions for the search and the three bisections plus the 16 of
the fit.

## 4 Choice of method

The fit was weighed against a bisection on larger votes. The table below
comes from 2000 trials of the synthetic comparator of tests/test_trim.py,
with 190 uV rms of noise, a residual drawn evenly over +-0.45 mV and a
starting reading 150 uV rms away from it. The bisections use the trim's
own offset() at 50 uV resolution over +-1.6 mV, and their votes end once
decided.

| Method | Decisions | Error | Stated error |
|---|---|---|---|
| fit, 12 decisions | 12 | 77 uV rms | 77 uV |
| fit, 16 decisions | 16 | 67 uV rms | 65 uV |
| fit, 24 decisions | 24 | 53 uV rms | 53 uV |
| bisection, votes of 9 | 38 (31 to 46) | 63 uV rms | none |
| bisection, votes of 15 | 63 (51 to 77) | 52 uV rms | none |

The fit reaches the error of the bisection on votes of nine with less than
half of its decisions and states its own error, so it is used with 16
decisions, which brings the error to about a twelfth of the 0.8 mV limit.
The bias of the fit stays within 2 uV. One decision of the comparator
session costs about 0.4 to 0.6 CPU-s on a machine loaded to about 4 of its
8 cores, so the fit adds about 7 to 9 CPU-s a seed.

## 5 Results

The table below gives the trim bench at tt over the rows' ten seeds on the
extracted comparator in both configurations. The two runs gave the same
codes, choosing readings and decisions. Their noise estimates differ by up
to 0.35 uV, because only the noise deck of signoff/cassar.toml carries the
ready detector, and their residuals by up to 0.2 uV. No decision timed out
and no session was retried.

| Seed | Noise estimate | Untrimmed offset | Code | Choosing reading | Residual, cassar | Residual, comparator | Decisions |
|---|---|---|---|---|---|---|---|
| 1 | 187.4 uV | +1.55 mV | 34 | -0.12 mV | -0.063 +- 0.063 mV | -0.063 +- 0.063 mV | 71 |
| 2 | 186.9 uV | -1.45 mV | 30 | +0.20 mV | +0.152 +- 0.066 mV | +0.152 +- 0.066 mV | 73 |
| 3 | 192.6 uV | -4.35 mV | 27 | +0.04 mV | -0.016 +- 0.067 mV | -0.016 +- 0.067 mV | 75 |
| 4 | 185.2 uV | +0.25 mV | 32 | +0.25 mV | +0.452 +- 0.064 mV | +0.452 +- 0.064 mV | 57 |
| 5 | 186.0 uV | -2.65 mV | 29 | -0.12 mV | -0.028 +- 0.064 mV | -0.028 +- 0.064 mV | 71 |
| 6 | 186.3 uV | +0.45 mV | 32 | +0.45 mV | +0.240 +- 0.065 mV | +0.240 +- 0.065 mV | 60 |
| 7 | 190.1 uV | +2.15 mV | 35 | -0.36 mV | -0.546 +- 0.066 mV | -0.546 +- 0.066 mV | 73 |
| 8 | 185.4 uV | +2.25 mV | 35 | -0.12 mV | -0.064 +- 0.065 mV | -0.064 +- 0.065 mV | 74 |
| 9 | 186.1 uV | -2.75 mV | 28 | +0.68 mV | +0.271 +- 0.065 mV | +0.271 +- 0.065 mV | 70 |
| 10 | 186.7 uV | -2.25 mV | 29 | +0.12 mV | +0.100 +- 0.067 mV | +0.100 +- 0.067 mV | 72 |

The residuals lie between -0.546 and +0.452 mV, with uncertainties of 63
to 67 uV, so seed 7 leaves 0.25 mV of margin to the limit. The choosing
readings of the same runs, -0.36 to +0.68 mV, equal those of the trim
before this change, since the search and the choice take the same noise
slots as before.

The table below gives the CPU of each whole `signoff sim` run under
/usr/bin/time, which includes the comparator's extraction, with the range
of the machine's 1-minute load average sampled every 20 s while it ran.
The runs went one after the other on the eight-core machine shared with
other work. The unchanged trim was run in the same way right after the
first run.

| Run | Decisions a seed | Wall time | CPU | Load average |
|---|---|---|---|---|
| signoff/cassar.toml, this trim | 57 to 75 | 2.97 min | 5.9 CPU-min | 3.1 to 4.8 |
| signoff/comparator.toml, this trim | 57 to 75 | 2.76 min | 5.4 CPU-min | 3.6 to 4.7 |
| signoff/cassar.toml, trim before this change | 41 to 59 | 2.20 min | 4.4 CPU-min | 3.5 to 4.0 |

The fit adds 34 % of CPU to the bench on cassar. Applied to the 3.4 CPU-min
of the two-core CI run, that gives about 4.6 CPU-min a configuration.

## 6 Checks on the extracted comparator

The fit was checked on the extracted comparator of the signoff/cassar.toml
run by hand, with scripts that drive trim.Session on a sample's own header
and netlist with fresh noise draws. These scripts are not kept in the tree.
The table below gives the checks.

| Seed and code | Decisions | Residual | Check |
|---|---|---|---|
| 9, code 28 | 200, forty at each of five inputs from -1.5 to +1.5 sigma | +0.347 +- 0.020 mV | a fit with sigma free reads 171 against 186 uV and +0.345 mV |
| 4, code 32 | 200, as above | +0.423 +- 0.020 mV | a fit with sigma free reads 170 against 185 uV and +0.424 mV |
| 4, code 32 | 14 repeats of the 16-decision fit | mean +0.407 mV | spread 47 uV rms against 64 uV stated |
| 7, code 35 | 14 repeats of the 16-decision fit | mean -0.440 mV | spread 55 uV rms against 65 uV stated |
| 7, codes 34 and 35 | 60 at each code | +0.444 and -0.402 mV, +-0.033 mV | code 35 is the better code |
| 4, codes 32 and 33 | 60 at each code | +0.360 and -0.395 mV, +-0.032 mV | code 32 is the better code |

The fit with the known sigma reads within 3 uV of a fit whose sigma is
free. The free fits put the decision noise about a tenth below the .noise
estimate, and the repeats spread by 0.73 and 0.85 of the stated
uncertainty, each ratio known to about 20 % from 14 repeats. The stated
uncertainty therefore errs on the safe side. Seeds 4 and 7,
the two largest residuals, sit close to half a step and have their better
code, so the choice was left as it was.

## 7 Runs

Every figure of sections 5 and 6 comes from the extracted comparator at
tt, with the runs below from the project's root.

| Command | Figures |
|---|---|
| `signoff sim signoff/cassar.toml trim --corner tt --samples 10 -j 2 --out build/trimres/cassar` | section 5 |
| `signoff sim signoff/comparator.toml trim --corner tt --samples 10 -j 2 --out build/trimres/comparator` | section 5 |
| the first command on the trim before this change, into build/trimres/cassar_old | section 5, CPU before |
| by-hand sessions on samples 4, 7 and 9 of the first run | section 6 |
| a by-hand Monte Carlo of the synthetic comparator of tests/test_trim.py, with scripts/trim.py | sections 2 and 4 |
