* sine12.sp  whole 12-bit converter, -1 dBFS tone, 7 cycles in 32 samples
* Gear with a tight reltol: trapezoidal integration, with or without a
* step ceiling, stopped on a too-small timestep at comparator edges.
* Every node gets 1 TOhm to ground (rshunt). The floating top plates and
* the readydet's dynamic nodes otherwise stop Newton on a too-small
* timestep now and then, and 1 TOhm leaks under 1 pA.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar12.spice

* record, 8 consecutive samples of the 32 a deck
* The phase puts the sample nearest a zero crossing a quarter bin away, and
* carries on from the samples of the decks before.
.param nsamp=32 ncyc=7 tfirst=4.001u first={8*$FIRST}
.param fin={ncyc/nsamp*100k} amp={0.8*pow(10, -1/20)/2}
.param phase={(3.14159265/64 + 2*3.14159265*ncyc*first/nsamp - 2*3.14159265*fin*tfirst)*180/3.14159265}

* track 3 us, convert 7 us
.param clk_high=2.998u clk_period=10u
.include $ROOT/benches/frame12.inc

* input through 1 kOhm a side
vinp  inp_s 0 sin(0.6 {amp}  {fin} 0 0 {phase})
vinn  inn_s 0 sin(0.6 {-amp} {fin} 0 0 {phase})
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
save done vddd dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
* The run ends 0.1 us before the last conversion window closes and CLK
* starts the next track phase, which only costs timepoints here.
tran 100n 80.9u
let half = vecmax(v(vddd))/2
shell rm -f codes_$FIRST.txt
let k = 0
while k < 8
  let tk = 4.001u + k*10u
  meas tran tdone when v(done)=$&half rise=1 td=$&tk
  let tread = tdone + 20n
  let code = 0
  let bit = 11
  while bit >= 0
    meas tran vb find v(dout$&bit) at=$&tread
    if vb > half
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  echo "$&code" >> codes_$FIRST.txt
  let k = k + 1
end
.endc
.end
