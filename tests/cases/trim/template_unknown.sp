* trim deck body for tests
.param code=@CODE@ vin_uv=@VIN_UV@ decisions=@COUNT@ seed=@SEED@
vt5 t5 0 {@T5@*vdd}
vt4 t4 0 {@T4@*vdd}
vt3 t3 0 {@T3@*vdd}
vt2 t2 0 {@T2@*vdd}
vt1 t1 0 {@T1@*vdd}
vt0 t0 0 {@T0@*vdd}
.end
