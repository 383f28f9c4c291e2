* ----------------------------------------------------------------------------
* driver.spice  three-level bottom-plate driver
* ----------------------------------------------------------------------------
* Three switches on one bottom plate. The SAR control drives each gate
* through a kit inverter of its own (UPN, DN and MID in the P array), so the
* driver holds no decode. PG is low to reach VRT, NG high to reach VRB, and
* SEL high to hold the plate at VCM.
.subckt cassar_driver PG NG SEL BOT VRT VCM VRB VDDA VSSA

* reference switches
* sized for the 128-unit group (0.81 pF): about 1 kOhm at ss, 1.08 V, 0 C,
* so a move settles to 1/4 LSB within 20 ns behind the 1 kOhm source
xswt   BOT    PG    VRT    VDDA sg13_lv_pmos w=4u    l=0.13u ng=2
xswb   BOT    NG    VRB    VSSA sg13_lv_nmos w=2u    l=0.13u

* VCM switch
* One NMOS returns the plate within the track phase. Near VCM its gate drive
* is only about 0.48 V at ss, 1.08 V, 0 C, so it runs near threshold there.
* The overlap with a reference switch and its channel charge put at most
* 2.1 fC a move into the VCM rail, so no break-before-make decode is needed.
xswc   BOT    SEL   VCM    VSSA sg13_lv_nmos w=1.2u  l=0.5u  $ 4x the 0.3 um first cut, which needed 1.47 us of the 1.5 us half track at slow_cold

* wire loads
* each gate net runs from the SAR control's inverter to this driver
cwpg   PG     VSSA  2f
cwng   NG     VSSA  2f
cwsel  SEL    VSSA  1f
.ends cassar_driver
