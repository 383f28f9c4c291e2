# Too-small-timestep stops of the converter decks

## 1 Symptom

Converter decks at reltol 1e-4 stopped now and then with "Timestep too
small" at a step of 1.25e-19 s, which no tighter retry can follow. The
stops of the last landing were one sine deck and two convert decks at tt
(ngspice named node vrt) and two timing decks at slow_cold (no node named).
Each stop repeats exactly when its deck is run again, and it moves to
another time when any device of the circuit changes.

## 2 Cause

Each stop was reproduced in a copy of its deck with every node saved. It
always falls while the ready detector's settle delay runs, either where the
delay node starts to charge or where the dynamic stage trips. In that phase
the top plates, the delay node, the precharged node db and the internal
nodes of the array's units are floating: they connect only to capacitors,
gates and reverse-biased junctions. With no conductance from them to
ground, the Jacobian at a tiny step is as badly conditioned as the
capacitance ratio allows, and Newton fails at that point whatever the step.

Two trials showed that the floating nodes, not one device, are the cause.
Replacing the 35 um long PMOS of the settle delay by seven 5 um devices in
series removed the stops of two timing decks, but the sine deck then
stopped earlier. A shunt of 1 TOhm from every node to ground (ngspice's
rshunt option) removed every stop that was tried: the sine deck, the
convert deck and both timing decks, with the original circuit and with the
series delay.

## 3 Fix, and what it leaves

Every converter deck runs with `.option rshunt=1e12`. A shunt of 1 TOhm
leaks 0.6 pA from a top plate at VCM, which moves it by 2.5 nV in a 7 us
conversion, well below the kit's own junction leakage. The timing bench at
slow_cold gave the same codes before and after the change (512, 511, 513,
510, 514 and 511 on its six levels) with no retry, where it needed three
before. Retries stay as they were, tighter only and counted.

The shunt does not remove every stop. Decks of 8 consecutive conversions,
run with the extracted comparator, the halved sampler and the shunt,
stopped in 3 of 4 sine decks at tt and in 1 of 2 timing decks at slow_cold,
each within the first two conversions. Every stop examined falls where the
dynamic stage of the ready detector trips: node db falls by 0.24 V in one
step of 7 to 10 ns, and Newton then fails at every smaller step. The charge
of db and of the other small nodes is a few fC, below ngspice's charge
tolerance chgtol of 10 fC, so the truncation error never bounds their step
and a slow ramp is crossed in long steps until the stage regenerates.
A chgtol of 1e-15 carried the stopped timing deck through with no stop, but
doubled its timepoints, and a conversion at tt with it had not finished
after four times its usual CPU. A conversion at tt with chgtol 1e-15 and the
XSPICE tolerance at 7 stopped again.

The consecutive decks therefore wait, and the benches keep their
single-conversion decks with the shunt. The remaining fix lies in the
dynamic stage itself, whose trip should not depend on a node below the
charge tolerance, or in a tolerance that bounds its step at a bearable cost.

## 4 The trip stage's feedback device

When the drivers lost their decode (note "Converter transient too slow for
its CPU budget", second cut), the same sine deck stopped at a new place,
again where db trips. A copy of the stopped deck with every node saved
showed db falling from 1.08 to 0.60 V over its last five points, at steps
of 3 to 4 ns, while dd had just begun to rise. The weak NMOS xrfb, gated by
dd, then pulls db down: the stage turns regenerative inside one step of a
slow ramp, and Newton failed at every smaller step.

Changes to the ready detector were run on the whole sine bench at tt (32
decks), the timing bench at slow_cold (6 decks) and the power deck at tt
(five conversions in one transient), with the new drivers:

| Ready detector | Sine decks stopped | Timing decks stopped | Power deck | Sine result |
|---|---|---|---|---|
| 10 fF of MIM capacitor on db, so its charge lies above chgtol | 3 of 32 | 1 of 6 | not run | SNDR 62.48 dB, SFDR 67.25 dB |
| the same, and xrfb removed | 0 of 32 | 0 of 6 | stopped at 24.32 us | SNDR 62.48 dB, SFDR 67.25 dB |
| xrfb removed, no capacitor on db | 1 of 32 | not run | no stop | SNDR 62.48 dB, SFDR 67.25 dB |
| xrfb removed, 10 fF on db and 10 fF on dd | 0 of 32 | 0 of 6, the same six codes, margin 4.44 us | no stop | SNDR 62.64 dB, SFDR 66.93 dB |

The first three rows gave the 32 codes of the last CI run with the old
drivers. With xrfb gone, d, which keeps rising to the supply, finishes the
fall of db through the pull-down alone; DONE came at 5.5447 us against
5.5448 us in the deck that had stopped, and the timing bench read the same
six codes with and without it (511, 511, 513, 509, 514 and 511).

The power deck stopped in the same way without xrfb: db fell from 1.05 to
0.58 V in five steps of about 3 ns as dd began to rise. Its node dd, which
switches the clock gate, held about 2 fC, below chgtol, so its edge was
not bounded either. With 10 fF on dd as well (last row) the power deck ran
through, as it did with neither capacitor, but that version stopped in
one sine deck. The ready detector keeps xrfb out and both capacitors, which
add about 0.04 uW at tt. Raising Newton's iteration limit (itl4 40 and
100) left the power deck's stop at the same point, so the stop is not a
Newton iteration count. A step ceiling of 1 ns carried the stopped sine
deck through, at the cost of more timepoints, and was not taken.

One stop of another kind is left. The convert bench at slow_cold, seed 2,
stopped in its first level deck at 4.2097 us, with ngspice naming node
vcm, and passed on its tighter retry; the deck of alternating levels
stopped at the same instant, since it starts with the same level. A copy
of the deck with every node saved shows the settle delay before D1
running: the delay node d ramps from -0.07 to 0.30 V while nothing else
moves, the step grows 1.4, 2.9, 5.3, 8.1, 12.8, 19.4, 29.3, 45 and 74 ns,
and Newton then fails at every smaller step. A step ceiling of 50 ns or
of 20 ns on the transient of that deck, run by hand, carried it through
with the code of its retry (55 for -433.5 LSB). A ceiling costs points in
every track phase and has to show the same codes on the timing levels, so
it waits for the next time the CI job is timed; this stop is open.

## 5 The XSPICE time-step tolerance

ngspice sets trtol to 1 in any circuit with an XSPICE device, against 7
without one, and prints "Reducing trtol to 1 for xspice 'A' devices". Every
converter deck has the SAR control's d_cosim and bridges, so its time step
is bound seven times tighter than a comparator deck's. The control variable
xtrtol sets it back. On one conversion at tt with mismatch seed 1:

| trtol | Accepted / rejected points | CPU | Result |
|---|---|---|---|
| 1 | 4,547 / 1,900 | 71 s | code 47 |
| 2 | 3,361 / 1,385 | 55 s | code 47 |
| 3 | 3,018 points | 72 s, machine loaded | code 47, the next deck stopped |
| 7 | 2,196 points | 52 s | code 48, settle delays off by up to 30 % |

At 7 the settle delays of one conversion spread from 84 to 108 ns where
trtol 1 gives 109 to 115 ns, and the deck stopped again even with the shunt.
The decks therefore keep the XSPICE default of 1.

## 6 Consecutive decks in CI

With the redrawn comparator (77 MOS, note "Comparator trim bank redrawn for
simulation time and trim range") and the longer READY hold, the consecutive
decks replaced the single ones: the sine record runs in 4 decks of 8, the
timing bench in 2 decks of full scale and three near-edge levels, and the
convert levels in one deck of 8. The slow_cold stop of section 4 did not
come back: neither convert run at slow_cold stopped, in their trim
sessions or their level decks. In the CI run on 8 cores the first timing
deck stopped once at 14.814 us, 0.81 us into the conversion of its +0.05
LSB level after full scale, with ngspice recording no cause, and passed on
its retry at reltol 5e-5 (sim_retries 1). The sine decks, the other
timing deck, the six convert runs and the power deck ran with no stop.
