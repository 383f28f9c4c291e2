* sampler.sp  sampler with its array load, -1 dBFS 21.09 kHz, 128 samples
.option num_threads=1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=21.09k amp={0.8*pow(10, -1/20)/2} phase=0.3

* supplies and references
vdda  vdda 0 {vdd}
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

xsmp  inp inn topp topn clk vdda 0 cassar_sampler
xarp  topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cassar_cdac
xarn  topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vcm 0 cassar_cdac

* comparator held in reset, trim at mid code
* Its decision latch holds either state in reset, so the nodeset picks one.
xcmp  topp topn 0 outp outn dec vdda 0 0 0 0 0 vdda 0 cassar_comparator
.nodeset v(xcmp.q)=0

* on-resistance of a third switch pair, swept in the DC analysis alone
vron  ron_in 0 0.6
vrond ron_s ron_in 0.01
vronm ron_s ron_top 0
xron  ron_in ron_in ron_top ron_top2 vdda vdda 0 cassar_sampler

* bottom plates held at VCM by their drivers
xdp8 vdda 0 vdda bp8 vrt vcm vrb vdda 0 cassar_driver
xdp7 vdda 0 vdda bp7 vrt vcm vrb vdda 0 cassar_driver
xdp6 vdda 0 vdda bp6 vrt vcm vrb vdda 0 cassar_driver
xdp5 vdda 0 vdda bp5 vrt vcm vrb vdda 0 cassar_driver
xdp4 vdda 0 vdda bp4 vrt vcm vrb vdda 0 cassar_driver
xdp3 vdda 0 vdda bp3 vrt vcm vrb vdda 0 cassar_driver
xdp2 vdda 0 vdda bp2 vrt vcm vrb vdda 0 cassar_driver
xdp1 vdda 0 vdda bp1 vrt vcm vrb vdda 0 cassar_driver
xdp0 vdda 0 vdda bp0 vrt vcm vrb vdda 0 cassar_driver
xdn8 vdda 0 vdda bn8 vrt vcm vrb vdda 0 cassar_driver
xdn7 vdda 0 vdda bn7 vrt vcm vrb vdda 0 cassar_driver
xdn6 vdda 0 vdda bn6 vrt vcm vrb vdda 0 cassar_driver
xdn5 vdda 0 vdda bn5 vrt vcm vrb vdda 0 cassar_driver
xdn4 vdda 0 vdda bn4 vrt vcm vrb vdda 0 cassar_driver
xdn3 vdda 0 vdda bn3 vrt vcm vrb vdda 0 cassar_driver
xdn2 vdda 0 vdda bn2 vrt vcm vrb vdda 0 cassar_driver
xdn1 vdda 0 vdda bn1 vrt vcm vrb vdda 0 cassar_driver

.control
set num_threads=1
save topp topn clk vronm#branch
dc vron 0.2 1.0 0.05
let ron = abs(0.01/i(vronm))
let ron_max = vecmax(ron)
echo "ron_max_ohm = $&ron_max"
tran 100n 1283u
let vd = v(topp) - v(topn)
shell rm -f samples.txt
let k = 0
while k < 128
  let tk = 3u + k*10u + 1u
  meas tran sk find vd at=$&tk
  echo "$&sk" >> samples.txt
  let k = k + 1
end
.endc
.end
