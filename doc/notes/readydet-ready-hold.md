# Ready detector: DEC too close to the falling edge of READY

## 1 Failure

In the closed loop, DEC settled only 0.5 ns (tt) to 0.35 ns (fast_hot) before READY fell, and the SAR control stores DEC on that edge.

## 2 Cause

DEC and READY both follow the rising raw output by two gates, and READY falls as soon as the StrongARM has reset. Nothing held READY high for longer than that reset.

## 3 Fix

READY is now the NAND of the exclusive NOR and a copy of it whose rising edge is delayed by a starved inverter, so READY rises at once and falls about 1 ns late. A first version let the slow edge drive the output gates directly, and their crowbar current raised the energy of the ready detector from 164 fJ to 266 fJ a cycle at fast_hot. The slow node now drives one long-channel inverter alone. DEC settles 1.4 ns (tt), 2.2 ns (slow_cold) and 1.1 ns (fast_hot) before READY falls.

The hold was later lengthened to about 4 ns at fast_hot (note "Ready detector: DEC setup too short at fast_hot").
