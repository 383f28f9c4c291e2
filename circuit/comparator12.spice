* ----------------------------------------------------------------------------
* comparator12.spice  StrongARM comparator of the 12-bit variant
* ----------------------------------------------------------------------------
.subckt cassar12_comparator INP INN CLKC OUTP OUTN DEC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------

* tail switch
* The tail runs in triode as a resistor, so the tail node rises and the pair
* integrates at low current for longer. That trades decision time for noise.
xtail  tail  CLKC  VSSA  VSSA  sg13_lv_nmos w=0.3u  l=1u    ng=1  $ twice the 10-bit tail, 13 ns integration on 330 fF at tt

* input pair
xinp   fp    INP   tail  VSSA  sg13_lv_nmos w=32u   l=0.5u  ng=16 $ 16 um2 halves flicker and mismatch, gm/I 26 in weak inversion
xinn   fn    INN   tail  VSSA  sg13_lv_nmos w=32u   l=0.5u  ng=16 $ matches xinp

* integrating capacitors
xcip   fp    VSSA  cap_cmim w=8.5u l=8.5u                     $ 110 fF, with the bank and wiring 330 fF a node for 78 uV rms at tt
xcin   fn    VSSA  cap_cmim w=8.5u l=8.5u                     $ matches xcip

* regenerative latch
* The noise estimate biases the latch NMOS with the pair current, so their
* noise counts as the pair's. Long channels keep their gm at a third of the
* pair's and their flicker low.
xlnp   xa    xb    fp    VSSA  sg13_lv_nmos w=2u    l=1u    ng=1  $ at 1/0.13 um each added 66 uV rms at tt, mostly flicker
xlnn   xb    xa    fn    VSSA  sg13_lv_nmos w=2u    l=1u    ng=1  $ matches xlnp
xlpp   xa    xb    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ as the 10-bit latch
xlpn   xb    xa    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ matches xlpp

* reset
xrxa   xa    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ resets xa within the READY pulse
xrxb   xb    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ matches xrxa
xrfp   fp    CLKC  VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ recharges 330 fF within the 25 ns reset of the trim session
xrfn   fn    CLKC  VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ matches xrfp

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* raw outputs
* The weak PMOS sets a low switching point, so a long metastable dip of both
* latch nodes does not raise both outputs and pulse READY.
xopn   OUTP  xa    VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ pulls the switching point low
xopp   OUTP  xa    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, weak against xopn
xonn   OUTN  xb    VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ matches xopn
xonp   OUTN  xb    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ matches xopp

* decision latch
* NOR set-reset on the raw outputs, which are both low in reset, so DEC holds
* through the reset without a glitch.
xq1n   q     OUTN  VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ flips the 18 fF wiring estimate on qb within the raw pulse at ff
xq2n   q     qb    VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xq1n
xq1p   q1    OUTN  VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ twice xq1n for the series pair
xq2p   q     qb    q1    VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xq1p
xqb1n  qb    OUTP  VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xq1n
xqb2n  qb    q     VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xq2n
xqb1p  qb1   OUTP  VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xq1p
xqb2p  qb    q     qb1   VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xq2p

* decision output
xdecn  DEC   qb    VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ drives one kit gate and its wire
xdecp  DEC   qb    VDDA  VDDA  sg13_lv_pmos w=0.45u l=0.13u ng=1  $ balanced edges with xdecn

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------

* control lines
* A line is low when its unit is to load the node. Every line has an
* inverter of the same size, so the charge that a falling node pushes into
* its lines moves fp and fn alike. The drivers grow with their weight: a
* minimum driver on bit 5 let its line bounce, and code 32 tripped only
* 0.03 mV from code 31.
xtp5n  tp5   TRIM5 VSSA  VSSA  sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ 0.05 um a unit, static
xtp5p  tp5   TRIM5 VDDA  VDDA  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ as xtp5n
xtn5n  tn5   tp5   VSSA  VSSA  sg13_lv_nmos w=1.6u  l=0.13u ng=1  $ as xtp5n
xtn5p  tn5   tp5   VDDA  VDDA  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ as xtp5n
xtp4n  tp4   TRIM4 VSSA  VSSA  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ 0.05 um a unit, static
xtp4p  tp4   TRIM4 VDDA  VDDA  sg13_lv_pmos w=0.8u  l=0.13u ng=1  $ as xtp4n
xtn4n  tn4   tp4   VSSA  VSSA  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ as xtp4n
xtn4p  tn4   tp4   VDDA  VDDA  sg13_lv_pmos w=0.8u  l=0.13u ng=1  $ as xtp4n
xtp3n  tp3   TRIM3 VSSA  VSSA  sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ 0.05 um a unit, static
xtp3p  tp3   TRIM3 VDDA  VDDA  sg13_lv_pmos w=0.4u  l=0.13u ng=1  $ as xtp3n
xtn3n  tn3   tp3   VSSA  VSSA  sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ as xtp3n
xtn3p  tn3   tp3   VDDA  VDDA  sg13_lv_pmos w=0.4u  l=0.13u ng=1  $ as xtp3n
xtp2n  tp2   TRIM2 VSSA  VSSA  sg13_lv_nmos w=0.2u  l=0.13u ng=1  $ 0.05 um a unit, static
xtp2p  tp2   TRIM2 VDDA  VDDA  sg13_lv_pmos w=0.2u  l=0.13u ng=1  $ as xtp2n
xtn2n  tn2   tp2   VSSA  VSSA  sg13_lv_nmos w=0.2u  l=0.13u ng=1  $ as xtp2n
xtn2p  tn2   tp2   VDDA  VDDA  sg13_lv_pmos w=0.2u  l=0.13u ng=1  $ as xtp2n
xtp1n  tp1   TRIM1 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp1p  tp1   TRIM1 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp1n
xtn1n  tn1   tp1   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp1n
xtn1p  tn1   tp1   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp1n
xtp0n  tp0   TRIM0 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp0p  tp0   TRIM0 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp0n
xtn0n  tn0   tp0   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp0n
xtn0p  tn0   tp0   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp0n

* trim bank
* Each weight is one NMOS gate on an integrating node with source and drain
* on a static control line. A low line inverts the channel, a high line
* leaves overlap and fringe. fp takes the set bits and fn the clear bits
* plus one fixed unit, so the nodes always hold 64 units between them and
* code 32 balances them. The bank is most of the integrating capacitance,
* so the trim adds no energy. It is the 10-bit bank scaled with its node,
* and every weight is made of 0.8 um unit fingers, so the edges scale with
* the weight as well.
xcp5   tp5   fp    tp5   VSSA  sg13_lv_nmos w=25.6u l=0.45u ng=32 $ 32 units
xcp4   tp4   fp    tp4   VSSA  sg13_lv_nmos w=12.8u l=0.45u ng=16 $ 16 units
xcp3   tp3   fp    tp3   VSSA  sg13_lv_nmos w=6.4u  l=0.45u ng=8  $ 8 units
xcp2   tp2   fp    tp2   VSSA  sg13_lv_nmos w=3.2u  l=0.45u ng=4  $ 4 units
xcp1   tp1   fp    tp1   VSSA  sg13_lv_nmos w=1.6u  l=0.45u ng=2  $ 2 units
xcp0   tp0   fp    tp0   VSSA  sg13_lv_nmos w=0.8u  l=0.45u ng=1  $ unit, the 10-bit unit scaled with the node
xcpd   VDDA  fp    VDDA  VSSA  sg13_lv_nmos w=0.8u  l=0.45u ng=1  $ never on, matches the overlap of xcnd
xcn5   tn5   fn    tn5   VSSA  sg13_lv_nmos w=25.6u l=0.45u ng=32 $ as xcp5
xcn4   tn4   fn    tn4   VSSA  sg13_lv_nmos w=12.8u l=0.45u ng=16 $ as xcp4
xcn3   tn3   fn    tn3   VSSA  sg13_lv_nmos w=6.4u  l=0.45u ng=8  $ as xcp3
xcn2   tn2   fn    tn2   VSSA  sg13_lv_nmos w=3.2u  l=0.45u ng=4  $ as xcp2
xcn1   tn1   fn    tn1   VSSA  sg13_lv_nmos w=1.6u  l=0.45u ng=2  $ as xcp1
xcn0   tn0   fn    tn0   VSSA  sg13_lv_nmos w=0.8u  l=0.45u ng=1  $ as xcp0
xcnd   VSSA  fn    VSSA  VSSA  sg13_lv_nmos w=0.8u  l=0.45u ng=1  $ always on, centres the trim on code 32

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates from the drawn 10-bit cell until this one is drawn
cwfp   fp    VSSA  20f
cwfn   fn    VSSA  20f
cwxa   xa    VSSA  12.6f
cwxb   xb    VSSA  12.6f
cwq    q     VSSA  13.6f
cwqb   qb    VSSA  18.2f
.ends cassar12_comparator
