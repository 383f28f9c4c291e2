# Ready detector: settle delay too short

## 1 Failure

The first delay stage, a long PMOS switched by its own gate or by a series switch next to the delay node, gave 16 ns and then 31 ns of settle delay at tt, against 60 ns to 120 ns.

## 2 Cause

With the switch between the long PMOS and the delay node, the channel of the long device sits at VDDA while the switch is open. Its charge jumps onto the delay node when the switch closes, so the node starts well above ground. A long device with its gate switched costs its whole gate capacitance every cycle instead.

## 3 Fix

The switch moved to the supply side of a 0.15/35 µm PMOS whose gate is tied to VSSA, the delay node carries a 5 x 5 µm cap_cmim, and the stage that senses it trips near the NMOS threshold. The delay is 103 ns at tt, 199 ns at slow_cold and 56 ns at fast_hot in the closed loop.
