12-bit arrays on their own drivers, held segments and groups returning to VCM after each move
* ----------------------------------------------------------------------------
* held12.sp  top-plate settling of every 12-bit move with held groups
* ----------------------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Gate inverters of one segment or group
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

* references through 1 kOhm
* The 10-bit top level puts 100 fF on each rail for 17 drivers. The rails
* here reach 29 drivers over an array four times the area, so the load is
* scaled by 29/17.
vrt   vrt_s 0     {vrt}
vcm   vcm_s 0     {vcm}
vrb   vrb_s 0     {vrb}
rrt   vrt_s vrt   1k
rcm   vcm_s vcm   1k
rrb   vrb_s vrb   1k
cwvrt vrt   0     170f
cwvcm vcm   0     170f
cwvrb vrb   0     170f

* ----------------------------------------------------------------------------
* Moves
* ----------------------------------------------------------------------------
* Every decision takes UP, so each move steps the P plates to VRT and the N
* plates to VRB and pushes the P side's held plates above VCM, their slow
* direction. D1 moves S1 to S4, D2 S5 and S6, D3 S7, D4 to D9 B6 to B1, D10
* B0a and D11 the P side's B0. Moves start 800 ns apart from 600 ns; each
* source stands for a SAR control output bridge with its 2 ns edge.
.param tmove=600n window=800n
.csparam tmove={tmove} window={window}
vsu1  su1   0     pwl(0 0 {tmove+0*window} 0 {tmove+0*window+2n} {vddd})
vsu2  su2   0     pwl(0 0 {tmove+1*window} 0 {tmove+1*window+2n} {vddd})
vsu3  su3   0     pwl(0 0 {tmove+2*window} 0 {tmove+2*window+2n} {vddd})
vsu4  su4   0     pwl(0 0 {tmove+3*window} 0 {tmove+3*window+2n} {vddd})
vsu5  su5   0     pwl(0 0 {tmove+4*window} 0 {tmove+4*window+2n} {vddd})
vsu6  su6   0     pwl(0 0 {tmove+5*window} 0 {tmove+5*window+2n} {vddd})
vsu7  su7   0     pwl(0 0 {tmove+6*window} 0 {tmove+6*window+2n} {vddd})
vsu8  su8   0     pwl(0 0 {tmove+7*window} 0 {tmove+7*window+2n} {vddd})
vsu9  su9   0     pwl(0 0 {tmove+8*window} 0 {tmove+8*window+2n} {vddd})
vsu10 su10  0     pwl(0 0 {tmove+9*window} 0 {tmove+9*window+2n} {vddd})
vsu11 su11  0     pwl(0 0 {tmove+10*window} 0 {tmove+10*window+2n} {vddd})
vsun1 sun1  0     pwl(0 {vddd} {tmove+0*window} {vddd} {tmove+0*window+2n} 0)
vsun2 sun2  0     pwl(0 {vddd} {tmove+1*window} {vddd} {tmove+1*window+2n} 0)
vsun3 sun3  0     pwl(0 {vddd} {tmove+2*window} {vddd} {tmove+2*window+2n} 0)
vsun4 sun4  0     pwl(0 {vddd} {tmove+3*window} {vddd} {tmove+3*window+2n} 0)
vsun5 sun5  0     pwl(0 {vddd} {tmove+4*window} {vddd} {tmove+4*window+2n} 0)
vsun6 sun6  0     pwl(0 {vddd} {tmove+5*window} {vddd} {tmove+5*window+2n} 0)
vsun7 sun7  0     pwl(0 {vddd} {tmove+6*window} {vddd} {tmove+6*window+2n} 0)
vsun8 sun8  0     pwl(0 {vddd} {tmove+7*window} {vddd} {tmove+7*window+2n} 0)
vsun9 sun9  0     pwl(0 {vddd} {tmove+8*window} {vddd} {tmove+8*window+2n} 0)
vsun10 sun10 0    pwl(0 {vddd} {tmove+9*window} {vddd} {tmove+9*window+2n} 0)
vsun11 sun11 0    pwl(0 {vddd} {tmove+10*window} {vddd} {tmove+10*window+2n} 0)
vlow  low   0     0
vhigh high  0     {vddd}

* gate inverters
* The decoder gives each segment its own output, so each has its own
* inverters even where one decision moves several.
xgs1  su1   sun1  low   high  upn_s1  up_s1  dn_s1  dnn_s1  mid_s1  vddd  held_bit
xgs2  su1   sun1  low   high  upn_s2  up_s2  dn_s2  dnn_s2  mid_s2  vddd  held_bit
xgs3  su1   sun1  low   high  upn_s3  up_s3  dn_s3  dnn_s3  mid_s3  vddd  held_bit
xgs4  su1   sun1  low   high  upn_s4  up_s4  dn_s4  dnn_s4  mid_s4  vddd  held_bit
xgs5  su2   sun2  low   high  upn_s5  up_s5  dn_s5  dnn_s5  mid_s5  vddd  held_bit
xgs6  su2   sun2  low   high  upn_s6  up_s6  dn_s6  dnn_s6  mid_s6  vddd  held_bit
xgs7  su3   sun3  low   high  upn_s7  up_s7  dn_s7  dnn_s7  mid_s7  vddd  held_bit
xgb6  su4   sun4  low   high  upn_b6  up_b6  dn_b6  dnn_b6  mid_b6  vddd  held_bit
xgb5  su5   sun5  low   high  upn_b5  up_b5  dn_b5  dnn_b5  mid_b5  vddd  held_bit
xgb4  su6   sun6  low   high  upn_b4  up_b4  dn_b4  dnn_b4  mid_b4  vddd  held_bit
xgb3  su7   sun7  low   high  upn_b3  up_b3  dn_b3  dnn_b3  mid_b3  vddd  held_bit
xgb2  su8   sun8  low   high  upn_b2  up_b2  dn_b2  dnn_b2  mid_b2  vddd  held_bit
xgb1  su9   sun9  low   high  upn_b1  up_b1  dn_b1  dnn_b1  mid_b1  vddd  held_bit
xgb0a su10  sun10 low   high  upn_b0a up_b0a dn_b0a dnn_b0a mid_b0a vddd  held_bit
xgb0  su11  sun11 low   high  upn_b0  up_b0  dn_b0  dnn_b0  mid_b0  vddd  held_bit

* ----------------------------------------------------------------------------
* Front end as at the top level
* ----------------------------------------------------------------------------
xarp  topp ps1 ps2 ps3 ps4 ps5 ps6 ps7 pb6 pb5 pb4 pb3 pb2 pb1 pb0a pb0 0 cassar12_cdac
xarn  topn ns1 ns2 ns3 ns4 ns5 ns6 ns7 nb6 nb5 nb4 nb3 nb2 nb1 nb0a vcm 0 cassar12_cdac
cwtopp topp 0     20f
cwtopn topn 0     20f

* P side drivers
xdps1  upn_s1  dn_s1  mid_s1  ps1  vrt vcm vrb vdda 0 cassar_driver
xdps2  upn_s2  dn_s2  mid_s2  ps2  vrt vcm vrb vdda 0 cassar_driver
xdps3  upn_s3  dn_s3  mid_s3  ps3  vrt vcm vrb vdda 0 cassar_driver
xdps4  upn_s4  dn_s4  mid_s4  ps4  vrt vcm vrb vdda 0 cassar_driver
xdps5  upn_s5  dn_s5  mid_s5  ps5  vrt vcm vrb vdda 0 cassar_driver
xdps6  upn_s6  dn_s6  mid_s6  ps6  vrt vcm vrb vdda 0 cassar_driver
xdps7  upn_s7  dn_s7  mid_s7  ps7  vrt vcm vrb vdda 0 cassar_driver
xdpb6  upn_b6  dn_b6  mid_b6  pb6  vrt vcm vrb vdda 0 cassar_driver
xdpb5  upn_b5  dn_b5  mid_b5  pb5  vrt vcm vrb vdda 0 cassar_driver
xdpb4  upn_b4  dn_b4  mid_b4  pb4  vrt vcm vrb vdda 0 cassar_driver
xdpb3  upn_b3  dn_b3  mid_b3  pb3  vrt vcm vrb vdda 0 cassar_driver
xdpb2  upn_b2  dn_b2  mid_b2  pb2  vrt vcm vrb vdda 0 cassar_driver
xdpb1  upn_b1  dn_b1  mid_b1  pb1  vrt vcm vrb vdda 0 cassar_driver
xdpb0a upn_b0a dn_b0a mid_b0a pb0a vrt vcm vrb vdda 0 cassar_driver
xdpb0  upn_b0  dn_b0  mid_b0  pb0  vrt vcm vrb vdda 0 cassar_driver

* N side drivers
xdns1  dnn_s1  up_s1  mid_s1  ns1  vrt vcm vrb vdda 0 cassar_driver
xdns2  dnn_s2  up_s2  mid_s2  ns2  vrt vcm vrb vdda 0 cassar_driver
xdns3  dnn_s3  up_s3  mid_s3  ns3  vrt vcm vrb vdda 0 cassar_driver
xdns4  dnn_s4  up_s4  mid_s4  ns4  vrt vcm vrb vdda 0 cassar_driver
xdns5  dnn_s5  up_s5  mid_s5  ns5  vrt vcm vrb vdda 0 cassar_driver
xdns6  dnn_s6  up_s6  mid_s6  ns6  vrt vcm vrb vdda 0 cassar_driver
xdns7  dnn_s7  up_s7  mid_s7  ns7  vrt vcm vrb vdda 0 cassar_driver
xdnb6  dnn_b6  up_b6  mid_b6  nb6  vrt vcm vrb vdda 0 cassar_driver
xdnb5  dnn_b5  up_b5  mid_b5  nb5  vrt vcm vrb vdda 0 cassar_driver
xdnb4  dnn_b4  up_b4  mid_b4  nb4  vrt vcm vrb vdda 0 cassar_driver
xdnb3  dnn_b3  up_b3  mid_b3  nb3  vrt vcm vrb vdda 0 cassar_driver
xdnb2  dnn_b2  up_b2  mid_b2  nb2  vrt vcm vrb vdda 0 cassar_driver
xdnb1  dnn_b1  up_b1  mid_b1  nb1  vrt vcm vrb vdda 0 cassar_driver
xdnb0a dnn_b0a up_b0a mid_b0a nb0a vrt vcm vrb vdda 0 cassar_driver

* sampler
* Both inputs at VCM through 1 kOhm; CLK falls at 500 ns, before the moves.
vin   in_s  0     0.6
rin   in_s  in    1k
vclk  clk_s 0     pwl(0 {vddd} 500n {vddd} 502n 0)
rclk  clk_s clk   100
xsmp  in    in    topp  topn  clk   vdds  0     cassar12_sampler

.control
set num_threads=1
save v(topp) v(topn) i(vrt) i(vrb) i(vcm)
let tstop = tmove + 11*window
tran 0.5n $&tstop

* ----------------------------------------------------------------------------
* Top-plate attenuation
* ----------------------------------------------------------------------------
* D1 moves 512 of the 1024 units, so its differential top-plate step over
* the ideal half of VRT - VRB is the attenuation. One LSB at the top plate
* is that times (VRT - VRB)/2048, 0.390625 mV before attenuation.
let vd = v(topp) - v(topn)
let tstart = tmove - 10n
let tend = tmove + window - 1n
meas tran vd_start find vd at=$&tstart
meas tran vd_d1 find vd at=$&tend
let swing = 0.8
let attenuation = (vd_d1 - vd_start)/(swing*512/1024)
let lsb = attenuation*swing/2048
print attenuation

* ----------------------------------------------------------------------------
* Settling of each move
* ----------------------------------------------------------------------------
* Each move is timed from the start of its source edge to the last crossing
* of 1/4 LSB of the differential top plate about its value at the end of the
* window. The drift over the window's last 200 ns bounds the error of that
* final value. Each result is cleared first, because a failed measure keeps
* its old value.
foreach move 1 2 3 4 5 6 7 8 9 10 11
  let from = tmove + ($move - 1)*window
  let to = from + window - 1n
  let early = to - 200n
  let vd_final = -1
  let vd_early = -1
  let t_cross = -1
  meas tran vd_final find vd at=$&to
  meas tran vd_early find vd at=$&early
  let err = abs(vd - vd_final)/lsb
  meas tran t_cross when err=0.25 fall=last from=$&from to=$&to
  let settle = (t_cross - from)*1e9
  let drift = abs(vd_final - vd_early)/lsb
  echo "settle_d{$move}_ns = $&settle"
  echo "drift_d{$move}_lsb = $&drift"
end

* each side of the segment moves to 1/8 LSB, half the differential tolerance
foreach move 1 2 3
  let from = tmove + ($move - 1)*window
  let to = from + window - 1n
  let vp_final = -1
  let vn_final = -1
  let tp_cross = -1
  let tn_cross = -1
  meas tran vp_final find v(topp) at=$&to
  meas tran vn_final find v(topn) at=$&to
  let errp = abs(v(topp) - vp_final)/lsb
  let errn = abs(v(topn) - vn_final)/lsb
  meas tran tp_cross when errp=0.125 fall=last from=$&from to=$&to
  meas tran tn_cross when errn=0.125 fall=last from=$&from to=$&to
  let settle_p = (tp_cross - from)*1e9
  let settle_n = (tn_cross - from)*1e9
  echo "settle_d{$move}_p_ns = $&settle_p"
  echo "settle_d{$move}_n_ns = $&settle_n"
end

* ----------------------------------------------------------------------------
* Reference charge
* ----------------------------------------------------------------------------
* charge out of each source over the eleven moves, in pC
* VRB takes charge back when the N plates step down, so its figure is negative.
let from = tmove - 10n
let to = tstop
meas tran q_vrt integ i(vrt) from=$&from to=$&to
meas tran q_vcm integ i(vcm) from=$&from to=$&to
meas tran q_vrb integ i(vrb) from=$&from to=$&to
let q_vrt_pc = -q_vrt*1e12
let q_vcm_pc = -q_vcm*1e12
let q_vrb_pc = -q_vrb*1e12
print q_vrt_pc q_vcm_pc q_vrb_pc
.endc
.end
