top-plate parasitic capacitance a side, split by contributor
* ----------------------------------------------------------------------------
* parasitic.sp  top-plate parasitic a side by contributor
* ----------------------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda  vdda  0     {vdd}

* ----------------------------------------------------------------------------
* Contributors on driven top plates
* ----------------------------------------------------------------------------
* Both top plates sit at a DC bias with a differential AC drive, and each
* contributor hangs on its own probe.
vtp   tp    0     dc 0.6 ac 0.5
vtn   tn    0     dc 0.6 ac 0.5 180

* arrays
* Bottom plates and array ground have separate probes, so the array's
* capacitance and its own top-plate parasitic read apart.
vpap  tp    tap   0
vpan  tn    tan   0
xarp  tap   bot   bot   bot   bot   bot   bot   bot   bot   bot   gap   cassar_cdac
xarn  tan   bot   bot   bot   bot   bot   bot   bot   bot   bot   gan   cassar_cdac
vbot  bot   0     0.6
vgap  gap   0     0
vgan  gan   0     0

* samplers, holding
vpsp  tp    tsp   0
vpsn  tn    tsn   0
vin   in_s  0     0.6
rinp  in_s  inp   1k
rinn  in_s  inn   1k
xsmp  inp   inn   tsp   tsn   0     vdda  0     cassar_sampler

* comparator, trim at code 32
* It is in reset for the AC runs. In the transient it integrates from 20 ns,
* which gives the bias of its input pair.
vpcp  tp    tcp   0
vpcn  tn    tcn   0
vclk  clk_s 0     pwl(0 0 20n 0 22n {vdd})
rclk  clk_s clka  100
xclk  clkc  clka  vdda  0     sg13g2_buf_2
xcmp  tcp   tcn   clkc  outp  outn  dec   vdda  0     0     0     0     0     vdda  0
+     cassar_comparator

* input device at the integration bias
* A copy of the comparator's input device takes the drain and tail voltages
* read from the transient, with both AC-grounded, as the differential mode
* sees them.
vgg   gg    0     dc 0.6 ac 1
vgd   gd    0     {vdd}
vgs   gs    0     0.3
xgate gd    gg    gs    0     sg13_lv_nmos w=8u l=0.5u ng=4

* wire estimates of the top level
vpwp  tp    twp   0
vpwn  tn    twn   0
cwtopp twp  0     20f
cwtopn twn  0     20f

* ----------------------------------------------------------------------------
* Front end sampling a differential level
* ----------------------------------------------------------------------------
* A second front end samples +-0.36 V about 0.6 V (90 % of full scale) at
* 20 ns. Its held difference over the input difference is the sampled gain,
* which the samplers' channel charge sets apart from the capacitances.
vsp   sp_s  0     0.96
vsn   sn_s  0     0.24
rsp   sp_s  sp    1k
rsn   sn_s  sn    1k
vclks ck_s  0     pwl(0 {vdd} 20n {vdd} 22n 0)
rclks ck_s  cks   100
xsms  sp    sn    hp    hn    cks   vdda  0     cassar_sampler
xasp  hp    bot   bot   bot   bot   bot   bot   bot   bot   bot   0     cassar_cdac
xasn  hn    bot   bot   bot   bot   bot   bot   bot   bot   bot   0     cassar_cdac
xcms  hp    hn    0     osp   osn   decs  vdda  0     0     0     0     0     vdda  0
+     cassar_comparator
cwhp  hp    0     20f
cwhn  hn    0     20f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reset and hold, by AC
* ----------------------------------------------------------------------------
* Figures pass between the plots of the runs as shell variables.
foreach b 0.2 1.0 0.6
  alter vtp dc = $b
  alter vtn dc = $b
  ac lin 1 1meg 1meg
  let per_volt = 1/(2*pi*1e6*0.5)*1e15
  let sampler = (abs(imag(i(vpsp))) + abs(imag(i(vpsn))))/2*per_volt
  let comparator = (abs(imag(i(vpcp))) + abs(imag(i(vpcn))))/2*per_volt
  set sampler_$b = "$&sampler"
  set comparator_$b = "$&comparator"
end

* at VCM
let ctot = (abs(imag(i(vpap))) - abs(imag(i(vgap))) + abs(imag(i(vpan))) - abs(imag(i(vgan))))/2*per_volt
let array = (abs(imag(i(vgap))) + abs(imag(i(vgan))))/2*per_volt
let wire = (abs(imag(i(vpwp))) + abs(imag(i(vpwn))))/2*per_volt
set ctot = "$&ctot"
set array = "$&array"
set wire = "$&wire"

* ----------------------------------------------------------------------------
* Integration bias and sampled gain, by transient
* ----------------------------------------------------------------------------
save v(vdda) v(xcmp.fp) v(xcmp.fn) v(xcmp.tail) v(hp) v(hn) v(sp) v(sn) i(vgg)
tran 0.05n 200n

* Mid-integration is taken where fp and fn have fallen 0.2 V, half way to
* turning on the latch NMOS.
let supply = v(vdda)[0]
let drains = (v(xcmp.fp) + v(xcmp.fn))/2
let mid = supply - 0.2
meas tran t_mid when drains=$&mid fall=1
meas tran tail_mid find v(xcmp.tail) at=t_mid
set drain_mid = "$&mid"
set tail_mid = "$&tail_mid"
meas tran held find v(hp) at=190n
meas tran held_n find v(hn) at=190n
meas tran input find v(sp) at=190n
meas tran input_n find v(sn) at=190n
let sampled_gain = (held - held_n)/(input - input_n)
set sampled_gain = "$&sampled_gain"

alter vgd dc = $drain_mid
alter vgs dc = $tail_mid
ac lin 1 1meg 1meg
let integration = abs(imag(i(vgg)))/(2*pi*1e6)*1e15

* ----------------------------------------------------------------------------
* Table
* ----------------------------------------------------------------------------
let ctot_ff = $ctot
let cp_array_ff = $array
let cp_wire_ff = $wire
let cp_sampler_ff = $sampler_0.6
let cp_sampler_low_ff = $sampler_0.2
let cp_sampler_high_ff = $sampler_1.0
let cp_comparator_reset_ff = $comparator_0.6
let cp_comparator_integration_ff = integration
let cp_sampling_ff = cp_array_ff + cp_sampler_ff + cp_comparator_reset_ff + cp_wire_ff
let cp_integration_ff = cp_array_ff + cp_sampler_ff + cp_comparator_integration_ff + cp_wire_ff
let attenuation_sampling = 1600/(1600 + cp_sampling_ff)
let attenuation_integration = 1600/(1600 + cp_integration_ff)
let sampled_gain = $sampled_gain
let code_gain_estimate = (ctot_ff + cp_sampling_ff)/ctot_ff*sampled_gain
print ctot_ff cp_array_ff cp_wire_ff cp_sampler_ff cp_sampler_low_ff cp_sampler_high_ff
print cp_comparator_reset_ff cp_comparator_integration_ff cp_sampling_ff cp_integration_ff
print attenuation_sampling attenuation_integration sampled_gain code_gain_estimate
.endc
.end
