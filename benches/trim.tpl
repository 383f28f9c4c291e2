* ----------------------------------------------------------------------------
* trim.tpl  comparator and its load for the production trim session
* ----------------------------------------------------------------------------
* The trim drives this deck interactively. It alters the trim and offset
* sources at the start of each clock period, while the comparator resets,
* and reads DEC at the end of the evaluation that follows.
* The 0.5 ns step ceiling matters: with a step of nanoseconds the
* integrator holds the latch at its balance point for good, a hang that no
* real device noise would allow. Gear damps the stiff MIM series nodes.
.option num_threads=1 method=gear reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and common mode
vdda   vdda  0     pwl(0 0 100n {vdd})
vcm    vcm_s 0     {vcm}
rcm    vcm_s vcm   1k

* inputs through 1 kOhm a side from the VCM source, as from a front end
* The noise is a seeded draw of the comparator's .noise estimate, one a
* clock period, changed while the comparator resets.
voff   inp_o vcm_s 0
vnoise inp_s inp_o $NOISE_PWL
rinp   inp_s inp   1k
rinn   vcm_s inn   1k

* array capacitance on both inputs, bottom plates at VCM
* One 32.8 um square MIM a side (1.62 pF) stands for the 256 units, which
* keeps the kickback right without 512 stiff unit nodes.
xcap   inp vcm cap_cmim w=32.8u l=32.8u
xcan   inn vcm cap_cmim w=32.8u l=32.8u

* wire load of the VCM rail, as in the converter
* Without it the rail floats between the two MIMs and the 1 kOhm source,
* and the transient stopped on a too-small timestep at that node.
cwvcm  vcm   0     100f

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

* comparator clock from a kit buffer, high to evaluate
vclk   clk_s 0     pulse(0 {vdd} $RISE 2n 2n $HIGH $PERIOD)
rclk   clk_s clk_a 100
xclk   clkc  clk_a vdda  0 sg13g2_buf_2

xcmp   inp inn clkc outp outn dec trim5 trim4 trim3 trim2 trim1 trim0 vdda 0
+      cassar_comparator

* loads of the ready detector inputs and the SAR control
xldp   outpl outp  vdda  0 sg13g2_inv_1
xldn   outnl outn  vdda  0 sg13g2_inv_1
xldd   decl  dec   vdda  0 sg13g2_buf_1
