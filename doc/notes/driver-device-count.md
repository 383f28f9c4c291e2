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
