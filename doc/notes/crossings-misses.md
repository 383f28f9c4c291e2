# Misses at the corner crossings

The block benches were run at four crossings outside the lock's corners by
`make crossings`, whose record is doc/crossings.md. Three misses came out of
that run, all on the schematic. None of them is mended yet, so each stays in
the record as a miss.

## 1 Comparator bench stops at ss_bcs

### Symptom

At ss MOS with bcs passives, 1.08 V and 0 C, the positive-input transient of
the comparator bench stopped with "Timestep too small" at 452.6 ns, at the
second CLKC edge, reported on node en. No figure of the bench was read. The
same MOS with wcs passives (ss_cold) ran.

### Cause

The bench runs Gear with reltol 1e-4 and has no retry, and the kit's MOS and
MIM models stop now and then on a comparator edge, as in the converter decks.
The deck that the tool wrote for ss_bcs, run by hand with reltol 5e-5 and
nothing else changed, finished: a decision at 0.5 LSB in 14.4 ns, a settle
delay of 167.6 ns, a cycle of 184.1 ns, DEC right for both signs and 134 fJ a
decision. The circuit works there, and the stop belongs to the simulation.

### Fix

Not made. The converter decks' rule, a retry at a tighter tolerance and
never a looser one, would serve this bench too.

## 2 Comparator noise over its budget at ff

### Symptom

The .noise estimate of the cmpnoise bench read 224.8 uV rms at ff, 1.08 V,
70 C (ff_hot_low) and 216.8 uV rms at ff, 1.32 V, 70 C (ff_wcs), against the
200 uV budget.

### Cause

The integration time falls from 10.4 to 11.1 ns at ss to 6.0 and 5.7 ns at
ff, so the input pair integrates for half as long, while kT grows at 70 C.

### Fix

Not made. The budget is a design target and not a row, and the noise acts
on the trim residual and the model's SNDR, which carry their own rows.

## 3 Trim bench fails at ff_wcs, seed 2

### Symptom

The trim bench failed for mismatch seed 2 at ff_wcs with "measure tlatch
when(WHEN) : out of interval" in its noise step. Seed 1 at the same
crossing trimmed to code 35 with a residual of +0.12 mV. As the tool judges
a row over all its samples, trimmed_offset read no value at ff_wcs.

### Cause

The trim bench runs the cmpnoise deck with the seed's mismatch first, to
size its decision noise. That deck times the integration by the fall of
latch node xa alone, to 0.9 of the supply. With seed 2 at ff_wcs the other
node, xb, regenerated first, and xa fell only to 1.193 V against a threshold
of 1.188 V, so the measurement found no crossing. The deck run by hand with
xb measured as well gave xb crossing 5.8 ns after the clock, close to the
nominal 5.7 ns.

### Fix

The cmpnoise deck now times the integration to the first latch node that
falls by a tenth of the supply, whichever it is. At tt it reads 10.2 ns and
165 uV rms on the extracted comparator (`signoff sim signoff/cassar.toml
cmpnoise --corner tt`). The crossing has not been run again since.

## 4 Run again on the present circuit

`make crossings` was run again on the extracted comparator, the drivers
without decode and the ready detector whose trip stage carries 10 fF on db
and dd. Its first try found the comparator bench short at ss_cold: its
0.8 us window no longer held the third clock edge, since the settle delay
there grew to about 226 ns, and every comparator figure read no value. The
window is now 1 us (1.2 us stopped once at fast_hot, past the third edge,
and was not kept). On the second try every figure met its limit or
budget and every bench ran, at all four crossings: the comparator bench
ran at ss_bcs with no stop, the noise estimate read 197.2 and 191.4 uV rms
at ff_hot_low and ff_wcs (misses 1 and 2 above no longer show), and the
trim ran at ff_wcs for both seeds (miss 3).

## 5 Run again on the redrawn comparator

`make crossings` was run once more after the comparator's trim bank was
redrawn as one wide gate a weight and the ready detector's READY hold was
lengthened (6.7 CPU-min). Every bench ran at all four crossings, and every
figure met its limit or budget but one. The comparator's .noise estimate
reads 221.3 uV rms at ff_hot_low and 216.6 uV rms at ff_wcs against the
budget of 200 uV, as it reads 218 uV at fast_hot, because the redrawn cell's
integrating nodes carry 65 fF instead of 97 fF. That miss stays open in
signoff/pending (comparator_noise_budget). The trimmed residuals read
-0.12 to +0.36 mV over the two seeds at the four crossings.
