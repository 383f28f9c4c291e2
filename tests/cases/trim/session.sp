* behavioural comparator for the trim session tests
* Offset of OFFSET mV at code 32, 0.65 mV a code, decided in every 100 ns slot
* while the clock is high. Inputs within HANG mV of the trip point leave both
* raw outputs low, as a comparator that has not resolved.
.param offset=5.007m hang=0.001m step=0.65m
vclk  clk 0 pulse(0 1.2 60n 1n 1n 38n 100n)
voff  in  0 0
vt5   t5  0 0
vt4   t4  0 0
vt3   t3  0 0
vt2   t2  0 0
vt1   t1  0 0
vt0   t0  0 0
bcode code 0 v = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/1.2
bdiff diff 0 v = v(in) + offset - step*(v(code) - 32)
boutp outp 0 v = (v(clk) > 0.6) ? ((v(diff) > hang) ? 1.2 : 0) : 0
boutn outn 0 v = (v(clk) > 0.6) ? ((v(diff) < -hang) ? 1.2 : 0) : 0
bdec  dec  0 v = (v(diff) > 0) ? 1.2 : 0
.end
