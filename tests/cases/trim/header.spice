* stand-in header for trim tests
.param vdd=1.2
