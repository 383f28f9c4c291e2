* ----------------------------------------------------------------------------
* sampler12.spice  bootstrapped top-plate samplers of the 12-bit array
* ----------------------------------------------------------------------------
.subckt cassar12_sampler VINP VINN TOPP TOPN CLK VDDA VSSA

* ----------------------------------------------------------------------------
* clock buffer
* ----------------------------------------------------------------------------

* clkb kicks the gate latches, so its rising edge sets the sampling instant
xbuf1p clkb   CLK    VDDA VDDA sg13_lv_pmos w=4u   l=0.13u ng=2  $ 120 fF of kick capacitors, 0.4 ns edge at tt
xbuf1n clkb   CLK    VSSA VSSA sg13_lv_nmos w=2u   l=0.13u ng=1  $ half xbuf1p for equal edges
xbuf2p clkt   clkb   VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives only the delay stage
xbuf2n clkt   clkb   VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  $ half xbuf2p

* delayed clock of the discharge switches
* The bottom plates of the bootstrap capacitors must stay on the inputs until
* the switch gates have fallen below threshold, so this stage is slow on
* purpose. A capacitor gives the delay rather than a longer channel, whose
* Miller kick from clkt drove clkbd 0.1 V beyond the rails.
xbuf3p clkbd  clkt   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u  ng=1  $ weak into 40 fF, clkbd 0.6 to 1.4 ns after clkb
xbuf3n clkbd  clkt   VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1  $ half xbuf3p
xcdel  clkbd  VSSA   cap_cmim w=5.1u l=5.1u                        $ 40 fF

* ----------------------------------------------------------------------------
* P side
* ----------------------------------------------------------------------------

* switch
* The bulk is an isolated p-well on B, the bottom plate of the bootstrap
* capacitor, which is the input in track and VSSA in hold. Gate to bulk
* then never exceeds the capacitor's voltage, and the threshold does not
* move with the input. The top plate takes the drain, the inner diffusions
* of an even finger count.
xswp   TOPP   gp     VINP bp   sg13_lv_nmos w=16u  l=0.13u ng=8  $ 50 to 70 Ohm, flat over the input range
xisop  bp     VDDA   VSSA      isolbox      w=10u  l=8u          $ p-well of xswp, xinp, xgnp and xk1p

* bootstrap capacitor, T on the MIM top plate
* The bottom plate carries the larger parasitic and sits on the driven node.
xcbp   tp     bp     cap_cmim w=18u l=18u                          $ 0.49 pF, 7x the gate and T load, Vgs 0.96 V at slow_cold

* recharge to VDDA in hold, off in track since its gate then follows T
xchp   tp     gp     VDDA tp   sg13_lv_pmos w=1u   l=0.3u  ng=1  $ long channel against leakage from T in track

* gate latch on the floating supply between T and B
* Every device of the latch sits in a well on T or B, so outside the clock
* edges none of its terminal pairs sees more than the capacitor's voltage.
xgpp   gp     xp     tp   tp   sg13_lv_pmos w=2u   l=0.13u ng=1  $ gate within 10 % of T 2.5 ns into track
xgnp   gp     xp     bp   bp   sg13_lv_nmos w=4u   l=0.13u ng=2  $ pulls the gate onto B at the sampling instant
xk1p   xp     gp     bp   bp   sg13_lv_nmos w=0.15u l=1u   ng=1  $ weak keepers, which the kick overrides
xk2p   xp     gp     tp   tp   sg13_lv_pmos w=0.15u l=1u   ng=1  $ as xk1p; 0.3/0.5 um keepers held the latch against the kick

* kick from clkb flips the latch at either edge
* The second capacitor carries X with T when B moves, which the weak keepers
* cannot follow.
xcxp   xp     clkb   cap_cmim w=6.2u l=6.2u                        $ 59 fF against about 35 fF on X
xcbxp  xp     tp     cap_cmim w=3.6u l=3.6u                        $ 20 fF

* input and discharge switches of B
* The input switch shares the bootstrapped gate, so it opens with the main
* switch and its resistance does not move with the input.
xinp   bp     gp     VINP bp   sg13_lv_nmos w=1u   l=0.13u ng=1  $ fast; slowed with xdisp it eased the latch but cost SFDR at fast_hot, so xcbxp does that
xdisp  bp     clkbd  VSSA VSSA sg13_lv_nmos w=1u   l=0.13u ng=1  $ fast, a slow discharge left the switch leaking at 70 C

* ----------------------------------------------------------------------------
* N side
* ----------------------------------------------------------------------------

xswn   TOPN   gn     VINN bn   sg13_lv_nmos w=16u  l=0.13u ng=8  $ as xswp
xison  bn     VDDA   VSSA      isolbox      w=10u  l=8u
xcbn   tn     bn     cap_cmim w=18u l=18u
xchn   tn     gn     VDDA tn   sg13_lv_pmos w=1u   l=0.3u  ng=1
xgpn   gn     xn     tn   tn   sg13_lv_pmos w=2u   l=0.13u ng=1
xgnn   gn     xn     bn   bn   sg13_lv_nmos w=4u   l=0.13u ng=2
xk1n   xn     gn     bn   bn   sg13_lv_nmos w=0.15u l=1u   ng=1
xk2n   xn     gn     tn   tn   sg13_lv_pmos w=0.15u l=1u   ng=1
xcxn   xn     clkb   cap_cmim w=6.2u l=6.2u
xcbxn  xn     tn     cap_cmim w=3.6u l=3.6u
xinn   bn     gn     VINN bn   sg13_lv_nmos w=1u   l=0.13u ng=1
xdisn  bn     clkbd  VSSA VSSA sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cwclkb  clkb   VSSA 5f
cwclkt  clkt   VSSA 2f
cwclkbd clkbd  VSSA 3f
cwgp    gp     VSSA 3f
cwgn    gn     VSSA 3f
cwtp    tp     VSSA 2f
cwtn    tn     VSSA 2f
.ends cassar12_sampler
