* ----------------------------------------------------------------------------
* comparator.spice  StrongARM comparator with offset trim bank
* ----------------------------------------------------------------------------
.subckt cassar_comparator INP INN CLKC OUTP OUTN DEC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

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
xcip   fp    VSSA  cap_cmim w=5u l=5u                         $ 38 fF sets 7 ns integration, noise near 200 uV
xcin   fn    VSSA  cap_cmim w=5u l=5u                         $ matches xcip

* regenerative latch
xlnp   xa    xb    fp    VSSA  sg13_lv_nmos w=1u    l=0.13u ng=1  $ with xlpp resolves 0.78 mV in 10 ns at tt
xlnn   xb    xa    fn    VSSA  sg13_lv_nmos w=1u    l=0.13u ng=1  $ matches xlnp
xlpp   xa    xb    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ matched to xlnp for a central trip point
xlpn   xb    xa    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  $ matches xlpp

* reset
xrxa   xa    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ resets xa within the READY pulse
xrxb   xb    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ matches xrxa
xrfp   fp    CLKC  VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ recharges 60 fF well inside the settle delay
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
xq1n   q     OUTN  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, drives two gates
xq2n   q     qb    VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xq1p   q1    OUTN  VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ twice minimum for the series pair
xq2p   q     qb    q1    VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xq1p
xqb1n  qb    OUTP  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xq1n
xqb2n  qb    q     VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as xq2n
xqb1p  qb1   OUTP  VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xq1p
xqb2p  qb    q     qb1   VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xq2p

* decision output
xdecn  DEC   qb    VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ drives one kit gate and its wire
xdecp  DEC   qb    VDDA  VDDA  sg13_lv_pmos w=0.45u l=0.13u ng=1  $ balanced edges with xdecn

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------

* trim inputs
xckbn  clkb  CLKC  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, loads CLKC little
xckbp  clkb  CLKC  VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ drives eleven gate inputs
xtb5n  tb5   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb5p  tb5   TRIM5 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb4n  tb4   TRIM4 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb4p  tb4   TRIM4 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb3n  tb3   TRIM3 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb3p  tb3   TRIM3 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb2n  tb2   TRIM2 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb2p  tb2   TRIM2 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb1n  tb1   TRIM1 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb1p  tb1   TRIM1 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb0n  tb0   TRIM0 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static
xtb0p  tb0   TRIM0 VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static

* kick line drivers
* A kick line follows CLKC while enabled and is low otherwise. Above code 32
* the set bits of 4 to 0 are enabled, below it the clear bits and the extra
* line, so a code kicks |code - 32| units. Each line has an inverse for the
* other node.
xup4n1 up4   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xup4n2 up4   tb5   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup4n3 up4   tb4   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup4p1 up4a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xup4p2 up4b  tb5   up4a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xup4p3 up4   tb4   up4b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdp4n  dp4   up4   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdp4p  dp4   up4   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xup3n1 up3   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xup3n2 up3   tb5   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup3n3 up3   tb3   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup3p1 up3a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xup3p2 up3b  tb5   up3a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xup3p3 up3   tb3   up3b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdp3n  dp3   up3   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdp3p  dp3   up3   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xup2n1 up2   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xup2n2 up2   tb5   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup2n3 up2   tb2   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup2p1 up2a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xup2p2 up2b  tb5   up2a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xup2p3 up2   tb2   up2b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdp2n  dp2   up2   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdp2p  dp2   up2   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xup1n1 up1   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xup1n2 up1   tb5   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup1n3 up1   tb1   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup1p1 up1a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xup1p2 up1b  tb5   up1a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xup1p3 up1   tb1   up1b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdp1n  dp1   up1   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdp1p  dp1   up1   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xup0n1 up0   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xup0n2 up0   tb5   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup0n3 up0   tb0   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xup0p1 up0a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xup0p2 up0b  tb5   up0a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xup0p3 up0   tb0   up0b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdp0n  dp0   up0   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdp0p  dp0   up0   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xun4n1 un4   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xun4n2 un4   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun4n3 un4   TRIM4 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun4p1 un4a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xun4p2 un4b  TRIM5 un4a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xun4p3 un4   TRIM4 un4b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdn4n  dn4   un4   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdn4p  dn4   un4   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xun3n1 un3   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xun3n2 un3   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun3n3 un3   TRIM3 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun3p1 un3a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xun3p2 un3b  TRIM5 un3a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xun3p3 un3   TRIM3 un3b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdn3n  dn3   un3   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdn3p  dn3   un3   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xun2n1 un2   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xun2n2 un2   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun2n3 un2   TRIM2 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun2p1 un2a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xun2p2 un2b  TRIM5 un2a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xun2p3 un2   TRIM2 un2b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdn2n  dn2   un2   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdn2p  dn2   un2   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xun1n1 un1   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xun1n2 un1   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun1n3 un1   TRIM1 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun1p1 un1a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xun1p2 un1b  TRIM5 un1a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xun1p3 un1   TRIM1 un1b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdn1n  dn1   un1   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdn1p  dn1   un1   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xun0n1 un0   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xun0n2 un0   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun0n3 un0   TRIM0 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xun0p1 un0a  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xun0p2 un0b  TRIM5 un0a  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xun0p3 un0   TRIM0 un0b  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdn0n  dn0   un0   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdn0p  dn0   un0   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level
xunxn1 unx   clkb  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, pull-down is parallel
xunxn2 unx   TRIM5 VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xunxn3 unx   VSSA  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
xunxp1 unxa  clkb  VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ three in series still lift 16 units early in integration
xunxp2 unxb  TRIM5 unxa  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xunxp3 unx   VSSA  unxb  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ as p1
xdnxn  dnx   unx   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pulls 16 units down early in integration
xdnxp  dnx   unx   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ restores the idle high level

* trim bank
* Each unit is an NMOS gate on an integrating node with source and drain on
* a kick line. A rising line expels the channel charge into the node and a
* falling one draws it, so the enabled side is lifted and the other lowered
* at the start of evaluation. Splitting the kick keeps fp and fn below the
* level where their reset PMOS conducts backwards.
xcup4  up4   fp    up4   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=16  $ unit sets 0.65 mV a code at tt
xcup3  up3   fp    up3   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=8   $ binary weight
xcup2  up2   fp    up2   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=4   $ binary weight
xcup1  up1   fp    up1   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=2   $ binary weight
xcup0  up0   fp    up0   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ binary weight
xcupd  VSSA  fp    VSSA  VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ matches the extra unit of fn
xcdp4  dn4   fp    dn4   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=16  $ lowers fp below code 32
xcdp3  dn3   fp    dn3   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=8   $ lowers fp below code 32
xcdp2  dn2   fp    dn2   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=4   $ lowers fp below code 32
xcdp1  dn1   fp    dn1   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=2   $ lowers fp below code 32
xcdp0  dn0   fp    dn0   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ lowers fp below code 32
xcdpx  dnx   fp    dnx   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ extra unit below code 32
xcun4  un4   fn    un4   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=16  $ lifts fn below code 32
xcun3  un3   fn    un3   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=8   $ lifts fn below code 32
xcun2  un2   fn    un2   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=4   $ lifts fn below code 32
xcun1  un1   fn    un1   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=2   $ lifts fn below code 32
xcun0  un0   fn    un0   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ lifts fn below code 32
xcunx  unx   fn    unx   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ extra unit below code 32
xcdn4  dp4   fn    dp4   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=16  $ lowers fn above code 32
xcdn3  dp3   fn    dp3   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=8   $ lowers fn above code 32
xcdn2  dp2   fn    dp2   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=4   $ lowers fn above code 32
xcdn1  dp1   fn    dp1   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=2   $ lowers fn above code 32
xcdn0  dp0   fn    dp0   VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ lowers fn above code 32
xcdnd  VDDA  fn    VDDA  VSSA  sg13_lv_nmos w=0.23u l=0.13u m=1   $ matches the extra unit of fp

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwtail tail  VSSA  1f
cwfp   fp    VSSA  2f
cwfn   fn    VSSA  2f
cwxa   xa    VSSA  1.5f
cwxb   xb    VSSA  1.5f
cwoutp OUTP  VSSA  1f
cwoutn OUTN  VSSA  1f
cwq    q     VSSA  0.5f
cwqb   qb    VSSA  0.5f
cwdec  DEC   VSSA  2f
cwclkb clkb  VSSA  2f
cwup4  up4   VSSA  0.5f
cwdp4  dp4   VSSA  0.5f
cwun4  un4   VSSA  0.5f
cwdn4  dn4   VSSA  0.5f
cwup3  up3   VSSA  0.5f
cwdp3  dp3   VSSA  0.5f
cwun3  un3   VSSA  0.5f
cwdn3  dn3   VSSA  0.5f
cwup2  up2   VSSA  0.5f
cwdp2  dp2   VSSA  0.5f
cwun2  un2   VSSA  0.5f
cwdn2  dn2   VSSA  0.5f
cwup1  up1   VSSA  0.5f
cwdp1  dp1   VSSA  0.5f
cwun1  un1   VSSA  0.5f
cwdn1  dn1   VSSA  0.5f
cwup0  up0   VSSA  0.5f
cwdp0  dp0   VSSA  0.5f
cwun0  un0   VSSA  0.5f
cwdn0  dn0   VSSA  0.5f
cwunx  unx   VSSA  0.3f
cwdnx  dnx   VSSA  0.3f
.ends cassar_comparator
