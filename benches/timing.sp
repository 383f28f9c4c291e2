* timing.sp  whole converter, full scale then levels with small residues
* Gear with a tight reltol: trap and a loose gear both stopped on a
* too-small timestep while the comparator hung on a 0.05 LSB residue.
* Every node gets 1 TOhm to ground (rshunt). The floating top plates and
* the readydet's dynamic nodes otherwise stop Newton on a too-small
* timestep now and then, and 1 TOhm leaks under 1 pA.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar.spice
* track 3 us, convert 7 us
.param clk_high=2.998u clk_period=10u
.include $ROOT/benches/frame.inc

* levels in LSB at the comparator
* gain is the step attenuation (Ctot + Cp)/Ctot with about 100 fF of
* top-plate parasitic; residues: D1 +0.05 and -0.05, D10 +0.05,
* D9 +0.05, D9 +0.5, D1 and D10 -0.5
.param lsb=1.5625m gain=1.06
.param x0=0.05  x1=-0.05 x2=1.05 x3=-1.95 x4=2.5 x5=-0.5
.param full=505

* full scale, then three near-edge levels, in each deck
* Each near-edge level thus follows a conversion that left the array at one
* end, and must find it back at VCM after the track phase.
.param deck=$FIRST
.param l0={(deck == 0 ? 1 : -1)*full*lsb/gain}
.param l1={(deck == 0 ? x0 : x3)*lsb/gain}
.param l2={(deck == 0 ? x1 : x4)*lsb/gain}
.param l3={(deck == 0 ? x2 : x5)*lsb/gain}
vdiff diff 0 pwl(0 {l0} 11.5u {l0} 11.502u {l1} 21.5u {l1} 21.502u {l2} 31.5u {l2} 31.502u {l3})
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
save done vddd xadc.ready dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
* The run ends 0.1 us before the last conversion window closes and CLK
* starts the next track phase, which only costs timepoints here.
tran 100n 40.9u
let half = vecmax(v(vddd))/2

* ideal codes of x0 to x5; the full-scale conversions are timed only
let ideal = vector(6)
let ideal[0] = 512
let ideal[1] = 511
let ideal[2] = 513
let ideal[3] = 510
let ideal[4] = 514
let ideal[5] = 511
let margin = 10
let code_error = 0
let k = 0
while k < 4
  let tk = 4.001u + k*10u
  meas tran tlast when v(xadc.ready)=$&half fall=10 td=$&tk
  let left = (tk + 7u - tlast)*1e6
  if left < margin
    let margin = left
  end
  meas tran tdone when v(done)=$&half rise=1 td=$&tk
  let tread = tdone + 20n
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran vb find v(dout$&bit) at=$&tread
    if vb > half
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  if k > 0
    let level = 3*$FIRST + k - 1
    let miss = abs(code - ideal[level])
    if miss > code_error
      let code_error = miss
    end
    echo "level $&level code $&code"
  else
    echo "full scale code $&code"
  end
  let k = k + 1
end
echo "margin_us = $&margin"
echo "code_error_lsb = $&code_error"
.endc
.end
