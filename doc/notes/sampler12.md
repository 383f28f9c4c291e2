# 12-bit sampler

## 1 Design

The 12-bit sampler (circuit/sampler12.spice, cell cassar12_sampler) keeps the
pins of the 10-bit cell and replaces its transmission gates with one
bootstrapped NMOS switch a side. The switch gate rides a constant voltage
above the input during track, so its on-resistance does not follow the
input, and it is switched off by pulling the gate onto the input rather than
onto VSSA, so the sampling instant and the channel charge do not follow the
input either.

Each side has a bootstrap capacitor (0.49 pF of cap_cmim) between a top node
T and a bottom node B. In hold, B is held at VSSA and T is charged to VDDA. In
track, B is connected to the input and T rises with it, so T and B form a
floating supply that carries the switch gate. A small latch on that supply
drives the gate: its PMOS pulls the gate onto T and its NMOS onto B. A
capacitor from the first clock buffer kicks the latch's input at each clock
edge, and two weak keepers hold it between edges. The switch, the input
switch of B and the latch NMOS sit in one isolated p-well (the kit's isolbox)
tied to B, and the latch PMOS sit in n-wells tied to T. Outside the clock
edges every terminal pair of those devices therefore sees at most the
capacitor's voltage, and the switch's threshold has no body effect. The switch keeps the top plate on its
drain, as in the 10-bit cell.

The sequence within a period is given in the table below.

| Event | clkb | Switch gate | B | T |
|---|---|---|---|---|
| hold | high | on B | VSSA, after clkbd | VDDA |
| track starts (CLK rises) | falls, kicks the latch | onto T | input, through the input switch | input plus about 0.8 to 0.9 VDDA |
| sampling instant (CLK falls) | rises, kicks the latch | onto B, the switch opens | input, floating | input plus the capacitor's voltage |
| 1.3 to 2.4 ns later | high | follows B | discharged by clkbd | falls to VDDA, recharged |

The input switch of B shares the bootstrapped gate, so it opens together
with the main switch. The discharge of B waits for clkbd, a delayed copy of
clkb. In a scratch deck (not kept) with lumped 6.6 pF loads and DC inputs of
0.95 and 0.25 V, clkbd reached 0.3 V 0.9, 1.4 and 0.6 ns after clkb at tt,
slow_cold and fast_hot, when the switch gate had already fallen to within
0.2 V of the input. A 20 fF capacitor from the latch input to T carries that
node along with T and B when B moves, which the weak keepers cannot follow.

## 2 Results

The results were read with `signoff sim signoff/cassar12.toml sampler12
--corner tt,slow_cold,fast_hot` (benches/sampler12.sp, schematic, signoff's
default seed, -1 dBFS 21.09 kHz tone, 128 samples from the second period,
window mode). SFDR and SNDR come from scripts/measure.tcl. THD sums the
harmonics 2 to 10 over their window lobes (benches/sampler12_thd.tcl). The
10-bit transmission gate on the same load is given for reference, from the
same decks with the cell replaced by the first commit's copy of it.

The runs of this table loaded the top plates with the 12-bit comparator
cell as it stood before it was resized, a copy of the 10-bit cell. With
the resized cell the bench read at tt SFDR 111.9 dB, SNDR 105.8 dB, THD
-106.8 dB, Ron 50.5 to 52.9 Ohm, a common-mode pedestal of -0.738 mV and
373 fJ a period (`signoff sim signoff/cassar12.toml sampler12 --corner tt`
on the final cells); slow_cold and fast_hot were not run again.

| Figure | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| SFDR | 110.7 dB | 113.3 dB | 99.6 dB | 78 dB at tt, 74 dB at slow_cold |
| SNDR | 105.2 dB | 106.5 dB | 97.8 dB | |
| THD | -106.2 dB | -107.5 dB | -98.9 dB | |
| Ron over 0.2 to 1.0 V | 50.5 to 52.9 Ohm | 64.4 to 69.0 Ohm | 52.2 to 53.3 Ohm | |
| pedestal, common mode | -0.769 mV | -0.804 mV | -1.115 mV | |
| pedestal, differential mean | 5.8 uV | 5.9 uV | 6.0 uV | |
| sampler energy a period | 373 fJ | 265 fJ | 977 fJ | |
| 10-bit gate: SFDR, SNDR, THD | 76.4, 74.7, -75.7 dB | 60.5, 57.7, -58.8 dB | 91.8, 87.6, -88.6 dB | |
| 10-bit gate: Ron | 122 to 589 Ohm | 189 to 5448 Ohm | 101 to 217 Ohm | |
| 10-bit gate: energy a period | 169 fJ | 104 fJ | 616 fJ | |

The residual of a least-squares sine fit to the samples is about 2.5 uV rms
at every corner, which is the transient's own numerical floor, so SNDR and
THD above 100 dB say only that the sampler adds no error at that level. The
harmonics stay far inside the distortion budget of architecture section 9.2
(70 uV).

Ron is read by a third sampler whose input steps through 17 levels, with
10 mV across the switch 0.1 us before each sampling instant. It rises by
2 % to 7 % over the range because the bootstrap voltage falls slightly with
the input (1.060 V at an input of 0.25 V and 1.039 V at 0.95 V at tt, in the
scratch deck of section 1). The pedestal is the top plate 1 us into hold less its value 5 ns
before the clock edge, a mean over the 128 samples. The common-mode part is
the charge the sampling instant leaves on the top plates, about -5 fC a side
at tt with the 6.47 pF array and 0.18 pF of top-plate parasitic. Its
differential mean of 6 uV is the offset that the instant adds. The energy is
the whole sampler supply (vdds): clock buffer, kick capacitors, bootstrap
recharge and leakage. The bench took 334 CPU-s for the three corners (112 s
wall) at a load average of about 4 on 8 cores.

## 3 Start-up

The bootstrap capacitors hold charge from period to period, so
benches/sampler12_start.sp (design bench `sampler12_start`) starts from
every node at zero (uic). Supplies, references and inputs ramp over 1 us,
the clock runs from time zero, and the input is +0.7 V differential (0.95 V
and 0.25 V). Each sample is compared with the twentieth.

| Corner | First sample | Second sample on | Periods lost |
|---|---|---|---|
| tt | -381 LSB | within 0.03 LSB | 1 |
| slow_cold | -916 LSB | within 0.03 LSB | 1 |
| fast_hot | -0.22 LSB | within 0.02 LSB | 0 |

The first track phase starts while the supply still ramps and the
capacitors are empty. The first hold phase charges them, and every later
sample is right.

## 4 Device ratings

The sg13_lv model cards of the kit set a safe operating area of 1.6 V on
every terminal pair (VGS, VGD, VGB, VDS, VDB and VSB). The kit's process
specification states its lv parameters at VGS up to 1.65 V at 125 C. The
start-up deck reads, over its whole run of power-up and 20 periods, the
largest voltage across each of the 39 terminal pairs of the sampler's MOS
devices, and the p-well to n-well bias of the isolated wells.

| Corner | Largest MOS terminal pair | p-well to n-well |
|---|---|---|
| tt | 1.281 V | -0.005 to 1.239 V |
| slow_cold | 1.226 V | -0.027 to 1.117 V |
| fast_hot | 1.368 V | -0.004 to 1.364 V |

At fast_hot the largest pairs are the discharge switch's gate to drain
(1.368 V) and the recharge switch's gate to source (1.355 V), where B and the
switch gate dip 0.05 V below VSSA at the track-start kick. No pair reaches
the 1.6 V rating. The kit's own check (parameter SWSOA=1 in the model) was
tried first, but it also reports the trial voltages of Newton iterations that
are never accepted, so the deck measures the accepted waveforms instead.

## 5 First cuts and traps

**Transmission gate.** The 10-bit gate on the 12-bit array missed both
targets (section 2). Its resistance peaks at mid-range at slow_cold, as in
the 10-bit cell, and the array is four times larger.

**Input switch of B as a transmission gate.** The first bootstrapped cut
connected B to the input through a transmission gate clocked from clkbd. It
read SFDR 78.2, 71.2 and 93.0 dB at tt, slow_cold and fast_hot (sampler12
bench, record from the first period), all from the third harmonic. A scratch
deck (not kept) stepped a DC input through eight levels with lumped 6.6 pF
loads and showed the per-side pedestal bending with the input, with a cubic
term of 12 mV/V^3 at slow_cold. At the sampling instant the gate discharges
into B, and that charge reached the input node through the transmission
gate, whose resistance follows the input. The input switch now shares the
bootstrapped gate, its resistance is constant and it opens with the main
switch. The same scratch deck then read a cubic term of 0.13 mV/V^3.

**Latch stuck in track.** With keepers of 0.3/0.5 um and a 2 um clock buffer,
the kick failed to flip the N-side latch at the second sampling instant of a
scratch deck at tt, and the switch stayed on through hold. The keepers are
now 0.15/1 um and the buffer 4 um. With the kick capacitor 26 % smaller, the
latch of the final cell still flips at every corner of the same scratch deck,
and the pedestal moves by about 0.25 mV at most.

**Gate kick.** A second kick capacitor from clkt onto the switch gate arrived
one stage after the latch had flipped, pushed the gate past B or T, and the
kit's operating-area warnings (section 4) showed up to 1.64 V across the
latch at fast_hot in a scratch run. It was removed.

**Latch input left behind.** The weak keepers could not carry the latch input
along when B moved. When B was discharged, the input stayed high and reached
1.51 V above B at tt, and when B rose in track, T reached 1.44 V above it at
tt (scratch deck of section 1). Slowing the input and discharge switches
fixed the voltages, but the sampler12 bench then read SFDR 89.1 dB at
fast_hot. The switch sat longer with its gate near the input while B
discharged slowly, and leaked at 70 C there; a fast discharge switch alone
restored 97.9 dB. The 20 fF capacitor to T now carries the node instead, and
both switches are fast again. The same capacitor tied to B instead of T stopped the fast_hot run
with 'timestep too small' in the isolbox's inner diode at 80 us, the start of
a track phase.

**Delay stage.** A 1 um channel in the clkbd inverter let the Miller kick
from clkt drive clkbd 0.1 V beyond the rails, which made the largest terminal
pair 1.46 V at fast_hot. The delay now comes from 40 fF of cap_cmim on a
0.5 um stage.

**Operating point.** The bench starts from the operating point with the clock
high, and there the bootstrap capacitors hold whatever charge the DC solution
gives. In the early cuts the first sample was 0.7 to 0.9 mV off at tt and 65
to 100 mV at slow_cold, so the record starts one period later.

**ngspice lists.** A foreach word list splits at commas as well as spaces, so
v(a,b) pairs cannot be passed through it, and v(0) is no vector. The
start-up deck indexes two node lists instead (`$high[$&k]`) and ties the
sampler's VSSA to a named node.
