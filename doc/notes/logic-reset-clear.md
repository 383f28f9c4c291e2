# SAR control: reset missed by the track-phase clear

## 1 Design

The flops of the decision sequence (step counter, finish flag, UP and DN) are clocked by the falling edge of READY and cleared asynchronously while CLK is high, so every bottom plate is at VCM before the sampling instant. The result register and the acknowledged conversion id carry only the RST_N reset, because the code must survive the track phase.

## 2 Failure

In the first Icarus run of the testbench, UP, DN, the step counter and the finish flag stayed unknown after the reset pulse, and every output check that followed failed. The testbench drives RST_N as the converter benches do (high for 100 ns, then low until 1 µs) with CLK high throughout.

## 3 Cause

The clear was written as RST_N AND NOT CLK. With CLK high it is low from time zero, so the RST_N pulse gives it no falling edge. Silicon is held in reset by the level, but Icarus and Verilator act only on the edge, so these flops kept their unknown (Icarus) or start (Verilator) values until the first sampling instant.

## 4 Fix

CLK now joins the clear only once the armed flag is set, and armed is cleared by RST_N and set by the first falling edge of CLK:

    clear_n = RST_N & ~(CLK & armed)

Before the first sampling instant the clear follows RST_N alone, so the pulse reaches every flop as an edge. In operation the clear is unchanged, and no glitch is possible at the first sampling instant because armed rises only after CLK has fallen. The decision sequence ignores READY while armed is low.

## 5 Coverage

The testbench checks for unknown outputs on every output change after 200 ns and checks the reset values at 1.5 µs. With the earlier clear it reports the reset failure, and with the fix it passes. The d_cosim reset deck checks EN, UP, DN, DONE and DOUT after the same pulse.

A Verilator model started with random values (run-time option +verilator+rand+reset+2) and CLK high through the reset pulse can still keep random values in these flops until the first sampling instant, because armed itself may start at 1. The d_cosim library runs with the default zero start, in which armed starts at 0.
