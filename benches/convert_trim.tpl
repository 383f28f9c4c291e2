* ----------------------------------------------------------------------------
* convert_trim.tpl  whole converter, inputs at VCM, D1 of each conversion
* ----------------------------------------------------------------------------
* Deck body for the production trim in the converter's own deck. The bench
* script fills $ROOT, $PDK_ROOT and the noise before the trim fills the @
* fields. Only D1 counts, so a 0.6 us clock with 0.4 us to convert will do.
* Gear with a tight reltol resolves residues of tens of uV, where a free
* step holds the latch at its balance point.
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar.spice
.param clk_high=0.198u clk_period=0.6u
.include $ROOT/benches/frame.inc

* inputs at VCM through 1 kOhm, offset and noise on the P side
* The noise is a seeded draw of the comparator's .noise estimate, one a
* conversion, changed in the track phase.
voff   inp_o vcm_s {@VIN_UV@*1e-6}
vnoise inp_s inp_o $NOISE_PWL
rinp   inp_s inp   1k
rinn   vcm_s inn   1k

* trim pins
vt5    trim5 0     {@T5@*vdd}
vt4    trim4 0     {@T4@*vdd}
vt3    trim3 0     {@T3@*vdd}
vt2    trim2 0     {@T2@*vdd}
vt1    trim1 0     {@T1@*vdd}
vt0    trim0 0     {@T0@*vdd}

.control
set num_threads=1
save xadc.ready xadc.dec vdda
let count = @COUNT@
let tstop = 1.3u + count*0.6u
tran 20n $&tstop
let half = vecmax(v(vdda))/2
let i = 1
while i le count
  let tk = 1.2u + (i - 1)*0.6u
  let tf = -1
  meas tran tf when v(xadc.ready)=$&half fall=1 td=$&tk
  let d = -1
  if (tf gt 0) and (tf lt tk + 0.4u)
    let tread = tf - 1n
    meas tran vd find v(xadc.dec) at=$&tread
    let d = vd gt half
  end
  echo "dec_$&i = $&d"
  let i = i + 1
end
.endc
