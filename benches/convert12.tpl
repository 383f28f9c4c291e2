* ----------------------------------------------------------------------------
* convert12.tpl  whole 12-bit converter, 8 DC levels and near-edge levels
* ----------------------------------------------------------------------------
* Deck body filled by the convert bench with the trim code it found, the
* near-edge levels and the number of conversions. Gear with a tight reltol
* and 1 TOhm from every node to ground, as in every converter deck.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar12.spice
.param clk_high=2.998u clk_period=10u
.include $ROOT/benches/frame12.inc

* eight levels evenly spaced over +-0.72 V differential, alternating
* between the ends of the range, then up to three near-edge levels that
* leave small residues and so time the slowest decisions. The inputs sit at
* VCM until the supplies are up and reach the first level by 1 us, before
* the first track phase ends: with -0.72 V applied from the start, Newton
* failed in the bootstrapped sampler 15 ns into the supply ramp at fast_hot.
.param l0=-0.72 l1=-0.514286 l2=-0.308571 l3=-0.102857
.param l4=0.102857 l5=0.308571 l6=0.514286 l7=0.72
.param n0=$N0 n1=$N1 n2=$N2
vdiff diff 0 pwl(0 0 1u {l0} 11.5u {l0} 11.502u {l7} 21.5u {l7} 21.502u {l1}
+     31.5u {l1} 31.502u {l6} 41.5u {l6} 41.502u {l2} 51.5u {l2} 51.502u {l5}
+     61.5u {l5} 61.502u {l3} 71.5u {l3} 71.502u {l4} 81.5u {l4} 81.502u {n0}
+     91.5u {n0} 91.502u {n1} 101.5u {n1} 101.502u {n2})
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
save done vddd diff xadc.ready dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0
* The run ends 0.1 us before the last conversion window closes and CLK
* starts the next track phase, which only costs timepoints here.
tran 100n $STOP
let half = vecmax(v(vddd))/2
let order = vector(11)
let order[0] = 0
let order[1] = 7
let order[2] = 1
let order[3] = 6
let order[4] = 2
let order[5] = 5
let order[6] = 3
let order[7] = 4
let order[8] = 8
let order[9] = 9
let order[10] = 10

* margin from the twelfth decision's READY fall to the window's end
let margin = 10
let k = 0
while k < $COUNT
  let tk = 4.001u + k*10u
  let index = order[k]
  meas tran level find v(diff) at=$&tk
  * a conversion without a twelfth decision leaves no margin
  let tlast = tk + 7u
  meas tran tlast when v(xadc.ready)=$&half fall=12 td=$&tk
  let left = (tk + 7u - tlast)*1e6
  if left < margin
    let margin = left
  end
  meas tran tdone when v(done)=$&half rise=1 td=$&tk
  let tread = tdone + 20n
  let code = 0
  let bit = 11
  while bit ge 0
    meas tran vb find v(dout$&bit) at=$&tread
    if vb gt half
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  let level_lsb = level/0.390625m
  if index < 8
    echo "level_$&index = $&level_lsb code $&code"
  else
    echo "edge_$&index = $&level_lsb code $&code"
  end
  let k = k + 1
end
echo "margin_us = $&margin"
.endc
