* driver.sp  bottom-plate driver moving the 128-unit group
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and references
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vrt   vrt_s 0 {vrt}
vcm   vcm_s 0 {vcm}
vrb   vrb_s 0 {vrb}
rrt   vrt_s vrt 1k
rcm   vcm_s vcm 1k
rrb   vrb_s vrb 1k

* UP then DN through kit buffers
vup   up_s 0 pwl(0 0 100n 0 102n {vddd} 600n {vddd} 602n 0)
vdn   dn_s 0 pwl(0 0 900n 0 902n {vddd} 1400n {vddd} 1402n 0)
xbu   up up_s vddd 0 sg13g2_buf_1
xbd   dn dn_s vddd 0 sg13g2_buf_1

xdrv  up dn bot vrt vcm vrb vdda 0 cassar_driver

xarr  top bot vcm vcm vcm vcm vcm vcm vcm vcm 0 cassar_cdac
ctop  top 0 1.5p

.control
set num_threads=1
tran 0.2n 4.4u
meas tran v_up    find v(bot) at=590n
meas tran v_dn    find v(bot) at=1390n
let back_err = abs(v(bot) - v(vcm))*1e3
meas tran back_err_mv find back_err at=4300n
let err_up = abs(v(bot) - v_up)
meas tran t_up when err_up=0.4m fall=last from=100n to=590n
let settle_up_ns = (t_up - 102n)*1e9
echo "settle_up_ns = $&settle_up_ns"
let err_dn = abs(v(bot) - v_dn)
meas tran t_dn when err_dn=0.4m fall=last from=900n to=1390n
let settle_dn_ns = (t_dn - 902n)*1e9
echo "settle_dn_ns = $&settle_dn_ns"
let ivrt = -i(vrt)
meas tran q_vrt_fc integ ivrt from=0 to=4.4u
.endc
.end
