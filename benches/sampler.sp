* sampler.sp  sampler with its array load, -1 dBFS 21.09 kHz, 128 samples
.option num_threads=1 method=gear reltol=1e-4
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
vclk  clk_s 0 pulse(0 {vdd} 0 2n 2n 2.998u 10u)
rclk  clk_s clk 100

xsmp  inp inn topp topn clk vdda 0 cassar_sampler
xarp  topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cassar_cdac
xarn  topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vcm 0 cassar_cdac

* bottom plates held at VCM by their drivers
xdp8 0 0 bp8 vrt vcm vrb vdda 0 cassar_driver
xdp7 0 0 bp7 vrt vcm vrb vdda 0 cassar_driver
xdp6 0 0 bp6 vrt vcm vrb vdda 0 cassar_driver
xdp5 0 0 bp5 vrt vcm vrb vdda 0 cassar_driver
xdp4 0 0 bp4 vrt vcm vrb vdda 0 cassar_driver
xdp3 0 0 bp3 vrt vcm vrb vdda 0 cassar_driver
xdp2 0 0 bp2 vrt vcm vrb vdda 0 cassar_driver
xdp1 0 0 bp1 vrt vcm vrb vdda 0 cassar_driver
xdp0 0 0 bp0 vrt vcm vrb vdda 0 cassar_driver
xdn8 0 0 bn8 vrt vcm vrb vdda 0 cassar_driver
xdn7 0 0 bn7 vrt vcm vrb vdda 0 cassar_driver
xdn6 0 0 bn6 vrt vcm vrb vdda 0 cassar_driver
xdn5 0 0 bn5 vrt vcm vrb vdda 0 cassar_driver
xdn4 0 0 bn4 vrt vcm vrb vdda 0 cassar_driver
xdn3 0 0 bn3 vrt vcm vrb vdda 0 cassar_driver
xdn2 0 0 bn2 vrt vcm vrb vdda 0 cassar_driver
xdn1 0 0 bn1 vrt vcm vrb vdda 0 cassar_driver

.control
set num_threads=1
save topp topn clk
tran 10n 1283u
let vd = v(topp) - v(topn)
let samples = vector(128)
let k = 0
while k < 128
  let tk = 3u + k*10u + 1u
  meas tran sk find vd at=$&tk
  let samples[k] = sk
  let k = k + 1
end
wrdata samples.txt samples
meas tran ron_check find vd at=2.5u
.endc
.end
