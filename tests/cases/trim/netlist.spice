* stand-in netlist for trim tests
.subckt cassar_comparator inp inn clk dec t5 t4 t3 t2 t1 t0 vdda vssa
.ends
