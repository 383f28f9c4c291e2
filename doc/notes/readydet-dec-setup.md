# Ready detector: DEC setup too short at fast_hot

## 1 Failure

The SAR control stores DEC on the falling edge of READY. On the extracted
comparator at fast_hot, DEC settled only 1.06 ns (+0.5 LSB) and 0.84 ns
(-0.5 LSB) before READY fell, and the same race once stopped the
converter's trim at fast_hot. No row of the configuration watched it,
because the comparator bench is a design bench.

## 2 Cause

DEC and READY both follow the raw outputs of the comparator. After a slow
decision the decision latch is still flipping when the ready detector's
input inverter trips, and READY then fell only the hold chain's delay after
the comparator was reset. That delay was set by a 0.15/2 um PMOS (xh2p) and
measured 0.76 ns at fast_hot, from the rise of the exclusive NOR to the fall
of READY. It is shortest at fast_hot, where the latch margin is also
smallest.

## 3 Fix

The hold chain is lengthened in two places. The following table gives the
sizes before and after.

| Device | Before | After | Effect |
|---|---|---|---|
| xh2p | 0.15/2 um | 0.15/8 um | slower rise of the held node rds |
| xh3n, xh3p | 0.15/0.5 um | 0.15/1 um | more gate load on rds and a slower edge on rdn |

The hold from the rise of the exclusive NOR to the fall of READY is now
3.79 ns at fast_hot (a copy of the comparator deck of
`signoff sim signoff/cassar.toml comparator --corner fast_hot` with that node
saved, nominal devices). Longer inverter channels gave more hold per
femtojoule than a longer xh2p alone. At fast_hot xh2p at 10 um gave 3.30 ns
of setup for 40 fJ more a cycle, while 8 um with the 1 um inverter gave
4.23 ns for 34 fJ more. The clock request and the settle delay follow the
held ready rdd as before, so the whole added hold also adds to every
decision cycle.

## 4 Bench and row

The DEC setup bench (benches/dechold.sp, bench `dechold`) runs the extracted
comparator and the ready detector in closed loop up to the first falling
edge of READY. Each input carries 1.7 pF, the array and its wiring, and
READY and DEC each drive a kit buffer through 5 fF. Mismatch moves the
comparator's trip point by several mV, so the bench first finds the trip
point of its sample by eight bisection steps over ±16 mV (0.125 mV), then
runs at the trip point +0.5 LSB with the latch starting low and at -0.5 LSB
with the latch starting high. It prints the figures in the table below.

| Figure | Meaning |
|---|---|
| trip_mv | differential input at the trip point |
| dec_settle_pos_ns, dec_settle_neg_ns | time from DEC coming within 10 % of the supply of its new rail to READY falling through half the supply, or 0 if DEC is on the wrong side of that level when READY falls |
| dec_settle_ns | the smaller of the two |

The row dec_setup of signoff/cassar.toml requires dec_settle_ns of at least
2 ns at fast_hot over 5 mismatch samples. One sample costs about 38 CPU-s
(3 min 11 s of CPU for the five, 1 min 55 s on two cores).

Near the trip point the deck stopped twice on a too-small timestep with the
old hold chain (seed 4 without the input capacitance, seed 5 with it), each
time in a bisection probe during the comparator's regeneration, with
ngspice naming node inp. A maximum step of 0.2 ns or a charge tolerance
chgtol of 1e-15 carried the stopped probe of seed 5 through. The deck runs
with chgtol 1e-15, which costs about a quarter more CPU, and none of the 11
runs made with it stopped.

## 5 Results

The table below gives the bench on the extracted comparator at fast_hot,
`signoff sim -j 2 signoff/cassar.toml dechold --corner fast_hot` (the row's
5 samples, seeds 1 to 5, mismatch on every device), with the ready detector
before and after the fix. Nominal devices (`--samples 0`) give 4.36 and
4.18 ns after the fix.

| Seed | trip_mv | Before, +0.5 LSB | Before, -0.5 LSB | After, +0.5 LSB | After, -0.5 LSB |
|---|---|---|---|---|---|
| 1 | 1.94 | 0.96 ns | 0.78 ns | 4.35 ns | 4.17 ns |
| 2 | -3.06 | 0.96 ns | 0.91 ns | 4.60 ns | 4.55 ns |
| 3 | -1.31 | 1.04 ns | 0.66 ns | 4.39 ns | 4.01 ns |
| 4 | 1.69 | 0.94 ns | 0.85 ns | 4.37 ns | 4.29 ns |
| 5 | -3.31 | 0.99 ns | 0.79 ns | 4.41 ns | 4.21 ns |

The comparator bench measures DEC at half the supply and on nominal
devices. The table below gives its figures on the extracted comparator
before (commit "README: what changed after the last CI run") and after the
fix, from `signoff sim signoff/cassar.toml comparator --corner CORNER`.

| Corner | DEC setup +/-0.5 LSB before | after | Settle delay before | after | Cycle before | after | Ready detector energy before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 1.48 / 1.23 ns | 5.47 / 5.31 ns | 120.3 ns | 122.6 ns | 137.7 ns | 144.0 ns | 171 fJ | 191 fJ |
| slow_cold | 2.50 / 2.12 ns | 8.39 / 8.02 ns | 225.8 ns | 229.2 ns | 251.4 ns | 260.8 ns | 134 fJ | 147 fJ |
| fast_hot | 1.06 / 0.84 ns | 4.43 / 4.23 ns | 70.7 ns | 72.7 ns | 85.1 ns | 90.5 ns | 260 fJ | 294 fJ |

DEC was right at both signs and every corner. The comparator's own energy
rose by 1 to 3 % (314 to 324 fJ at fast_hot), because it is reset later.

## 6 Cost

Each decision cycle grows by 5.4 ns at fast_hot and 9.3 ns at slow_cold.
The timing bench at slow_cold
(`taskset -c 2,3 signoff sim -j 2 signoff/cassar.toml timing --corner slow_cold`,
schematic with the extracted comparator, no retry) gives a decision margin
of 4.35 us against 4.44 us in the last CI run before the fix, with the
same six codes (511, 511, 513,
509, 514 and 511). The added 20 to 34 fJ a decision is below 0.04 uW at
100 kS/s.
