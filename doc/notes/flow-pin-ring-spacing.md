# SAR control: detailed routing held by a pin beside the core ring

## 1 Failure

In the first run of the SAR control through the OpenROAD flow, detailed
routing took 202 s of the flow's 251 s for a design of 347 cells. From the
fourth iteration on it held one violation, a Metal3 spacing error between
the CLK pin and VDD at the left edge of the die, for nine more iterations
before it cleared.

## 2 Cause

The platform's grid runs the Metal1 followpins out to the core ring and
joins them to it with via stacks through Metal2 to Metal5. On the left and
right edges these stacks lie about 1 um inside the die edge, where the pin
placer puts its Metal3 pins.

## 3 Fix

The pin placer now leaves the left and right edges free (PLACE_PINS_ARGS in
flow/config.mk), so every pin sits on the top or bottom edge, where the ring
carries no followpin stacks. Detailed routing then takes 66 s and ends with
no violation after four iterations, and the whole flow takes about 110 s.
