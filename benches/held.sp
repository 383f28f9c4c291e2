both arrays on their own drivers, held groups returning to VCM after each move
* ----------------------------------------------------------------------------
* held.sp  top-plate settling of the large moves with held groups
* ----------------------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Gate inverters of one bit
* ----------------------------------------------------------------------------
* One kit inverter a net, as in the SAR control. SU stands for the UP
* vector and SUN for UP_N; DN stays low, so MOVE follows UP.
.subckt held_bit SU SUN SDN SDNN UPN UP DN DNN MID VDDD
xupn  UPN   SU    VDDD  0     sg13g2_inv_1
xup   UP    SUN   VDDD  0     sg13g2_inv_1
xdn   DN    SDNN  VDDD  0     sg13g2_inv_1
xdnn  DNN   SDN   VDDD  0     sg13g2_inv_1
xmid  MID   SU    VDDD  0     sg13g2_inv_1
.ends held_bit

* supplies
vdda  vdda  0     {vdd}
vdds  vdds  0     {vdd}
vddd  vddd  0     {vddd}

* references through 1 kOhm, rail wire loads as at the top level
vrt   vrt_s 0     {vrt}
vcm   vcm_s 0     {vcm}
vrb   vrb_s 0     {vrb}
rrt   vrt_s vrt   1k
rcm   vcm_s vcm   1k
rrb   vrb_s vrb   1k
cwvrt vrt   0     100f
cwvcm vcm   0     100f
cwvrb vrb   0     100f

* ----------------------------------------------------------------------------
* Moves
* ----------------------------------------------------------------------------
* C8, C7, C6 and C5 take UP in turn, 700 ns apart, so the P side steps to
* VRT and the N side to VRB. The sources stand for the SAR control's output
* bridges and their 2 ns edges. C4 to C0 stay at VCM.
.param t8=600n t7=1300n t6=2000n t5=2700n
vsu8  su8   0     pwl(0 0 {t8} 0 {t8+2n} {vddd})
vsu7  su7   0     pwl(0 0 {t7} 0 {t7+2n} {vddd})
vsu6  su6   0     pwl(0 0 {t6} 0 {t6+2n} {vddd})
vsu5  su5   0     pwl(0 0 {t5} 0 {t5+2n} {vddd})
vsun8 sun8  0     pwl(0 {vddd} {t8} {vddd} {t8+2n} 0)
vsun7 sun7  0     pwl(0 {vddd} {t7} {vddd} {t7+2n} 0)
vsun6 sun6  0     pwl(0 {vddd} {t6} {vddd} {t6+2n} 0)
vsun5 sun5  0     pwl(0 {vddd} {t5} {vddd} {t5+2n} 0)
vlow  low   0     0
vhigh high  0     {vddd}

* gate inverters
xb8   su8   sun8  low   high  upn8  up8   dn8   dnn8  mid8  vddd  held_bit
xb7   su7   sun7  low   high  upn7  up7   dn7   dnn7  mid7  vddd  held_bit
xb6   su6   sun6  low   high  upn6  up6   dn6   dnn6  mid6  vddd  held_bit
xb5   su5   sun5  low   high  upn5  up5   dn5   dnn5  mid5  vddd  held_bit
xb4   low   high  low   high  upn4  up4   dn4   dnn4  mid4  vddd  held_bit
xb3   low   high  low   high  upn3  up3   dn3   dnn3  mid3  vddd  held_bit
xb2   low   high  low   high  upn2  up2   dn2   dnn2  mid2  vddd  held_bit
xb1   low   high  low   high  upn1  up1   dn1   dnn1  mid1  vddd  held_bit
xb0   low   high  low   high  upn0  up0   dn0   dnn0  mid0  vddd  held_bit

* ----------------------------------------------------------------------------
* Front end as at the top level
* ----------------------------------------------------------------------------
xarp  topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cassar_cdac
xarn  topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vcm 0 cassar_cdac
cwtopp topp 0     20f
cwtopn topn 0     20f

* P side drivers
xdp8  upn8 dn8 mid8 bp8 vrt vcm vrb vdda 0 cassar_driver
xdp7  upn7 dn7 mid7 bp7 vrt vcm vrb vdda 0 cassar_driver
xdp6  upn6 dn6 mid6 bp6 vrt vcm vrb vdda 0 cassar_driver
xdp5  upn5 dn5 mid5 bp5 vrt vcm vrb vdda 0 cassar_driver
xdp4  upn4 dn4 mid4 bp4 vrt vcm vrb vdda 0 cassar_driver
xdp3  upn3 dn3 mid3 bp3 vrt vcm vrb vdda 0 cassar_driver
xdp2  upn2 dn2 mid2 bp2 vrt vcm vrb vdda 0 cassar_driver
xdp1  upn1 dn1 mid1 bp1 vrt vcm vrb vdda 0 cassar_driver
xdp0  upn0 dn0 mid0 bp0 vrt vcm vrb vdda 0 cassar_driver

* N side drivers
xdn8  dnn8 up8 mid8 bn8 vrt vcm vrb vdda 0 cassar_driver
xdn7  dnn7 up7 mid7 bn7 vrt vcm vrb vdda 0 cassar_driver
xdn6  dnn6 up6 mid6 bn6 vrt vcm vrb vdda 0 cassar_driver
xdn5  dnn5 up5 mid5 bn5 vrt vcm vrb vdda 0 cassar_driver
xdn4  dnn4 up4 mid4 bn4 vrt vcm vrb vdda 0 cassar_driver
xdn3  dnn3 up3 mid3 bn3 vrt vcm vrb vdda 0 cassar_driver
xdn2  dnn2 up2 mid2 bn2 vrt vcm vrb vdda 0 cassar_driver
xdn1  dnn1 up1 mid1 bn1 vrt vcm vrb vdda 0 cassar_driver

* sampler
* Both inputs at VCM through 1 kOhm; CLK falls at 500 ns, before the moves.
vin   in_s  0     0.6
rin   in_s  in    1k
vclk  clk_s 0     pwl(0 {vddd} 500n {vddd} 502n 0)
rclk  clk_s clk   100
xsmp  in    in    topp  topn  clk   vdds  0     cassar_sampler

.control
set num_threads=1
save v(topp) v(topn) v(bp7) v(bp6)
tran 0.5n 3400n

* top-plate attenuation
* The C8 move gives the differential top-plate step of 128 of the 256
* units, so its ratio to the ideal step is the attenuation, and 1 LSB at the
* top plate is that times (VRT - VRB)/512.
let vd = v(topp) - v(topn)
meas tran vd_start find vd at=590n
meas tran vd_8 find vd at=1299n
meas tran vd_7 find vd at=1999n
meas tran vd_6 find vd at=2699n
meas tran vd_5 find vd at=3399n
let swing = 0.8
let attenuation = (vd_8 - vd_start)/(swing*128/256)
let lsb = attenuation*swing/512
print attenuation

* settling of each move to 1/4 LSB of its final value
let err_8 = abs(vd - vd_8)/lsb
let err_7 = abs(vd - vd_7)/lsb
let err_6 = abs(vd - vd_6)/lsb
let err_5 = abs(vd - vd_5)/lsb
meas tran t_8 when err_8=0.25 fall=last from=600n to=1299n
meas tran t_7 when err_7=0.25 fall=last from=1300n to=1999n
meas tran t_6 when err_6=0.25 fall=last from=2000n to=2699n
meas tran t_5 when err_5=0.25 fall=last from=2700n to=3399n
let settle_c8_ns = (t_8 - 600n)*1e9
let settle_c7_ns = (t_7 - 1300n)*1e9
let settle_c6_ns = (t_6 - 2000n)*1e9
let settle_c5_ns = (t_5 - 2700n)*1e9
print settle_c8_ns settle_c7_ns settle_c6_ns settle_c5_ns

* each side of the C8 move to 1/8 LSB, half the differential tolerance
* The P side's held groups are pushed above VCM, where their switches have
* the least gate drive, and the N side's below it.
meas tran vp_8 find v(topp) at=1299n
meas tran vn_8 find v(topn) at=1299n
let errp_8 = abs(v(topp) - vp_8)/lsb
let errn_8 = abs(v(topn) - vn_8)/lsb
meas tran tp_8 when errp_8=0.125 fall=last from=600n to=1299n
meas tran tn_8 when errn_8=0.125 fall=last from=600n to=1299n
let settle_c8_p_ns = (tp_8 - 600n)*1e9
let settle_c8_n_ns = (tn_8 - 600n)*1e9
print settle_c8_p_ns settle_c8_n_ns

* drift over the last 200 ns of each window, which bounds the error of the
* final values
meas tran vd_8e find vd at=1099n
meas tran vd_7e find vd at=1799n
meas tran vd_6e find vd at=2499n
meas tran vd_5e find vd at=3199n
let drift_c8_lsb = abs(vd_8 - vd_8e)/lsb
let drift_c7_lsb = abs(vd_7 - vd_7e)/lsb
let drift_c6_lsb = abs(vd_6 - vd_6e)/lsb
let drift_c5_lsb = abs(vd_5 - vd_5e)/lsb
print drift_c8_lsb drift_c7_lsb drift_c6_lsb drift_c5_lsb
.endc
.end
