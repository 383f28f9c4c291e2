12-bit sampler from power-up with empty bootstrap capacitors
* ----------------------------------------------------------------------------
* sampler12_start.sp  sampler start-up and device voltages
* ----------------------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, references and inputs ramp together over 1 us from zero
vdda  vdda 0 pwl(0 0 1u {vdd})
vdds  vdds 0 pwl(0 0 1u {vdd})
vrt   vrt_s 0 pwl(0 0 1u {vrt})
vcm   vcm_s 0 pwl(0 0 1u {vcm})
vrb   vrb_s 0 pwl(0 0 1u {vrb})
rrt   vrt_s vrt 1k
rcm   vcm_s vcm 1k
rrb   vrb_s vrb 1k

* input at +0.7 V differential, each side near its rail
vinp  inp_s 0 pwl(0 0 1u 0.95)
vinn  inn_s 0 pwl(0 0 1u 0.25)
rinp  inp_s inp 1k
rinn  inn_s inn 1k

* clock running from the start, so the first track phase meets the ramp
vclk  clk_s 0 pulse(0 {vdd} 0 2n 2n 2.998u 10u)
rclk  clk_s clk 100

vvss  vss 0 0
xsmp  inp inn topp topn clk vdds vss cassar12_sampler
xarp  topp bps1 bps2 bps3 bps4 bps5 bps6 bps7 bp6 bp5 bp4 bp3 bp2 bp1 bp0a bp0 0 cassar12_cdac
xarn  topn bns1 bns2 bns3 bns4 bns5 bns6 bns7 bn6 bn5 bn4 bn3 bn2 bn1 bn0a vcm 0 cassar12_cdac
xcmp  topp topn 0 outp outn dec vdda 0 0 0 0 0 vdda 0 cassar12_comparator

xdps1 vdda 0 vdda bps1 vrt vcm vrb vdda 0 cassar_driver
xdps2 vdda 0 vdda bps2 vrt vcm vrb vdda 0 cassar_driver
xdps3 vdda 0 vdda bps3 vrt vcm vrb vdda 0 cassar_driver
xdps4 vdda 0 vdda bps4 vrt vcm vrb vdda 0 cassar_driver
xdps5 vdda 0 vdda bps5 vrt vcm vrb vdda 0 cassar_driver
xdps6 vdda 0 vdda bps6 vrt vcm vrb vdda 0 cassar_driver
xdps7 vdda 0 vdda bps7 vrt vcm vrb vdda 0 cassar_driver
xdp6  vdda 0 vdda bp6  vrt vcm vrb vdda 0 cassar_driver
xdp5  vdda 0 vdda bp5  vrt vcm vrb vdda 0 cassar_driver
xdp4  vdda 0 vdda bp4  vrt vcm vrb vdda 0 cassar_driver
xdp3  vdda 0 vdda bp3  vrt vcm vrb vdda 0 cassar_driver
xdp2  vdda 0 vdda bp2  vrt vcm vrb vdda 0 cassar_driver
xdp1  vdda 0 vdda bp1  vrt vcm vrb vdda 0 cassar_driver
xdp0a vdda 0 vdda bp0a vrt vcm vrb vdda 0 cassar_driver
xdp0  vdda 0 vdda bp0  vrt vcm vrb vdda 0 cassar_driver
xdns1 vdda 0 vdda bns1 vrt vcm vrb vdda 0 cassar_driver
xdns2 vdda 0 vdda bns2 vrt vcm vrb vdda 0 cassar_driver
xdns3 vdda 0 vdda bns3 vrt vcm vrb vdda 0 cassar_driver
xdns4 vdda 0 vdda bns4 vrt vcm vrb vdda 0 cassar_driver
xdns5 vdda 0 vdda bns5 vrt vcm vrb vdda 0 cassar_driver
xdns6 vdda 0 vdda bns6 vrt vcm vrb vdda 0 cassar_driver
xdns7 vdda 0 vdda bns7 vrt vcm vrb vdda 0 cassar_driver
xdn6  vdda 0 vdda bn6  vrt vcm vrb vdda 0 cassar_driver
xdn5  vdda 0 vdda bn5  vrt vcm vrb vdda 0 cassar_driver
xdn4  vdda 0 vdda bn4  vrt vcm vrb vdda 0 cassar_driver
xdn3  vdda 0 vdda bn3  vrt vcm vrb vdda 0 cassar_driver
xdn2  vdda 0 vdda bn2  vrt vcm vrb vdda 0 cassar_driver
xdn1  vdda 0 vdda bn1  vrt vcm vrb vdda 0 cassar_driver
xdn0a vdda 0 vdda bn0a vrt vcm vrb vdda 0 cassar_driver

.control
set num_threads=1
save topp topn inp inn clk vdds vss xsmp.clkb xsmp.clkt xsmp.clkbd
+ xsmp.gp xsmp.tp xsmp.bp xsmp.xp xsmp.gn xsmp.tn xsmp.bn xsmp.xn
tran 2n 200u 0 100n uic

* samples 1 us into each hold phase, error against the last in LSB of 12 bits
let vd = v(topp) - v(topn)
let tl = 3u + 19*10u + 1u
meas tran last find vd at=$&tl
let settled = 0
let k = 0
while k < 20
  let tk = 3u + k*10u + 1u
  meas tran sk find vd at=$&tk
  let err = (sk - last)/390.625u
  echo "period $&k error $&err LSB"
  if abs(err) > 0.25
    let settled = k + 1
  end
  let k = k + 1
end
echo "start_periods = $&settled"

* largest voltage across any two terminals of a sampler MOS, whole run
set high = ( clk clk clk topn topn topn topp topp topp vdds vdds vdds vdds
+ vdds vdds vdds inn inn inp inp xsmp.bn xsmp.bp xsmp.clkb xsmp.clkbd
+ xsmp.clkt xsmp.bn xsmp.bn xsmp.bn xsmp.bp xsmp.bp xsmp.bp xsmp.clkb
+ xsmp.clkbd xsmp.gn xsmp.gn xsmp.gp xsmp.gp xsmp.tn xsmp.tp )
set low = ( vdds vss xsmp.clkb inn xsmp.bn xsmp.gn inp xsmp.bp xsmp.gp
+ xsmp.clkb xsmp.clkbd xsmp.clkt xsmp.gn xsmp.gp xsmp.tn xsmp.tp xsmp.bn
+ xsmp.gn xsmp.bp xsmp.gp vss vss vss vss vss xsmp.clkbd xsmp.gn xsmp.xn
+ xsmp.clkbd xsmp.gp xsmp.xp xsmp.clkt xsmp.clkt xsmp.tn xsmp.xn xsmp.tp
+ xsmp.xp xsmp.xn xsmp.xp )
let rating = 0
let k = 1
while k <= 39
  set node1 = $high[$&k]
  set node2 = $low[$&k]
  let peak = vecmax(abs(v($node1) - v($node2)))
  if peak > rating
    let rating = peak
  end
  if peak > 1.32
    echo "above 1.32 V: $node1 $node2 $&peak"
  end
  let k = k + 1
end
echo "rating_v = $&rating"

* p-well to isolation n-well, reverse unless negative
let well_v = vecmin(v(vdds) - v(xsmp.bp))
let well_n = vecmin(v(vdds) - v(xsmp.bn))
if well_n < well_v
  let well_v = well_n
end
let well_max = vecmax(v(vdds) - v(xsmp.bp))
echo "well_min_v = $&well_v"
echo "well_max_v = $&well_max"
.endc
.end
