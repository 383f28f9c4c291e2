* ----------------------------------------------------------------------------
* frame12.inc  supplies, references, clock and reset of a 12-bit bench
* ----------------------------------------------------------------------------

* supplies from zero
vdda  vdda 0 pwl(0 0 200n {vdd})
vddd  vddd 0 pwl(0 0 200n {vddd})

* references through 1 kOhm
vrt   vrt_s 0 {vrt}
vcm   vcm_s 0 {vcm}
vrb   vrb_s 0 {vrb}
rrt   vrt_s vrt 1k
rcm   vcm_s vcm 1k
rrb   vrb_s vrb 1k

* reset high for 100 ns once the supplies settle, low until 1 us
vrst  rst_s 0 pwl(0 0 300n 0 302n {vddd} 400n {vddd} 402n 0 1u 0 1.002u {vddd})
rrst  rst_s rst_n 100

* clock from 1 us, high clk_high (track) in clk_period, 2 ns edges through 100 Ohm
vclk  clk_s 0 pulse(0 {vddd} 1u 2n 2n {clk_high} {clk_period})
rclk  clk_s clk 100

xadc  inp inn vrt vcm vrb clk rst_n trim5 trim4 trim3 trim2 trim1 trim0
+     dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+     done vdda 0 vddd 0 cassar12

* host load on the outputs
cdo11 dout11 0 10f
cdo10 dout10 0 10f
cdo9  dout9 0 10f
cdo8  dout8 0 10f
cdo7  dout7 0 10f
cdo6  dout6 0 10f
cdo5  dout5 0 10f
cdo4  dout4 0 10f
cdo3  dout3 0 10f
cdo2  dout2 0 10f
cdo1  dout1 0 10f
cdo0  dout0 0 10f
cdone done  0 10f
