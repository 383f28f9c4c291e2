DEC settled ahead of the falling edge of READY, first decision in closed loop
* ----------------------------------------------------------------------------
* dechold12.sp  DEC setup to the READY edge at half an LSB of 12 bits
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15
.param vdd=1.2 vdiff=0.1953125m qstart=0

* supplies
vdda   vdda  0     {vdd}
vddb   vddb  0     {vdd}
vhalf  half  0     {vdd/2}
rhalf  half  0     1meg

* enable
ven    enp   0     pulse(0 {vdd} 5n 2n 2n 100u 200u)
ren    enp   ena   100
xenbuf en    ena   vddb  0     sg13g2_buf_1

* inputs
* Each input carries a top plate, the 12-bit array's 6.47 pF and its wiring,
* which takes the comparator's kickback as in the converter.
vinp   inps  0     {0.6 + vdiff/2}
vinn   inns  0     {0.6 - vdiff/2}
rinp   inps  inp   1k
rinn   inns  inn   1k
ctopp  inp   0     6.6p
ctopn  inn   0     6.6p

* device under test
* Trim at code 32 (100000)
xdut   inp inn clkc outp outn dec vdda 0 0 0 0 0 vdda 0 cassar12_comparator
xrdy   outp outn en clkc ready vdda 0 cassar_readydet

* loads
* READY and DEC each reach the SAR control's input buffer over the macro's
* wire.
xldr   readyl ready vddb 0     sg13g2_buf_1
xldd   decl  dec   vddb  0     sg13g2_buf_1
cwrdy  ready 0     5f
cwdec  dec   0     5f

* defined start
* The decision latch starts opposite to the answer, so DEC has to flip.
.ic v(xdut.q)={qstart}

.control
set num_threads=1
save v(ready) v(dec) v(half)

* trip point
* Mismatch moves the comparator's trip point by several mV, far more than
* half an LSB, so the input is set about the trip point of this sample,
* found to 0.031 mV by bisection. A trip point outside the +-16 mV of the
* search leaves one input on the wrong side, and the figure then reads 0.
* Each probe runs to just past the first falling edge of READY, which
* comes near 145 ns at fast_hot and 340 ns at slow_cold.
set lo = -0.016
set hi = 0.016
set tstop = 400n
alterparam qstart=0
repeat 10
  let mid = ($lo + $hi)/2
  set vmid = "$&mid"
  alterparam vdiff=$vmid
  reset
  tran 0.5n $tstop
  let h = v(half)[0]
  meas tran tprobe when v(ready)=$&h fall=1
  meas tran dprobe find v(dec) when v(ready)=$&h fall=1
  if dprobe gt h
    set hi = "$vmid"
  else
    set lo = "$vmid"
  end
  let tnext = 1.2*tprobe
  set tstop = "$&tnext"
end
let trip = ($lo + $hi)/2
set trip = "$&trip"
let trip_mv = trip*1e3
print trip_mv

* positive input
let vpos = $trip + 0.1953125m
set vpos = "$&vpos"
alterparam vdiff=$vpos
alterparam qstart=0
reset
tran 0.5n $tstop
let h = v(half)[0]
let settled = 1.8*h
meas tran tfall_pos when v(ready)=$&h fall=1
meas tran dec_at_fall_pos find v(dec) when v(ready)=$&h fall=1
meas tran tdec_pos when v(dec)=$&settled cross=last from=0 to=$&tfall_pos
let right_pos = dec_at_fall_pos gt settled
let dec_settle_pos_ns = (tfall_pos - tdec_pos)*1e9*right_pos
set settle_pos = "$&dec_settle_pos_ns"
print dec_settle_pos_ns

* negative input
let vneg = $trip - 0.1953125m
set vneg = "$&vneg"
alterparam vdiff=$vneg
alterparam qstart=1
reset
tran 0.5n $tstop
let h = v(half)[0]
let settled = 0.2*h
meas tran tfall_neg when v(ready)=$&h fall=1
meas tran dec_at_fall_neg find v(dec) when v(ready)=$&h fall=1
meas tran tdec_neg when v(dec)=$&settled cross=last from=0 to=$&tfall_neg
let right_neg = dec_at_fall_neg lt settled
let dec_settle_neg_ns = (tfall_neg - tdec_neg)*1e9*right_neg
print dec_settle_neg_ns

* worse sign
let dec_settle_ns = $settle_pos
if dec_settle_neg_ns lt dec_settle_ns
  let dec_settle_ns = dec_settle_neg_ns
end
print dec_settle_ns
.endc
.end
