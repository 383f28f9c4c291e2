* ron.sp  sampler on-resistance sweep
.option num_threads=1
vdd  vdda 0 {vdd}
vclk clk  0 {vdd}
vinp inp  0 0.6
vinn inn  0 0.6
vd   topp_s inp 0.01
vm   topp_s topp 0
xdut inp inn topp topn clk vdda 0 cassar_sampler
.control
dc vinp 0.2 1.0 0.1
let ron = 0.01/i(vm)
meas dc ron_max_ohm max ron
.endc
.end
