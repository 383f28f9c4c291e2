* ----------------------------------------------------------------------------
* offset.tpl  comparator trip point on its top-plate load, by bisection
* ----------------------------------------------------------------------------
* The offset bisection drives this deck interactively. The top plates sample
* VCM once and then float, as in a conversion. At the start of each clock
* period the bisection alters the trim pins and the bottom plate of the P
* side's C8, which moves TOPP alone, and DEC is read at the end of the
* evaluation that follows.
* The 0.5 ns step ceiling keeps the latch from hanging at its balance point,
* as in the trim session.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar_offset.spice

* sampler, arrays and comparator of the converter, first as in its decks
xfe    inp inn vrt vcm vrb clk 0 trim5 trim4 trim3 trim2 trim1 trim0
+      0 0 0 0 0 0 0 0 0 0 0 vdda 0 vddd 0 cassar_offset

* supplies
vdda   vdda  0     {vdd}
vddd   vddd  0     {vddd}

* references through 1 kOhm
vrt    vrt_s 0     {vrt}
vcm    vcm_s 0     {vcm}
vrb    vrb_s 0     {vrb}
rrt    vrt_s vrt   1k
rcm    vcm_s vcm   1k
rrb    vrb_s vrb   1k

* inputs at VCM through 1 kOhm, sampled once
rinp   vcm_s inp   1k
rinn   vcm_s inn   1k
vclk   clk_s 0     pwl(0 {vddd} $SAMPLE {vddd} $SAMPLE_END 0)
rclk   clk_s clk   100

* bottom plates at VCM, the P side's C8 offset from it
voff   xfe.bp8 vcm 0
vbp7   xfe.bp7 vcm 0
vbp6   xfe.bp6 vcm 0
vbp5   xfe.bp5 vcm 0
vbp4   xfe.bp4 vcm 0
vbp3   xfe.bp3 vcm 0
vbp2   xfe.bp2 vcm 0
vbp1   xfe.bp1 vcm 0
vbp0   xfe.bp0 vcm 0
vbn8   xfe.bn8 vcm 0
vbn7   xfe.bn7 vcm 0
vbn6   xfe.bn6 vcm 0
vbn5   xfe.bn5 vcm 0
vbn4   xfe.bn4 vcm 0
vbn3   xfe.bn3 vcm 0
vbn2   xfe.bn2 vcm 0
vbn1   xfe.bn1 vcm 0

* comparator clock from a kit buffer, high to evaluate
vclkc  ck_s  0     pulse(0 {vdd} $RISE 2n 2n $HIGH $PERIOD)
rclkc  ck_s  ck_a  100
xclkc  xfe.clkc ck_a vdda 0    sg13g2_buf_2

* loads of the ready detector inputs and the SAR control
xldp   outpl xfe.outp vdda 0   sg13g2_inv_1
xldn   outnl xfe.outn vdda 0   sg13g2_inv_1
xldd   decl  xfe.dec  vdda 0   sg13g2_buf_1

* trim pins through 10 kOhm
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
