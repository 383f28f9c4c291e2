* ----------------------------------------------------------------------------
* convert.tpl  whole converter, 8 DC levels across +-90 % of full scale
* ----------------------------------------------------------------------------
* Deck body filled by the convert bench with the trim code it found.
* Gear with a tight reltol, as in every converter deck, because trapezoidal
* integration stopped on a too-small timestep at comparator edges.
* Every node gets 1 TOhm to ground (rshunt). The floating top plates and
* the readydet's dynamic nodes otherwise stop Newton on a too-small
* timestep now and then, and 1 TOhm leaks under 1 pA.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar.spice
.param clk_high=2.998u clk_period=10u
.include $ROOT/benches/frame.inc

* levels at code centres, one a deck
* gain is the converter's code gain, 1.051 to 1.065 over the corners, so
* the levels land near code centres
.param lsb=1.5625m gain=1.06
.param x0=-459.5 x1=-328.5 x2=-197.5 x3=-65.5 x4=66.5 x5=197.5 x6=328.5 x7=459.5
.param level=$FIRST
.param xsel={level == 0 ? x0 : level == 1 ? x1 : level == 2 ? x2 : level == 3 ? x3 : level == 4 ? x4 : level == 5 ? x5 : level == 6 ? x6 : x7}
vdiff diff 0 {xsel*lsb/gain}
binp   inp_s 0 v={vcm + v(diff)/2}
binn   inn_s 0 v={vcm - v(diff)/2}
rinp   inp_s inp 1k
rinn   inn_s inn 1k

* trim pins from register outputs, as in the trim session
vt5    t5_s  0     {$T5*vdd}
vt4    t4_s  0     {$T4*vdd}
vt3    t3_s  0     {$T3*vdd}
vt2    t2_s  0     {$T2*vdd}
vt1    t1_s  0     {$T1*vdd}
vt0    t0_s  0     {$T0*vdd}
rt5    t5_s  trim5 10k
rt4    t4_s  trim4 10k
rt3    t3_s  trim3 10k
rt2    t2_s  trim2 10k
rt1    t1_s  trim1 10k
rt0    t0_s  trim0 10k

.control
set num_threads=1
save done vddd diff dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
* The run ends 0.1 us before the conversion window closes and CLK starts
* the next track phase, which only costs timepoints here.
tran 100n 10.9u
let half = vecmax(v(vddd))/2
let k = $FIRST
while k lt $FIRST + 1
  let tk = 4.001u
  meas tran level find v(diff) at=$&tk
  meas tran tdone when v(done)=$&half rise=1 td=$&tk
  let tread = tdone + 20n
  let code = 0
  let bit = 9
  while bit ge 0
    meas tran vb find v(dout$&bit) at=$&tread
    if vb gt half
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  let level_lsb = level/1.5625m
  echo "level_$&k = $&level_lsb code $&code"
  let k = k + 1
end
.endc
