* ----------------------------------------------------------------------------
* sampler12.spice  top-plate samplers of the 12-bit array
* ----------------------------------------------------------------------------
.subckt cassar12_sampler VINP VINN TOPP TOPN CLK VDDA VSSA

* clock buffer
* two stages so the NMOS gate follows CLK and the PMOS gate its complement
xbuf1p clkb  CLK   VDDA VDDA sg13_lv_pmos w=4u   l=0.13u ng=2  $ drives 32 um of PMOS gate
xbuf1n clkb  CLK   VSSA VSSA sg13_lv_nmos w=2u   l=0.13u ng=1  $ falling edge opens the PMOS
xbuf2p clkt  clkb  VDDA VDDA sg13_lv_pmos w=8u   l=0.13u ng=4  $ 2x stage up, sharp NMOS edge
xbuf2n clkt  clkb  VSSA VSSA sg13_lv_nmos w=4u   l=0.13u ng=2  $ sets the sampling instant

* P side switch
* Ron peaks near 0.55 V, where both devices sit near threshold. The sampler
* bench reads 5.4 kOhm there at ss, 1.08 V, 0 C and an SFDR of 71.8 dB.
* The top plate takes the drain, which with an even finger count is the
* inner diffusions and so the smaller junction.
xswpn TOPP  clkt  VINP  VSSA sg13_lv_nmos w=8u   l=0.13u ng=4   $ half the first cut's width, halves the top-plate junctions and channel charge
xswpp TOPP  clkb  VINP  VDDA sg13_lv_pmos w=16u  l=0.13u ng=8   $ as xswpn; the first cut's 2:1 ratio kept

* N side switch
xswnn TOPN  clkt  VINN  VSSA sg13_lv_nmos w=8u   l=0.13u ng=4   $ as xswpn
xswnp TOPN  clkb  VINN  VDDA sg13_lv_pmos w=16u  l=0.13u ng=8   $ as xswpp

* wire loads
cwclkb clkb  VSSA 5f
cwclkt clkt  VSSA 5f
.ends cassar12_sampler
