* ----------------------------------------------------------------------------
* frontend.tpl  array weights, sampled gain, top-plate load, loop timing
* ----------------------------------------------------------------------------
* Gear with a tight reltol and 1 TOhm on every node, as in the converter
* decks, because the top plates float once sampled.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $CIRCUIT/cassar_frontend.spice

* converter without its SAR control
* It is the first instance, as the converter is in the converter decks, so
* a seed draws the same mismatch for every device of the front end.
xfe    inp inn vrt vcm vrb clk 0 trim5 trim4 trim3 trim2 trim1 trim0
+      0 0 0 0 0 0 0 0 0 0 0 vdda 0 vddd 0 cassar_frontend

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

* inputs through 1 kOhm about VCM
vdiff  diff  0     $LEVELS
binp   inp_s 0     v={vcm + v(diff)/2}
binn   inn_s 0     v={vcm - v(diff)/2}
rinp   inp_s inp   1k
rinn   inn_s inn   1k

* clock with 2 ns edges through 100 Ohm
vclk   clk_s 0     $CLOCK
rclk   clk_s clk   100

* trim pins at code 32
vt5    t5_s  0     {vdd}
rt5    t5_s  trim5 10k
rt4    0     trim4 10k
rt3    0     trim3 10k
rt2    0     trim2 10k
rt1    0     trim1 10k
rt0    0     trim0 10k

* enable, and the SAR control's input cells on READY and DEC
* venh lifts EN for the held evaluation; it is 0 V otherwise.
ven    en_s  en_m  $ENABLE
venh   en_m  0     0
xen    xfe.en en_s vddd  0     sg13g2_buf_2
xrdl   rdl   xfe.ready vddd 0  sg13g2_buf_1
xdcl   dcl   xfe.dec vddd  0   sg13g2_buf_1

* driver gates
* One group moves as a DN decision does: its VCM switch opens, then P goes
* to VRB and N to VRT. Every other gate holds its group at VCM.
vmove  move_s 0    $MOVE
vswap  swap_s 0    $SWAP
xmid   xfe.mid$MOVED move_s vddd 0 sg13g2_inv_1
xdn    xfe.dn$MOVED swap_s vddd 0 sg13g2_inv_1
xswapb swapb swap_s vddd 0     sg13g2_inv_1
xdnn   xfe.dnn$MOVED swapb vddd 0 sg13g2_inv_1
$GATES

* latch hold for the evaluation state
* 1 TOhm leaves the latch free. At 1 mOhm both latch nodes stay at the
* supply with the clock high, so the input pair carries its integration
* current and the comparator cannot decide.
vholda holda 0     {vdd}
vholdb holdb 0     {vdd}
rholda holda xfe.xcmp.xa 1e12
rholdb holdb xfe.xcmp.xb 1e12

.control
set num_threads=1
set numdgt=12

* ----------------------------------------------------------------------------
* Group capacitances as drawn
* ----------------------------------------------------------------------------
op
$CAPACITANCES
destroy all

* ----------------------------------------------------------------------------
* Reset: steps, levels and loop timing
* ----------------------------------------------------------------------------
save xfe.topp xfe.topn xfe.bp$MOVED xfe.bn$MOVED xfe.en xfe.clkc xfe.ready
$RUN
$READINGS
destroy all

* ----------------------------------------------------------------------------
* Held evaluation: step
* ----------------------------------------------------------------------------
alter rholda = 1m
alter rholdb = 1m
alter venh dc = $VDDD
save xfe.topp xfe.topn xfe.bp$MOVED xfe.bn$MOVED xfe.clkc
tran 5n $STEP_STOP
$HELD_READINGS
.endc
