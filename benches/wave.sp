* wave.sp  one conversion's top plates, comparator clock and READY
* Same options and frame as the converter decks, for the datasheet's plot.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar.spice

* track 3 us, convert 7 us
.param clk_high=2.998u clk_period=10u
.include $ROOT/benches/frame.inc

* +0.3 V differential through 1 kOhm a side
.param level=0.3
vinp  inp_s 0 {vcm + level/2}
vinn  inn_s 0 {vcm - level/2}
rinp  inp_s inp 1k
rinn  inn_s inn 1k

* trim at mid code
vt5   trim5 0 {vdd}
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

.control
set num_threads=1
save clk xadc.topp xadc.topn xadc.clkc xadc.ready done vddd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 5n 10.9u
let half = vecmax(v(vddd))/2
meas tran tdone when v(done)=$&half rise=1 td=4.001u
let tread = tdone + 20n
let code = 0
let bit = 9
while bit >= 0
  meas tran vb find v(dout$&bit) at=$&tread
  if vb > half
    let code = code + 2^bit
  end
  let bit = bit - 1
end
echo "wave_code = $&code"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(xadc.topp) v(xadc.topn) v(xadc.clkc) v(xadc.ready)
.endc
.end
