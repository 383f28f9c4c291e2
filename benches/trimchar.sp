comparator offset and trim characterisation
* ----------------------------------------------------------------------------
* trimchar.sp  input-referred offset and trim step by bisection
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1 method=gear reltol=1e-4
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
* One decision from 2 ns to 32 ns, then a reset that the latch must hold through
vclk   clkp  0     pulse(0 {vdd} 2n 2n 2n 30n 100n)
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
xdut   inp inn clkc outp outn dec t5 t4 t3 t2 t1 t0 vdda 0 cassar_comparator
xrdy   outp outn vdda clkr ready vdda 0 cassar_readydet
xldd   decl  dec   vdda  0     sg13g2_buf_1
cldd   decl  0     2f

* defined start
.ic v(xdut.q)={qstart}

.control
set num_threads=1
save v(dec) v(half)

* trip point of one code
* Bisection on the differential input. DEC is read after the reset, so a
* decision counts only if the latch kept it.
setplot new
set scratch = $curplot
let codes = vector(5)
let codes[0] = 32
let codes[1] = 33
let codes[2] = 31
let codes[3] = 0
let codes[4] = 63
let trips = vector(5)
let k = 0
while k lt 5
  let lo = -0.064
  let hi = 0.064
  let n = 0
  while n lt 14
    let mid = (lo + hi)/2
    let c = codes[k]
    alterparam code = $&c
    alterparam vdiff = $&mid
    reset
    tran 0.5n 40n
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
  let trips[k] = (lo + hi)/2
  let k = k + 1
end

* window check
* A trip point at the edge of the window is no measurement.
let edge = vecmax(abs(trips)) gt 0.063
let trim_window_hit = edge

let offset_mv = trips[0]*1e3
let trim_step_mv = (trips[1] - trips[2])/2*1e3
let trim_min_mv = trips[3]*1e3
let trim_max_mv = trips[4]*1e3
print offset_mv trim_step_mv trim_min_mv trim_max_mv trim_window_hit
.endc
.end
