bottom-plate driver moving the 128-unit group and returning it to VCM
* ----------------------------------------------------------------------------
* driver.sp  MSB group moves and return to VCM
* ----------------------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
* The sampler has its own source, and vddd feeds the three gate inverters
* alone, so driver_fj is the gate drive of the driver.
vdda  vdda  0     {vdd}
vdds  vdds  0     {vdd}
vddd  vddd  0     {vddd}

* references through 1 kOhm, rail wire loads
vrt   vrt_s 0     {vrt}
vcm   vcm_s 0     {vcm}
vrb   vrb_s 0     {vrb}
rrt   vrt_s vrt   1k
rcm   vcm_s vcm   1k
rrb   vrb_s vrb   1k
cwvrt vrt   0     100f
cwvcm vcm   0     100f
cwvrb vrb   0     100f

* UP, then DN, each released into a 3 us track phase
* The sources stand for the SAR control's bridges and feed kit inverters as
* in the SAR control: PG from UP, NG from DN_N, SEL from MOVE.
vup   up_s  0     pwl(0 0 100n 0 102n {vddd} 600n {vddd} 602n 0)
vdnn  dnn_s 0     pwl(0 {vddd} 3700n {vddd} 3702n 0 4200n 0 4202n {vddd})
vmove mv_s  0     pwl(0 0 100n 0 102n {vddd} 600n {vddd} 602n 0
+                     3700n 0 3702n {vddd} 4200n {vddd} 4202n 0)
xipg  pg    up_s  vddd  0     sg13g2_inv_1
xing  ng    dnn_s vddd  0     sg13g2_inv_1
xisel sel   mv_s  vddd  0     sg13g2_inv_1

* device under test, its VCM current through a probe
xdrv  pg    ng    sel   bot   vrt   vcmd  vrb   vdda  0     cassar_driver
vpcm  vcm   vcmd  0

* array, the other groups held at VCM
xarr  top   bot   vcm   vcm   vcm   vcm   vcm   vcm   vcm   vcm   0     cassar_cdac
cwtop top   0     20f

* sampler, open during the moves
* CLK rises 100 ns before each release, so the sampler has the top plate
* back at the 0.6 V input before the group returns. The return then sees the
* whole group, and no top-plate transient helps it along.
vin   in_s  0     0.6
rin   in_s  in    1k
vclk  clk_s 0     pwl(0 {vddd} 50n {vddd} 52n 0 500n 0 502n {vddd}
+                     3650n {vddd} 3652n 0 4100n 0 4102n {vddd})
rclk  clk_s clk   100
xsmp  in    in    top   topn  clk   vdds  0     cassar_sampler

.control
set num_threads=1
save v(bot) v(pg) v(ng) v(vcm_s) v(vdda) v(vddd) i(vddd) i(vrt) i(vpcm)
tran 0.5n 7.2u

* reference moves
meas tran v_up find v(bot) at=490n
meas tran v_dn find v(bot) at=4090n
let err_up = abs(v(bot) - v_up)
meas tran t_up when err_up=0.4m fall=last from=100n to=490n
let settle_up_ns = (t_up - 102n)*1e9
echo "settle_up_ns = $&settle_up_ns"
let err_dn = abs(v(bot) - v_dn)
meas tran t_dn when err_dn=0.4m fall=last from=3700n to=4090n
let settle_dn_ns = (t_dn - 3702n)*1e9
echo "settle_dn_ns = $&settle_dn_ns"

* return to VCM
* The bottom-plate error is referred to the comparator input by 128/256 of
* the array. The top-plate parasitic is left out, which overstates the
* error by its 5 to 8 %.
let half = v(vddd)[0]/2
meas tran t_rel_vrt when v(pg)=$&half rise=1
meas tran t_rel_vrb when v(ng)=$&half fall=1
let ret_lsb = abs(v(bot) - v(vcm_s))*(128/256)/1.5625m
let t_half_vrt = t_rel_vrt + 1.5u
let t_half_vrb = t_rel_vrb + 1.5u
let t_end_vrt = t_rel_vrt + 2.998u
let t_end_vrb = t_rel_vrb + 2.998u
meas tran vcm_return_from_vrt_lsb find ret_lsb at=$&t_half_vrt
meas tran vcm_return_from_vrb_lsb find ret_lsb at=$&t_half_vrb
meas tran t_in_vrt when ret_lsb=0.1 fall=last from=$&t_rel_vrt to=$&t_end_vrt
meas tran t_in_vrb when ret_lsb=0.1 fall=last from=$&t_rel_vrb to=$&t_end_vrb

* The P side returns from VRT while the N side returns from VRB, so the two
* errors add at the differential input.
let vcm_return_sum_lsb = vcm_return_from_vrt_lsb + vcm_return_from_vrb_lsb
let vcm_return_time_vrt_us = (t_in_vrt - t_rel_vrt)*1e6
let vcm_return_time_vrb_us = (t_in_vrb - t_rel_vrb)*1e6
print vcm_return_sum_lsb vcm_return_time_vrt_us vcm_return_time_vrb_us

* charge and energy
* Around each move the driver's VCM pin carries only the overlap with the
* reference switch and the channel charge of the VCM switch.
meas tran q_vrt integ i(vrt) from=0 to=7.2u
meas tran q_vddd integ i(vddd) from=0 to=7.2u
meas tran q_cm_up integ i(vpcm) from=90n to=140n
meas tran q_cm_dn integ i(vpcm) from=3690n to=3740n
let q_vrt_fc = -q_vrt*1e15
let driver_fj = -q_vddd*v(vddd)[0]*1e15
let overlap_up_fc = q_cm_up*1e15
let overlap_dn_fc = q_cm_dn*1e15
print q_vrt_fc driver_fj overlap_up_fc overlap_dn_fc
.endc
.end
