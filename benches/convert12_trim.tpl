* ----------------------------------------------------------------------------
* convert12_trim.tpl  whole 12-bit converter for the production trim session
* ----------------------------------------------------------------------------
* The trim drives this deck interactively. It alters the trim and offset
* sources early in each track phase and reads D1 of the conversion that
* follows. The track phase is the product's own, so the 128-unit segments
* return to VCM as in operation, and the conversion is cut short after D1.
* Gear with a tight reltol resolves residues of tens of uV, where a free
* step holds the latch at its balance point.
* Every node gets 1 TOhm to ground (rshunt). The floating top plates and
* the readydet's dynamic nodes otherwise stop Newton on a too-small
* timestep now and then, and 1 TOhm leaks under 1 pA.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar12.spice
.param clk_high=$TRACK clk_period=$PERIOD
.include $ROOT/benches/frame12.inc

* inputs at VCM through 1 kOhm, offset and noise on the P side
* The noise is a seeded draw of the comparator's .noise estimate, one a
* conversion, changed in the track phase.
voff   inp_o vcm_s 0
vnoise inp_s inp_o $NOISE_PWL
rinp   inp_s inp   1k
rinn   vcm_s inn   1k

* trim pins from register outputs
vt5    t5_s  0     0
vt4    t4_s  0     0
vt3    t3_s  0     0
vt2    t2_s  0     0
vt1    t1_s  0     0
vt0    t0_s  0     0
rt5    t5_s  trim5 10k
rt4    t4_s  trim4 10k
rt3    t3_s  trim3 10k
rt2    t2_s  trim2 10k
rt1    t1_s  trim1 10k
rt0    t0_s  trim0 10k
