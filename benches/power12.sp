* power12.sp  whole 12-bit converter at 100 kS/s, supply and reference power
* Gear with a tight reltol, as in every converter deck, because trapezoidal
* integration stopped on a too-small timestep at comparator edges.
* Every node gets 1 TOhm to ground (rshunt). The floating top plates and
* the readydet's dynamic nodes otherwise stop Newton on a too-small
* timestep now and then, and 1 TOhm leaks under 1 pA.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar12.spice
* track 3 us, convert 7 us
.param clk_high=2.998u clk_period=10u
.include $ROOT/benches/frame12.inc

* three levels across the range, one a period, as in the 10-bit bench
.param lsb=1.5625m
vdiff diff 0 pwl(0 {300*lsb} 21.5u {300*lsb} 21.502u {-77*lsb}
+                31.5u {-77*lsb} 31.502u {450*lsb} 41.5u {450*lsb} 41.502u {-410*lsb})
binp  inp_s 0 v={vcm + v(diff)/2}
binn  inn_s 0 v={vcm - v(diff)/2}
rinp  inp_s inp 1k
rinn  inn_s inn 1k

* trim at mid code
vt5   trim5 0 {vdd}
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

.control
set num_threads=1
save vdda#branch vddd#branch vrt#branch vcm#branch vrb#branch vdda vddd vrt_s vcm_s vrb_s
tran 100n 51u

* The 12-bit control is not routed yet, so the logic's share is left out
* window of three whole periods, from one CLK rise to the third after it
let t0 = 21u
let t1 = 51u
meas tran qdda integ vdda#branch from=$&t0 to=$&t1
meas tran qddd integ vddd#branch from=$&t0 to=$&t1
meas tran qrt  integ vrt#branch  from=$&t0 to=$&t1
meas tran qcm  integ vcm#branch  from=$&t0 to=$&t1
meas tran qrb  integ vrb#branch  from=$&t0 to=$&t1
let span = t1 - t0
let analog = -qdda*v(vdda)[length(time)-1]/span*1e6
let interface = -qddd*v(vddd)[length(time)-1]/span*1e6
let qref = qrt*v(vrt_s)[length(time)-1] + qcm*v(vcm_s)[length(time)-1] + qrb*v(vrb_s)[length(time)-1]
let reference = -qref/span*1e6
echo "analog_uw = $&analog"
echo "interface_uw = $&interface"
echo "reference_uw = $&reference"
let total = analog + interface + reference
echo "total_uw = $&total"
echo "window_start_s = $&t0"
echo "window_stop_s = $&t1"
.endc
.end
