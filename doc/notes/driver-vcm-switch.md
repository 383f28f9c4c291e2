# Driver VCM switch too weak at slow_cold

## Symptom

With the decode trimmed to a single NMOS VCM switch of W/L 0.3/2 um, the
driver bench left the 128-unit bottom plate at 0.570 V instead of 0.600 V
190 ns after DN fell, at ss, 1.08 V, 0 C.

## Cause

At slow_cold the switch sees only about 0.48 V of gate drive at VCM, and the
2 um channel put its resistance in the megohm range, so the plate could not
return to VCM within the 3 us track phase. A plate left off VCM at the
sampling instant is a signal-dependent sampling error.

## Fix

The channel is 0.5 um long. The bench now reads the plate 2.9 us after the
release, and the error there is below 0.3 uV at all three corners
(driver bench, schematic).
