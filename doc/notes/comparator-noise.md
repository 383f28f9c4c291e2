# Comparator: first cut too noisy

## 1 Failure

The first StrongARM (input pair 4/1 µm, tail switch 1/0.13 µm, no integrating capacitors) read 506 µV rms of input-referred noise on the .noise estimate at tt, against a target of 200 µV.

## 2 Cause

The integration lasted 0.45 ns. The input pair ran at about 47 µA in moderate inversion, so the product of gm and integration time, which sets the noise, was small.

## 3 Fix

The input pair became 8/0.5 µm (the same 4 µm² for mismatch, nearer weak inversion), a 5 x 5 µm cap_cmim was placed on each integrating node, and the tail switch became a narrow long device (0.15/1 µm), which lets the tail node rise and lowers the pair current. The integration now lasts 7.3 ns at tt and the estimate reads 185 µV, at 178 fJ a decision and 10.4 ns to resolve half an LSB.
