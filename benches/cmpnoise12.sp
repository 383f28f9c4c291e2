comparator input-referred noise estimate
* ----------------------------------------------------------------------------
* cmpnoise12.sp  comparator input-referred noise from .noise
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option num_threads=1 method=gear reltol=1e-4
.param vdd=1.2 clklow=0 rhold=1e15

* supplies
vdda   vdda  0     {vdd}
vhalf  half  0     {vdd/2}
rhalf  half  0     1meg

* comparator clock
vclk   clkp  0     pulse({clklow} {vdd} 2n 2n 2n 30n 100n)
rclk   clkp  clka  100
xclk   clkc  clka  vdda  0     sg13g2_buf_2

* inputs
* The noise input is vinp alone, so noise referred to it is the differential
* input noise. The two source resistors contribute about 36 uV rms of it at tt.
vinp   inps  0     dc 0.6 ac 1
vinn   inns  0     0.6
rinp   inps  inp   1k
rinn   inns  inn   1k

* device under test at code 32
xdut   inp inn clkc outp outn dec vdda 0 0 0 0 0 vdda 0 cassar12_comparator
xrdy   outp outn vdda clkr ready vdda 0 cassar_readydet

* latch nodes held for the operating point
* Only the .noise point uses them: they hold the latch nodes at their
* precharged level, as during integration, so the input pair sees its
* evaluation current and the latch cannot tip over.
vholda holda 0     {vdd}
vholdb holdb 0     {vdd}
rholda holda xdut.xa {rhold}
rholdb holdb xdut.xb {rhold}
xldd   decl  dec   vdda  0     sg13g2_buf_1
cldd   decl  0     2f

.control
set num_threads=1
set scratch = $curplot

* integration time
* From the clock edge until the first latch node has fallen by a tenth of
* the supply, which is where regeneration takes over from the input pair.
* A mismatched pair can send either node down first.
save v(clkc) v(xdut.xa) v(xdut.xb) v(half)
* Up to the end of the evaluation, since slow_cold integrates for about 20 ns
tran 0.05n 34n
let h = v(half)[0]
let xstart = 1.8*h
let xlow = (v(xdut.xa) + v(xdut.xb) - abs(v(xdut.xa) - v(xdut.xb)))/2
meas tran tclk when v(clkc)=$&h rise=1
meas tran tlatch when xlow=$&xstart fall=1
let tint = tlatch - tclk
let vfull = 2*h
set tintval = "$&tint"
set vfullval = "$&vfull"
set transient = $curplot
setplot $scratch
destroy $transient

* evaluation operating point
alterparam clklow = $vfullval
alterparam rhold = 1m
reset
op
noise v(xdut.fp, xdut.fn) vinp dec 20 10 10g
setplot noise1

* box-car weighting
* An integration over tint passes noise with sinc^2(pi f tint), so the
* input-referred density is weighted with it and summed.
let tint = $tintval
let f = frequency
let x = pi*f*tint
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let n = length(f)
let total = 0
let k = 1
while k lt n
  let total = total + 0.5*(density[k] + density[k - 1])*(f[k] - f[k - 1])
  let k = k + 1
end

* .noise estimate, labelled as one: ngspice has no periodic noise analysis
let noise_uv_rms = sqrt(total)*1e6
let tint_ns = tint*1e9
let density_nv = inoise_spectrum[length(f) - 60]*1e9
print tint_ns density_nv noise_uv_rms
.endc
.end
