comparator and ready detector in closed loop
* ----------------------------------------------------------------------------
* comparator12.sp  decision time, settle delay and energy of the loop
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12 noopiter
.param vdd=1.2 vdiff=0.1953125m qstart=0

* supplies
* Separate sources split the energy between the two cells.
vddc   vddc  0     {vdd}
vddr   vddr  0     {vdd}
vddb   vddb  0     {vdd}
vhalf  half  0     {vdd/2}
rhalf  half  0     1meg

* enable
ven    enp   0     pulse(0 {vdd} 20n 2n 2n 100u 200u)
ren    enp   ena   100
xenbuf en    ena   vddb  0     sg13g2_buf_1

* inputs
* Half an LSB of 12 bits about the common mode, through the source resistance
vinp   inps  0     {0.6 + vdiff/2}
vinn   inns  0     {0.6 - vdiff/2}
rinp   inps  inp   1k
rinn   inns  inn   1k

* device under test
* Trim at code 32 (100000)
xdut   inp inn clkc outp outn dec vddc 0 0 0 0 0 vddc 0 cassar12_comparator
xrdy   outp outn en clkc ready vddr 0 cassar_readydet

* loads
* READY and DEC each drive one kit gate, as at the SAR control.
xldr   readyl ready vddb 0     sg13g2_buf_1
xldd   decl  dec   vddb  0     sg13g2_buf_1
cldr   readyl 0    2f
cldd   decl  0     2f

* defined start
* The decision latch starts opposite to the expected answer. noopiter sends
* the operating point straight to gmin stepping, because the direct
* iteration failed at slow_cold with qstart=1 and the fallback dropped the
* initial condition.
.ic v(xdut.q)={qstart}

.control
set num_threads=1
save v(en) v(clkc) v(ready) v(dec) v(half) i(vddc) i(vddr)

* positive input
alterparam vdiff=0.1953125m
alterparam qstart=0
reset
* three clock cycles at the slowest crossing, where a cycle takes about 270 ns;
* the third comes near 860 ns at slow_cold
tran 0.5n 1.2u
let h = v(half)[0]
let supply = 2*h
meas tran te1 when v(en)=$&h rise=1
meas tran tc1 when v(clkc)=$&h rise=1
meas tran tc2 when v(clkc)=$&h rise=2
meas tran tc3 when v(clkc)=$&h rise=3
meas tran tr2 when v(ready)=$&h rise=2
meas tran tf1 when v(ready)=$&h fall=1
meas tran tf2 when v(ready)=$&h fall=2
meas tran tk2 when v(clkc)=$&h fall=2
meas tran dp1 find v(dec) when v(ready)=$&h fall=1
meas tran dp2 find v(dec) when v(ready)=$&h fall=2
meas tran dmin find v(dec) when v(clkc)=$&h rise=1
meas tran tdp when v(dec)=$&h rise=1
meas tran dlow min v(dec) from=tf1 to=tc3
meas tran qc integ i(vddc) from=tc2 to=tc3
meas tran qr integ i(vddr) from=tc2 to=tc3
let tdec_pos_ns = (tr2 - tc2)*1e9
let tsettle_ns = (tc2 - tf1)*1e9
let tfirst_ns = (tc1 - te1)*1e9
let tcycle_ns = (tc3 - tc2)*1e9
let tstop_ns = (tk2 - tr2)*1e9
let energy_fj = -qc*supply*1e15
let energy_rdy_fj = -qr*supply*1e15
let dec_pos = (dp1 gt h)*(dp2 gt h)
let dec_before_pos = dmin gt h
let dec_setup_pos_ns = (tf1 - tdp)*1e9
let dec_hold_pos = dlow/supply
print tdec_pos_ns dec_pos dec_before_pos dec_setup_pos_ns dec_hold_pos tsettle_ns tfirst_ns tcycle_ns tstop_ns energy_fj energy_rdy_fj

* negative input
alterparam vdiff=-0.1953125m
alterparam qstart=1
reset
tran 0.5n 1.2u
let h = v(half)[0]
let supply = 2*h
meas tran nc2 when v(clkc)=$&h rise=2
meas tran nc3 when v(clkc)=$&h rise=3
meas tran nf1 when v(ready)=$&h fall=1
meas tran nr2 when v(ready)=$&h rise=2
meas tran dn1 find v(dec) when v(ready)=$&h fall=1
meas tran dn2 find v(dec) when v(ready)=$&h fall=2
meas tran dmax find v(dec) when v(clkc)=$&h rise=1
meas tran tdn when v(dec)=$&h fall=1
meas tran dhigh max v(dec) from=nf1 to=nc3
let tdec_neg_ns = (nr2 - nc2)*1e9
let dec_neg = (dn1 gt h) + (dn2 gt h)
let dec_before_neg = dmax gt h
let dec_setup_neg_ns = (nf1 - tdn)*1e9
let dec_hold_neg = dhigh/supply
let tdec_ns = tran1.tdec_pos_ns
if tdec_neg_ns gt tdec_ns
  let tdec_ns = tdec_neg_ns
end

print tdec_neg_ns dec_neg dec_before_neg dec_setup_neg_ns dec_hold_neg tdec_ns
.endc
.end
