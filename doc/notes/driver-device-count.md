# Converter transient too slow for its CPU budget

## Symptom

One 10 us conversion of the whole converter took about 100 s of CPU, so the
32-sample sine record would have needed close to an hour.

## Cause

Nine tenths of the time went into loading the PSP devices, and the 17
drivers held 340 of the 584 transistors with a 16-transistor
break-before-make decode each. The DOUT and DONE buffers added 44 more, and
a 5 ns print step capped every timestep at 5 ns.

## Fix

The driver keeps only a NOR for the VCM select and an inverter for the VRT
gate (9 transistors). Its VCM switch is a single narrow NMOS whose tens of
kOhm keep the few tens of ps of overlap with a reference switch below 1 fC,
so no decode is needed. DOUT and DONE reach no analog block and are driven
by the bridge itself. Decks use a 100 ns print step.

## Second cut

A profile of one sine deck at tt (start-up and one conversion, `rusage
all`) still spent 91 % of its CPU loading devices, and the drivers with the
SAR control's output buffers held 229 of the converter's 362 transistors:
9 in each of the 17 drivers and 4 in each of the 19 kit buffers. The NOR
that selects VCM was built twice a bit, once in each side's driver, though
both compute the same function of UP and DN.

The decode moved into the SAR control, which now gives each switch gate a
vector of its own (UP, DN, UP_N, DN_N and MOVE = UP | DN, each 9 bits), and
every gate net is driven by one kit inverter fed from the complementary
vector. The driver keeps its three switches. The converter has 277
transistors: drivers 51, gate inverters 90 (two of them at bit 0 drive only
their wire, since C0 of the N array sits at VCM), EN and input buffers 20,
comparator 65, ready detector 43 (note "Too-small-timestep stops" took one
out), sampler 8. The d_cosim shim of vlnggen
reads each output bit with a shift of an int, so no output vector of the
wrapper may pass 32 bits; the gate vectors take a second output port.

On the same sine deck at tt, run alone, the CPU of a timepoint fell from
17.2 to 13.6 ms, and the deck, which also ends now before the next track
phase, from 114 to 86 CPU-s. The driver bench at slow_cold reads 8.0 and
8.4 ns of settling to VRT and VRB and a return to VCM within 0.1 LSB in
0.32 and 0.16 us; the sampler bench reads 71.8 dB of SFDR at slow_cold as
before.
