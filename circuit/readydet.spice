* ----------------------------------------------------------------------------
* readydet.spice  decision detector and comparator clock with settle delay
* ----------------------------------------------------------------------------
.subckt cassar_readydet OUTP OUTN EN CLKC READY VDDA VSSA

* ----------------------------------------------------------------------------
* Decision detector
* ----------------------------------------------------------------------------

* input inverters
xipn   opb   OUTP  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, input of the exclusive NOR
xipp   opb   OUTP  VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ twice minimum for balanced edges
xinn   onb   OUTN  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xipn
xinp   onb   OUTN  VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ as xipp

* exclusive NOR
* AOI22 of OUTP.onb + opb.OUTN
xxn1   readyb OUTP n1    VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, series pair
xxn2   n1    onb   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
xxn3   readyb opb  n2    VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
xxn4   n2    OUTN  VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
xxp1   p1    OUTP  VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ twice minimum for the series pair
xxp2   p1    onb   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ as xxp1
xxp3   readyb opb  p1    VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ as xxp1
xxp4   readyb OUTN p1    VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ as xxp1

* ready hold
* The falling edge of READY is held back by about 4 ns at fast_hot, so DEC
* has settled at least 3 ns before the SAR control stores it on that edge,
* even after a slow 0.5 LSB decision. The slow node feeds a long-channel
* inverter alone, which keeps the crowbar current small.
xh1n   rd1   readyb VSSA VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
xh1p   rd1   readyb VDDA VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ twice minimum
xh2n   rds   rd1   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ fast fall clears the hold at once
xh2p   rds   rd1   VDDA  VDDA  sg13_lv_pmos w=0.15u l=8u    ng=1 $ long channel sets the hold; 2 um left DEC only 0.84 ns of setup at fast_hot
xh3n   rdn   rds   VSSA  VSSA  sg13_lv_nmos w=0.15u l=1u    ng=1 $ long channel limits crowbar on the slow edge and adds 1.5 ns of hold, for less energy than a longer xh2p
xh3p   rdn   rds   VDDA  VDDA  sg13_lv_pmos w=0.15u l=1u    ng=1 $ as xh3n
xh4n   rdd   rdn   VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
xh4p   rdd   rdn   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ twice minimum

* ready output
xrdn1  READY readyb n5   VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ drives a kit gate through its wire
xrdn2  n5    rdd   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ as xrdn1
xrdp1  READY readyb VDDA VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ as xrdn1
xrdp2  READY rdd   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ as xrdn1

* clock request, low while enabled and idle
* The request follows the held ready rdd and not readyb, so the comparator
* stays in evaluation for the hold chain's delay after READY rises. Reset
* at once let a slow decision at ff drop its raw output before the decision
* latch had flipped.
xabn1  ab    EN    n6    VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ series of two, twice minimum
xabn3  n6    rdd   VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ as xabn1
xabp1  ab    EN    VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ twice minimum
xabp3  ab    rdd   VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ as xabp1
xan    a     ab    VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
xap    a     ab    VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ twice minimum

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------

* settle delay
* The switch opens the long PMOS onto the delay node, which then charges
* slowly, and the NMOS clears the node at once, so only the rising edge of
* the clock is delayed. The switch sits at the supply side so that the
* channel charge of the long device does not jump onto the node.
xds    m     ab    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum switch, channel charge of xdl stays behind it
xdl    d     VSSA  m     VDDA  sg13_lv_pmos w=0.15u l=35u   ng=1 $ about 0.2 uA into 40 fF sets 100 ns at tt
xdn    d     ab    VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ clears the delay node within the READY pulse
xcd    d     VSSA  cap_cmim w=5u l=5u                          $ 38 fF, with xdl sets the settle delay

* trip stage
* A dynamic stage, precharged while the clock request is low, falls once the
* delay node passes the NMOS threshold; d keeps rising to the supply, so the
* pull-down finishes the fall alone. It has no keeper, because a keeper
* fights the slow ramp and costs more than the whole delay, and no feedback
* device: a weak NMOS from dd that finished the fall made the trip
* regenerative inside a few-ns time step of the slow ramp, and the converter
* decks stopped there on a too-small timestep (note "Too-small-timestep
* stops"). Leakage holds the precharge well past the longest delay. db and
* dd each carry 10 fF of MIM capacitor, so their charge lies above ngspice's
* charge tolerance and the time step follows the trip.
xrpc   db    a     VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ precharges db within the short READY pulse
xrpd   db    d     VSSA  VSSA  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ trips near the NMOS threshold of d
xr2n   dd    db    VSSA  VSSA  sg13_lv_nmos w=0.15u l=0.5u  ng=1 $ long channel limits crowbar on the slow db edge
xr2p   dd    db    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.5u  ng=1 $ as xr2n
xcdb   db    VSSA  cap_cmim w=2.6u l=2.6u                      $ 10 fF puts db's charge above ngspice's 10 fC chgtol; its 2 fF of devices and wire alone stopped the converter decks
xcdd   dd    VSSA  cap_cmim w=2.6u l=2.6u                      $ 10 fF, so the trip edge on dd is bounded by the truncation error too

* clock gate
xcbn1  cb    a     n4    VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the clock driver input
xcbn2  n4    dd    VSSA  VSSA  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ as xcbn1
xcbp1  cb    a     VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ as xcbn1
xcbp2  cb    dd    VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ as xcbn1

* clock driver
xckn   CLKC  cb    VSSA  VSSA  sg13_lv_nmos w=1u    l=0.13u ng=1 $ drives about 15 fF of comparator clock
xckp   CLKC  cb    VDDA  VDDA  sg13_lv_pmos w=2u    l=0.13u ng=1 $ twice xckn for balanced clock edges

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwready READY VSSA 1f
cwrdb  readyb VSSA 0.5f
cwrdd  rdd   VSSA  0.5f
cwab   ab    VSSA  0.5f
cwa    a     VSSA  0.5f
cwd    d     VSSA  0.5f
cwdb   db    VSSA  0.3f
cwdd   dd    VSSA  0.3f
cwcb   cb    VSSA  0.5f
cwclkc CLKC  VSSA  3f
.ends cassar_readydet
