comparator offset and trim characterisation
* ----------------------------------------------------------------------------
* trimchar12.sp  trip point of every trim code by bisection
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* A stop on a too-small timestep in one of some 600 transients voids the
* run, so every node gets the 1 TOhm shunt of the converter decks.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.param vdd=1.2 vdiff=0 code=32 qstart=0

* trim code bits
.param b5={floor(code/32)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b0={code - 2*floor(code/2)}

* supplies
vdda   vdda  0     {vdd}
vhalf  half  0     {vdd/2}
rhalf  half  0     1meg

* comparator clock
* One decision from 2 ns to 52 ns, then a reset that the latch must hold through
* The evaluation is 20 ns longer than the 10-bit bench's, for the 30 ns
* decision at half an LSB of 12 bits at slow_cold.
vclk   clkp  0     pulse(0 {vdd} 2n 2n 2n 50n 100n)
rclk   clkp  clka  100
xclk   clkc  clka  vdda  0     sg13g2_buf_2

* inputs
vinp   inps  0     {0.6 + vdiff/2}
vinn   inns  0     {0.6 - vdiff/2}
rinp   inps  inp   1k
rinn   inns  inn   1k

* trim pins
vt5    t5    0     {vdd*b5}
vt4    t4    0     {vdd*b4}
vt3    t3    0     {vdd*b3}
vt2    t2    0     {vdd*b2}
vt1    t1    0     {vdd*b1}
vt0    t0    0     {vdd*b0}

* device under test
xdut   inp inn clkc outp outn dec t5 t4 t3 t2 t1 t0 vdda 0 cassar12_comparator
xrdy   outp outn vdda clkr ready vdda 0 cassar_readydet
xldd   decl  dec   vdda  0     sg13g2_buf_1
cldd   decl  0     2f

* defined start
.ic v(xdut.q)={qstart}

.control
set num_threads=1
save v(dec) v(half)

* trip point of every code
* Bisection on the differential input. DEC is read after the reset, so a
* decision counts only if the latch kept it. Code 0 is searched over the
* whole window, and every later code first within -1 mV to +3 mV of the code
* below it, with the same resolution. A search that ends at an edge of that
* window is repeated over the whole window, so a step back or a step of more
* than 3 mV is still measured.
setplot new
set scratch = $curplot
let trips = vector(64)
let full = 0
let code = 0
while code lt 64
  if code eq 0
    let lo = -0.064
    let hi = 0.064
    let count = 14
  else
    let lo = trips[code - 1] - 0.001
    let hi = trips[code - 1] + 0.003
    let count = 9
  end
  let searching = 1
  while searching
    let low = lo
    let high = hi
    let n = 0
    while n lt count
      let mid = (lo + hi)/2
      alterparam code = $&code
      alterparam vdiff = $&mid
      reset
      tran 0.5n 60n
      let above = v(dec)[length(v(dec)) - 1] gt v(half)[0]
      set above = "$&above"
      set transient = $curplot
      setplot $scratch
      destroy $transient
      if $above
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    let searching = 0
    let edge = ((lo - low) lt 1e-5) + ((high - hi) lt 1e-5)
    if (count eq 9) and (edge gt 0)
      let lo = -0.064
      let hi = 0.064
      let count = 14
      let full = full + 1
      let searching = 1
    end
  end
  let trips[code] = (lo + hi)/2
  let code = code + 1
end

* window check
* A trip point at the edge of the whole window is no measurement.
let trim_window_hit = vecmax(abs(trips)) gt 0.063
let trim_full_searches = full

* steps between neighbouring codes
let steps = vector(63)
let k = 0
while k lt 63
  let steps[k] = trips[k + 1] - trips[k]
  let k = k + 1
end

let trip_mv = trips*1e3
print trip_mv
let offset_mv = trips[32]*1e3
let trim_step_mv = (trips[33] - trips[31])/2*1e3
let trim_min_mv = trips[0]*1e3
let trim_max_mv = trips[63]*1e3
let range_low_mv = (trips[32] - trips[0])*1e3
let range_high_mv = (trips[63] - trips[32])*1e3
let step_min_mv = vecmin(steps)*1e3
let step_max_mv = vecmax(steps)*1e3
let monotonic = vecmin(steps) gt 0
print offset_mv trim_step_mv trim_min_mv trim_max_mv range_low_mv range_high_mv
print step_min_mv step_max_mv monotonic trim_window_hit trim_full_searches
.endc
.end
