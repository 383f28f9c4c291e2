* ----------------------------------------------------------------------------
* sampler.spice  top-plate transmission-gate samplers
* ----------------------------------------------------------------------------
.subckt cassar_sampler VINP VINN TOPP TOPN CLK VDDA VSSA

* clock buffer
* two stages so the NMOS gate follows CLK and the PMOS gate its complement
xbuf1p clkb  CLK   VDDA VDDA sg13_lv_pmos w=4u   l=0.13u ng=2  $ drives 64 um of PMOS gate
xbuf1n clkb  CLK   VSSA VSSA sg13_lv_nmos w=2u   l=0.13u ng=1  $ falling edge opens the PMOS
xbuf2p clkt  clkb  VDDA VDDA sg13_lv_pmos w=8u   l=0.13u ng=4  $ 2x stage up, sharp NMOS edge
xbuf2n clkt  clkb  VSSA VSSA sg13_lv_nmos w=4u   l=0.13u ng=2  $ sets the sampling instant

* P side switch
* Ron peaks near 0.55 V, where both devices sit near threshold; the sampler
* bench reads 2.7 kOhm there at ss, 1.08 V, 0 C, which the 72 dB SFDR allows
xswpn VINP  clkt  TOPP  VSSA sg13_lv_nmos w=16u  l=0.13u ng=8
xswpp VINP  clkb  TOPP  VDDA sg13_lv_pmos w=32u  l=0.13u ng=16

* N side switch
xswnn VINN  clkt  TOPN  VSSA sg13_lv_nmos w=16u  l=0.13u ng=8
xswnp VINN  clkb  TOPN  VDDA sg13_lv_pmos w=32u  l=0.13u ng=16

* wire loads
cwclkb clkb  VSSA 5f
cwclkt clkt  VSSA 5f
.ends cassar_sampler
