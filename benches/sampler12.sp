12-bit sampler with its array load, -1 dBFS 21.09 kHz, 128 samples
* ----------------------------------------------------------------------------
* sampler12.sp  12-bit sampler, distortion, on-resistance and pedestal
* ----------------------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=21.09k amp={0.8*pow(10, -1/20)/2} phase=0.3

* supplies and references
* The sampler has its own source, so sampler_fj is its energy alone.
vdda  vdda 0 {vdd}
vdds  vdds 0 {vdd}
vrt   vrt_s 0 {vrt}
vcm   vcm_s 0 {vcm}
vrb   vrb_s 0 {vrb}
rrt   vrt_s vrt 1k
rcm   vcm_s vcm 1k
rrb   vrb_s vrb 1k

* input through 1 kOhm a side
vinp  inp_s 0 sin(0.6 {amp}  {fin} 0 0 {phase*180/3.14159265})
vinn  inn_s 0 sin(0.6 {-amp} {fin} 0 0 {phase*180/3.14159265})
rinp  inp_s inp 1k
rinn  inn_s inn 1k

* clock, track 3 us, convert 7 us, through 100 Ohm
* The clock starts high, so the operating point finds the top plates on the
* inputs rather than floating on their arrays.
vclk  clk_s 0 pulse({vdd} 0 3u 2n 2n 6.998u 10u)
rclk  clk_s clk 100

xsmp  inp inn topp topn clk vdds 0 cassar12_sampler
xarp  topp bps1 bps2 bps3 bps4 bps5 bps6 bps7 bp6 bp5 bp4 bp3 bp2 bp1 bp0a bp0 0 cassar12_cdac
xarn  topn bns1 bns2 bns3 bns4 bns5 bns6 bns7 bn6 bn5 bn4 bn3 bn2 bn1 bn0a vcm 0 cassar12_cdac

* comparator held in reset, trim at mid code
* Its decision latch holds either state in reset, so the nodeset picks one.
xcmp  topp topn 0 outp outn dec vdda 0 0 0 0 0 vdda 0 cassar12_comparator
.nodeset v(xcmp.q)=0

* on-resistance of a third sampler
* The bootstrap capacitors hold no DC charge, so a DC sweep cannot serve.
* The input steps through 17 levels from 0.2 V to 1.0 V, one a period from
* the second period on, changing mid-hold, and the current through 10 mV is
* read 0.1 us before each sampling instant.
vron  ron_in 0 pwl(0 0.2 15u 0.2 15.1u 0.25 25u 0.25 25.1u 0.3 35u 0.3
+ 35.1u 0.35 45u 0.35 45.1u 0.4 55u 0.4 55.1u 0.45 65u 0.45 65.1u 0.5
+ 75u 0.5 75.1u 0.55 85u 0.55 85.1u 0.6 95u 0.6 95.1u 0.65 105u 0.65
+ 105.1u 0.7 115u 0.7 115.1u 0.75 125u 0.75 125.1u 0.8 135u 0.8 135.1u 0.85
+ 145u 0.85 145.1u 0.9 155u 0.9 155.1u 0.95 165u 0.95 165.1u 1)
vrond ron_s ron_in 0.01
vronm ron_s ron_top 0
xron  ron_in ron_in ron_top ron_top2 clk vdda 0 cassar12_sampler
cron2 ron_top2 0 1p

* bottom plates held at VCM by their drivers, one a segment or group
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
save topp topn vdds vronm#branch vdds#branch
tran 2n 1293u 0 100n

* samples, 1 us into each hold phase
* The first period starts from the operating point, where the bootstrap
* capacitors hold no defined charge, so the record starts one period later.
let vd = v(topp) - v(topn)
shell rm -f samples.txt
let k = 1
while k < 129
  let tk = 3u + k*10u + 1u
  meas tran sk find vd at=$&tk
  echo "$&sk" >> samples.txt
  let k = k + 1
end

* on-resistance, 17 levels
let ron_max = 0
let ron_min = 1e9
let k = 1
while k < 18
  let tk = k*10u + 2.9u
  meas tran ik find i(vronm) at=$&tk
  let rk = abs(0.01/ik)
  if rk > ron_max
    let ron_max = rk
  end
  if rk < ron_min
    let ron_min = rk
  end
  let level = 0.15 + 0.05*k
  echo "ron at $&level V = $&rk"
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"

* pedestal, top plate 1 us into hold less its value 5 ns before the clock
* edge, mean over the 128 samples so that the tone's own slope drops out
let cm_sum = 0
let dm_sum = 0
let k = 1
while k < 129
  let ta = 3u + k*10u - 5n
  let tb = 3u + k*10u + 1u
  meas tran pa find v(topp) at=$&ta
  meas tran pb find v(topp) at=$&tb
  meas tran na find v(topn) at=$&ta
  meas tran nb find v(topn) at=$&tb
  let cm = ((pb - pa) + (nb - na))/2
  let dm = (pb - pa) - (nb - na)
  let cm_sum = cm_sum + cm
  let dm_sum = dm_sum + dm
  let k = k + 1
end
let pedestal_cm_mv = 1000*cm_sum/128
let pedestal_dm_mv = 1000*dm_sum/128
echo "pedestal_cm_mv = $&pedestal_cm_mv"
echo "pedestal_dm_mv = $&pedestal_dm_mv"

* sampler supply energy a period, clock buffer, kicks, bootstrap recharge and
* leakage together, mean over periods 10 to 127
meas tran qs integ i(vdds) from=100u to=1280u
let sampler_fj = -1e15*qs*v(vdds)[0]/118
echo "sampler_fj = $&sampler_fj"
.endc
.end
