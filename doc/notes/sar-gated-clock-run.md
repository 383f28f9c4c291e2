# SAR control: a clock gate enable that CLK could move

## 1 Failure

The first gated-clock sequence failed 18 checks of the logic bench, all in
the case clk_in_decision (CLK rising 5 ns after READY rises) and the
DOUT stability checks that follow it. DOUT advanced past the pending bit
after DONE had risen with CLK.

## 2 Cause

Each sequence flop's clock was READY gated by the bit's next change and by
run. CLK clears run at any time, so when CLK rose while READY was high the
gate's enable fell and its output made a clock edge in the middle of the
READY pulse. The flop toggled as if the decision had been stored.

## 3 Fix

The enable of each clock gate is decoded from the position alone, which
changes only just after READY falls. run acts on the flop's data instead
(the flop takes its own state while run is low), so a READY fall after CLK
has risen leaves the position as it was.

## 4 Coverage

The logic bench gives 0 failures in 176 conversions, with clk_in_decision
at every count of stored decisions. The flow times the enables as clock
gating checks against READY (setup 23.7 ns, hold 0.76 ns at the slow
corner).
