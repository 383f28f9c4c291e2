* ----------------------------------------------------------------------------
* driver.spice  three-level bottom-plate driver
* ----------------------------------------------------------------------------
.subckt cassar_driver UP DN BOT VRT VCM VRB VDDA VSSA

* VCM select, NOR(UP, DN)
xnorp1 sel_m  UP    VDDA   VDDA sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, only the slow
xnorp2 sel    DN    sel_m  VDDA sg13_lv_pmos w=0.3u  l=0.13u  $ VCM switch hangs on sel
xnorn1 sel    UP    VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u
xnorn2 sel    DN    VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u

* VRT gate
xinvp  pg     UP    VDDA   VDDA sg13_lv_pmos w=0.6u  l=0.13u  $ 2:1 for equal edges into
xinvn  pg     UP    VSSA   VSSA sg13_lv_nmos w=0.3u  l=0.13u  $ the 4 um VRT switch gate

* reference switches
* sized for the 128-unit group (0.81 pF): about 1 kOhm at ss, 1.08 V, 0 C,
* so a move settles to 1/4 LSB within 20 ns behind the 1 kOhm source
xswt   BOT    pg    VRT    VDDA sg13_lv_pmos w=4u    l=0.13u ng=2
xswb   BOT    DN    VRB    VSSA sg13_lv_nmos w=2u    l=0.13u

* VCM switch
* One NMOS returns the plate within the track phase. Near VCM its gate drive
* is only about 0.48 V at ss, 1.08 V, 0 C, so it runs near threshold there.
* The overlap with a reference switch and its channel charge put at most
* 2.1 fC a move into the VCM rail, so no break-before-make decode is needed.
xswc   BOT    sel   VCM    VSSA sg13_lv_nmos w=1.2u  l=0.5u  $ 4x the 0.3 um first cut, which needed 1.47 us of the 1.5 us half track at slow_cold

* wire loads
cwpg   pg     VSSA  1f
cwsel  sel    VSSA  1f
.ends cassar_driver
