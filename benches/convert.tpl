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

* eight levels evenly spaced over +-0.72 V differential, in one deck
* The levels are input voltages that no gain scales, so the line fit sees
* the converter's own gain and clipping. The order alternates between the
* ends of the range, so each level follows a distant one and the array must
* come back to VCM within the track phase.
.param l0=-0.72 l1=-0.514286 l2=-0.308571 l3=-0.102857
.param l4=0.102857 l5=0.308571 l6=0.514286 l7=0.72
vdiff diff 0 pwl(0 {l0} 11.5u {l0} 11.502u {l7} 21.5u {l7} 21.502u {l1}
+     31.5u {l1} 31.502u {l6} 41.5u {l6} 41.502u {l2} 51.5u {l2} 51.502u {l5}
+     61.5u {l5} 61.502u {l3} 71.5u {l3} 71.502u {l4})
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
* The run ends 0.1 us before the last conversion window closes and CLK
* starts the next track phase, which only costs timepoints here.
tran 100n 80.9u
let half = vecmax(v(vddd))/2
let order = vector(8)
let order[0] = 0
let order[1] = 7
let order[2] = 1
let order[3] = 6
let order[4] = 2
let order[5] = 5
let order[6] = 3
let order[7] = 4
let k = 0
while k < 8
  let tk = 4.001u + k*10u
  let index = order[k]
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
  echo "level_$&index = $&level_lsb code $&code"
  let k = k + 1
end
.endc
