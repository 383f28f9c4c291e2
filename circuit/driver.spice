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
* The plate only needs VCM back within the 3 us track phase, so one narrow
* NMOS does. Its tens of kOhm keep the few tens of ps of overlap with
* a reference switch below 1 fC, so no break-before-make decode is needed.
xswc   BOT    sel   VCM    VSSA sg13_lv_nmos w=0.3u  l=0.5u

* wire loads
cwpg   pg     VSSA  1f
cwsel  sel    VSSA  1f
.ends cassar_driver
