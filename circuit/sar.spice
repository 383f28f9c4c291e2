* ----------------------------------------------------------------------------
* sar.spice  SAR control through d_cosim with kit buffers
* ----------------------------------------------------------------------------
.subckt cassar_sar CLK RST_N READY DEC EN
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDDD VSSD

* input buffers
xclk_in    clk_b    CLK      VDDD VSSD sg13g2_buf_1
xrstn_in   rstn_b   RST_N    VDDD VSSD sg13g2_buf_1
xready_in  ready_b  READY    VDDD VSSD sg13g2_buf_1
xdec_in    dec_b    DEC      VDDD VSSD sg13g2_buf_1

* input bridges
* the threshold sits at VDDD/2 with no unknown band between in_low and in_high
ain   [clk_b rstn_b ready_b dec_b]
+     [clk_d rstn_d ready_d dec_d] sar_in
.model sar_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+     rise_delay=2n fall_delay=2n

* logic
* d_cosim ties the first node of a list to the top bit of the vector, so the
* lists run from din[3] and dout[29] down
asar  [dec_d ready_d rstn_d clk_d]
+     [done_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+       dout1_d dout0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+       up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d en_d] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/cassar_sar_cosim.so"
+     delay=2n

* output bridges
aout  [done_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+       dout1_d dout0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+       up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d en_d]
+     [DONE DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2
+       DOUT1 DOUT0 dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a
+       up8_a up7_a up6_a up5_a up4_a up3_a up2_a up1_a up0_a en_a] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+     t_rise=2n t_fall=2n

* output buffers
* DOUT and DONE leave the macro for the host's logic and reach no analog
* block, so they are driven by the bridge itself.
xdn8_out   DN8      dn8_a    VDDD VSSD sg13g2_buf_2
xdn7_out   DN7      dn7_a    VDDD VSSD sg13g2_buf_2
xdn6_out   DN6      dn6_a    VDDD VSSD sg13g2_buf_2
xdn5_out   DN5      dn5_a    VDDD VSSD sg13g2_buf_2
xdn4_out   DN4      dn4_a    VDDD VSSD sg13g2_buf_2
xdn3_out   DN3      dn3_a    VDDD VSSD sg13g2_buf_2
xdn2_out   DN2      dn2_a    VDDD VSSD sg13g2_buf_2
xdn1_out   DN1      dn1_a    VDDD VSSD sg13g2_buf_2
xdn0_out   DN0      dn0_a    VDDD VSSD sg13g2_buf_2
xup8_out   UP8      up8_a    VDDD VSSD sg13g2_buf_2
xup7_out   UP7      up7_a    VDDD VSSD sg13g2_buf_2
xup6_out   UP6      up6_a    VDDD VSSD sg13g2_buf_2
xup5_out   UP5      up5_a    VDDD VSSD sg13g2_buf_2
xup4_out   UP4      up4_a    VDDD VSSD sg13g2_buf_2
xup3_out   UP3      up3_a    VDDD VSSD sg13g2_buf_2
xup2_out   UP2      up2_a    VDDD VSSD sg13g2_buf_2
xup1_out   UP1      up1_a    VDDD VSSD sg13g2_buf_2
xup0_out   UP0      up0_a    VDDD VSSD sg13g2_buf_2
xen_out    EN       en_a     VDDD VSSD sg13g2_buf_2
.ends cassar_sar
