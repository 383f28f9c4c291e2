# Comparator: static trim capacitance too weak for the range

## 1 Failure

Once the integrating nodes were sized for noise (a 5 x 5 µm cap_cmim on each, about 60 fF a node in all), the bank of static switched MOS capacitors gave a step of 0.15 mV a code at tt with 0.15 x 0.13 µm units. The range was ±4.8 mV against the ±20 mV that the trim needs.

## 2 Cause

A capacitance imbalance ΔC shifts the trip point by about 17 mV times ΔC/C at this operating point. A range of ±20 mV therefore needs ΔC of about 1.2 times the node capacitance on each side. That doubles the switched capacitance and the energy of a decision, and it compresses the upper codes because the loaded side also gains total capacitance. The requirement follows from the noise target and not from the unit size, since the product of integration gain and node capacitance is fixed by the noise.

## 3 Fix

The units now take their effect from charge instead of static capacitance. Each unit is an NMOS gate on an integrating node with source and drain on a kick line, and the kick lines follow CLKC when their bit enables them. A rising line expels the channel charge into the node at the start of evaluation and delays that side. The code maps to |code - 32| kicked units, set bits above code 32 and clear bits plus one extra unit below it, so code 32 kicks nothing and the bank costs energy only in proportion to the trim.
