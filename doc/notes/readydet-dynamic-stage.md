# Ready detector: keeper and feedback of the sensing stage

## 1 Failure

The dynamic stage that senses the slow delay node first had a weak PMOS keeper. The ready detector then drew 196 fJ a cycle at tt, 125 fJ of it in the sensing stage and the clock gate. Without the keeper and with a feedback NMOS (0.15/0.13 µm) to finish the transition, CLKC rose 0.2 ns after READY fell and the settle delay was lost.

## 2 Cause

The keeper fights the pull-down NMOS for the whole slow ramp of the delay node, about 20 ns, and the slowly falling output drives the next inverter and the clock gate through their crowbar region. In the second version the feedback NMOS was stronger than the 0.3 µm precharge PMOS, so the stage could not be precharged in the short time that READY is high and stayed tripped.

## 3 Fix

The stage has no keeper, since leakage holds the precharge far longer than the longest delay. The feedback NMOS is 0.15/0.5 µm, the precharge PMOS 0.6 µm, and the following inverter has 0.5 µm channels to limit its crowbar current. The ready detector draws 119 fJ a cycle at tt.
