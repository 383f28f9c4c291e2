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
xtail  tail  CLKC  VSSA  VSSA  sg13_lv_nmos w=0.15u l=1u    ng=1  $ triode tail sets the pair current and integration time

* input pair
xinp   fp    INP   tail  VSSA  sg13_lv_nmos w=8u    l=0.5u  ng=4  $ 4 um2 for 2.8 mV pair sigma, wide for gm/I
xinn   fn    INN   tail  VSSA  sg13_lv_nmos w=8u    l=0.5u  ng=4  $ matches xinp

* integrating capacitors
xcip   fp    VSSA  cap_cmim w=2.3u l=2.3u                     $ with the bank and 16 fF of drawn wiring 65 fF a node, 7.3 ns integration at tt
xcin   fn    VSSA  cap_cmim w=2.3u l=2.3u                     $ matches xcip

* regenerative latch
xlnp   xa    xb    fp    VSSA  sg13_lv_nmos w=1u    l=0.13u ng=1  $ with xlpp resolves 0.78 mV in 10 ns at tt
xlnn   xb    xa    fn    VSSA  sg13_lv_nmos w=1u    l=0.13u ng=1  $ matches xlnp
xlpp   xa    xb    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ matched to xlnp for a central trip point
xlpn   xb    xa    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ matches xlpp

* reset
xrxa   xa    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ resets xa within the READY pulse
xrxb   xb    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ matches xrxa
xrfp   fp    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ recharges 65 fF well inside the settle delay
xrfn   fn    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ matches xrfp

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
xq1n   q     OUTN  VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ flips 18 fF of drawn latch wiring within the raw pulse at ff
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
* its lines moves fp and fn alike.
xtp5n  tp5   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp5p  tp5   TRIM5 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtn5n  tn5   tp5   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp5n
xtn5p  tn5   tp5   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp5p
xtp4n  tp4   TRIM4 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp4p  tp4   TRIM4 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtn4n  tn4   tp4   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp4n
xtn4p  tn4   tp4   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp4p
xtp3n  tp3   TRIM3 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp3p  tp3   TRIM3 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtn3n  tn3   tp3   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp3n
xtn3p  tn3   tp3   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp3p
xtp2n  tp2   TRIM2 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp2p  tp2   TRIM2 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtn2n  tn2   tp2   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp2n
xtn2p  tn2   tp2   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp2p
xtp1n  tp1   TRIM1 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp1p  tp1   TRIM1 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtn1n  tn1   tp1   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp1n
xtn1p  tn1   tp1   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp1p
xtp0n  tp0   TRIM0 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtp0p  tp0   TRIM0 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtn0n  tn0   tp0   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xtp0n
xtn0p  tn0   tp0   VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ as xtp0p

* trim bank
* Each weight is one NMOS gate on an integrating node with source and drain
* on a static control line. A low line inverts the channel, a high line
* leaves overlap and fringe, and the difference is 0.69 fF for the 0.15 um
* unit at tt. fp takes the set bits and fn the clear bits plus one fixed
* unit, so the nodes always hold 64 units between them and code 32 balances
* them. The bank is most of the integrating capacitance, so the trim adds no
* energy. The minimum-width unit switches as much as 0.16 um of a wide gate,
* so weight k is about 2^k x 0.16 um less 0.01 um, from a sweep of the
* switched charge from the supply to 0.58 of it at the three corners.
xcp5   tp5   fp    tp5   VSSA  sg13_lv_nmos w=5.12u l=0.45u ng=1  $ 32 units, balances the carry of slow_cold against fast_hot
xcp4   tp4   fp    tp4   VSSA  sg13_lv_nmos w=2.56u l=0.45u ng=1  $ 16 units
xcp3   tp3   fp    tp3   VSSA  sg13_lv_nmos w=1.28u l=0.45u ng=1  $ 8 units
xcp2   tp2   fp    tp2   VSSA  sg13_lv_nmos w=0.64u l=0.45u ng=1  $ 4 units
xcp1   tp1   fp    tp1   VSSA  sg13_lv_nmos w=0.31u l=0.45u ng=1  $ 2 units
xcp0   tp0   fp    tp0   VSSA  sg13_lv_nmos w=0.15u l=0.45u ng=1  $ unit, minimum width
xcpd   VDDA  fp    VDDA  VSSA  sg13_lv_nmos w=0.15u l=0.45u ng=1  $ never on, matches the overlap of xcnd
xcn5   tn5   fn    tn5   VSSA  sg13_lv_nmos w=5.12u l=0.45u ng=1  $ as xcp5
xcn4   tn4   fn    tn4   VSSA  sg13_lv_nmos w=2.56u l=0.45u ng=1  $ as xcp4
xcn3   tn3   fn    tn3   VSSA  sg13_lv_nmos w=1.28u l=0.45u ng=1  $ as xcp3
xcn2   tn2   fn    tn2   VSSA  sg13_lv_nmos w=0.64u l=0.45u ng=1  $ as xcp2
xcn1   tn1   fn    tn1   VSSA  sg13_lv_nmos w=0.31u l=0.45u ng=1  $ as xcp1
xcn0   tn0   fn    tn0   VSSA  sg13_lv_nmos w=0.15u l=0.45u ng=1  $ as xcp0
xcnd   VSSA  fn    VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.45u ng=1  $ always on, centres the trim on code 32
.ends cassar12_comparator
