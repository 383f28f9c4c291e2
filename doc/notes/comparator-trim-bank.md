# Comparator: static capacitive trim weighed against kick lines

## 1 Design

The proposed cell is build/trimbank/comparator.spice (a copy of
build/trimbank/static.spice, the netlist that the runs below used). The
StrongARM, its outputs and its decision latch are those of
circuit/comparator.spice. The kick lines are replaced by a static bank of
MOS gate capacitors on the integrating nodes fp and fn.

Each unit is an NMOS finger of 0.15 x 0.45 um whose gate is the integrating
node and whose source and drain sit on a static control line. A low line
inverts the channel, and a high line leaves only overlap and fringe, since
the node never rises above the line. Bit k is one device of 2^k fingers on
each side (ng=32 down to ng=1, no m=), so its mismatch follows its area. fp
takes the set bits, fn the clear bits plus one unit that is always on, so
the two nodes hold 64 units between them at every code and code 32
balances them. Each bit has two minimum inverters of the same size, one per
side, as the note on the trim control kick requires. The cap_cmim on each
node shrinks from 5 x 5 um to 4.2 x 4.2 um, so the node keeps its
capacitance and its noise at code 32.

The unit and node capacitances below were measured at tt with AC runs of
the unit (build/trimbank/explore/mcap3.sp) and of the cell in reset
(build/trimbank/explore/nodecap.sp), both run with `ngspice -b` in
build/trimbank/explore.

| Quantity | Static bank | Kick-line bank |
|---|---|---|
| unit on, per finger of a 32-finger device | 0.89 fF | |
| unit off, same device | 0.20 fF | |
| fp in reset at code 32 | 70.8 fF | 71.0 fF |
| fp and fn in reset at code 0 | 48.2 fF and 93.4 fF | 71.0 fF and 71.0 fF |
| fp and fn in reset at code 63 | 92.7 fF and 48.9 fF | 71.0 fF and 71.0 fF |

## 2 Why the first static bank was too weak

The first static bank put units of 0.15 x 0.13 um on top of a node held at
about 60 fF by the 5 x 5 um cap_cmim. Its switched capacitance was a few fF
against that node, so it gave 0.15 mV a code and +-4.8 mV at tt
(comparator-trim-range.md). The range note then estimated that +-20 mV
needs switched capacitance of about 1.2 times the node on each side, added
to the node, which would double the energy of a decision.

Two things change that conclusion. The bank can be the integrating
capacitance instead of an addition to it, because a unit that is off on one
side is on at the other. The imbalance then reaches 45.2 fF at code 0 and
43.8 fF at code 63 (0.64 and 0.62 times the node at code 32), while the
two nodes together keep their capacitance. The sensitivity is also higher
than the range note assumed. At tt one code
moves 1.41 fF of imbalance and 0.73 mV of trip point, which is about 37 mV
times the imbalance over the node capacitance, against the 17 mV of that
note. The trip point follows roughly the logarithm of the capacitance
ratio, so the outer codes take somewhat larger steps than the centre ones.

## 3 Trim step and range

The table below gives the trimchar figures (14 bisection steps on the
differential input, 1 kOhm source resistors) for both banks on the
schematic. The step is half the distance between the trip points of codes
31 and 33, and the range is the trip point at codes 0 and 63.

| Corner | Kick step | Kick range | Static step | Static range | Static offset at code 32 |
|---|---|---|---|---|---|
| tt | 0.648 mV | -21.00 to +20.32 mV | 0.738 mV | -27.04 to +26.14 mV | -0.098 mV |
| slow_cold | 0.371 mV | -12.21 to +11.82 mV | 0.606 mV | -20.75 to +20.07 mV | -0.027 mV |
| fast_hot | 1.176 mV | -39.88 to +38.58 mV | 0.879 mV | -33.82 to +32.62 mV | -0.160 mV |

The static bank covers +-20 mV at every corner, with no margin left at
slow_cold. Its sensitivity follows the input pair's current over its
transconductance, so it spreads by a factor of 1.6 between slow_cold and
fast_hot, against 3.2 for the kick lines, whose charge also follows the
gate overdrive of the units. The small offset at code 32 comes from the
32-finger device facing 31 fingers in five devices and the fixed unit, and
the trim removes it with the rest.

The tripscan bench (12 bisection steps, 31 uV resolution) reads the trip
point of eleven codes of the static bank, given below in mV.

| Code | 0 | 8 | 16 | 24 | 31 | 32 | 33 | 40 | 48 | 56 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -27.05 | -20.02 | -13.23 | -6.55 | -0.73 | -0.11 | 0.73 | 6.55 | 13.20 | 20.02 | 26.14 |
| slow_cold | -20.73 | -15.42 | -10.20 | -5.08 | -0.61 | -0.02 | 0.61 | 5.08 | 10.27 | 15.39 | 20.08 |
| fast_hot | -33.83 | -24.92 | -16.52 | -8.14 | -0.89 | -0.17 | 0.89 | 8.14 | 16.36 | 24.89 | 32.61 |

The trim is monotonic at every corner. The mean step over eight codes is
0.83 to 0.88 mV at tt and 0.64 to 0.67 mV at slow_cold. At fast_hot it is
1.03 to 1.11 mV outside +-8 mV, so the residual before noise is at most
0.56 mV there, against 0.59 mV at the centre code of the kick lines.

One bisection transient at tt (code 24) and one at slow_cold (code 48)
stopped on a too-small timestep at the clock buffer input and were read as
they stood. Both codes agree with their mirror codes within 0.07 mV.

## 4 Energy, speed and noise

The comparator bench gives the decision time at half an LSB and the charge
of one cycle from the comparator's own supply. Its copy in build/trimbank
drives the trim pins from separate sources and repeats the energy at codes
0 and 63 with the same +0.78 mV input. The cmpnoise bench gives the
integration time and the .noise estimate, at code 32.

| Corner | Bank | Decision time | Energy at code 32 | Energy at code 0 | Energy at code 63 | Integration | Noise |
|---|---|---|---|---|---|---|---|
| tt | kick | 10.50 ns | 177.4 fJ | 268.5 fJ | 260.1 fJ | 7.34 ns | 185.1 uV rms |
| tt | static | 10.41 ns | 153.9 fJ | 124.6 fJ | 127.2 fJ | 7.27 ns | 185.9 uV rms |
| slow_cold | kick | 16.03 ns | 164.9 fJ | 232.9 fJ | 227.6 fJ | 11.45 ns | 162.0 uV rms |
| slow_cold | static | 15.41 ns | 142.7 fJ | 118.1 fJ | 120.5 fJ | 11.12 ns | 163.6 uV rms |
| fast_hot | kick | 8.84 ns | 233.8 fJ | 370.5 fJ | 357.8 fJ | 5.34 ns | 222.4 uV rms |
| fast_hot | static | 8.95 ns | 210.2 fJ | 174.9 fJ | 177.2 fJ | 5.38 ns | 222.2 uV rms |

The static bank draws about 23 fJ less at code 32, where the kick lines
are idle but the inverted clock still switches the gates of their eleven
drivers. At the ends of the trim the kick lines add about 90 fJ at tt,
while the static bank draws less than at code 32 because the trimmed
input is far from the trip point and the latch resolves at once. Noise and
integration time match within 3 %. Both banks read 222 uV rms at fast_hot,
over the 200 uV target, since the node capacitance was kept as it was.

## 5 Device count and simulation time

The table below counts the kit devices of the cell and gives the ngspice
CPU time of one transient. The comparator bench transient is the negative
input run (0.8 us, comparator, ready detector and buffers), and the trimchar
transient is the last single decision of the bisection (40 ns).

| Item | Kick-line bank | Static bank |
|---|---|---|
| MOS instances in the cell | 151 | 63 |
| of which trim | 126 (24 of them m= instances standing for 128 units) | 38 |
| cap_cmim | 2 | 2 |
| comparator bench transient, tt | 18.6 s, 9371 iterations | 8.8 s, 9074 iterations |
| same, slow_cold | 16.7 s, 5998 iterations | 5.3 s, 6087 iterations |
| same, fast_hot | 29.5 s, 15176 iterations | 13.6 s, 14711 iterations |
| trimchar transient, tt, slow_cold, fast_hot | 3.67, 2.42, 2.55 s | 1.64, 1.05, 0.97 s |
| trimchar bench, three corners, user CPU time | 761 s | 400 s |

The iteration counts match within 4 %, so the saving is the cost of each
iteration, of which more than 90 % is the transient load time of rusage,
that is the evaluation of the devices. Written without m=, the kick bank would keep its instance count with ng=
fingers, or grow to 255 instances with repeated units. The machine was
shared during the runs, so single CPU times vary by about 10 %.

## 6 Conclusion and open points

The static bank now reaches the range with a smaller corner spread, less
energy and less than half the CPU time, so it is proposed in place of the
kick lines. The following points are open:

- The slow_cold range ends at -20.75 and +20.07 mV, which is +-20 mV with no margin.
- The fast_hot noise is 222 uV rms for both banks.
- The production trim (trim bench, ten mismatch seeds) and the converter decks have not been run with the proposed cell, and circuit/comparator.spice is unchanged.
- At fast_hot one transient of the comparator bench stopped on a too-small timestep at the testbench enable buffer after its measurement window (the first transient of the kick lines at 528 ns, node xenbuf.net1, and the code 0 transient of the static bank at 258 ns, node ena), and neither was retried with a tighter tolerance.

## 7 Runs

Every figure above comes from the schematic with its wire loads, in these
runs from /work/main. build/trimbank/trimbank.toml is signoff/cassar.toml
with the comparator schematic set to build/trimbank/$variant.spice, the
three design benches pointed at copies in build/trimbank that add `rusage
all`, and a tripscan bench. Each deck runs with num_threads=1, method=gear and
reltol=1e-4.

| Command | Figures |
|---|---|
| `signoff sim build/trimbank/trimbank.toml comparator --corner tt,slow_cold,fast_hot -j 1 -D variant=kick` | decision time, energy, CPU time, kick lines |
| `signoff sim build/trimbank/trimbank.toml cmpnoise --corner tt,slow_cold,fast_hot -j 1 -D variant=kick` | integration time, noise, kick lines |
| `signoff sim build/trimbank/trimbank.toml trimchar --corner tt,slow_cold,fast_hot -j 1 -D variant=kick` | trim step and range, kick lines |
| the same three with `-D variant=static` | the same figures, static bank |
| `signoff sim build/trimbank/trimbank.toml tripscan --corner tt,slow_cold,fast_hot -j 1 -D variant=static` | trip point of eleven codes |
| `ngspice -b mcap3.sp` and `ngspice -b nodecap.sp` in build/trimbank/explore | unit and node capacitance at tt |
