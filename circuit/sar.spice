* ----------------------------------------------------------------------------
* sar.spice  SAR control through d_cosim with kit cells
* ----------------------------------------------------------------------------
.subckt cassar_sar CLK RST_N READY DEC EN
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0
+ MID8 MID7 MID6 MID5 MID4 MID3 MID2 MID1 MID0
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
* d_cosim ties the first node of a list to the top bit of the first vector:
* din[3] down, then dout[29] down to dout[0] and gates[26] down to gates[0]
asar  [dec_d ready_d rstn_d clk_d]
+     [done_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+       dout1_d dout0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+       up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d en_d
+       move8_d move7_d move6_d move5_d move4_d move3_d move2_d move1_d move0_d
+       dnn8_d dnn7_d dnn6_d dnn5_d dnn4_d dnn3_d dnn2_d dnn1_d dnn0_d
+       upn8_d upn7_d upn6_d upn5_d upn4_d upn3_d upn2_d upn1_d upn0_d] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/cassar_sar_cosim.so"
+     delay=2n

* output bridges
aout  [done_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+       dout1_d dout0_d en_d
+       up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d
+       upn8_d upn7_d upn6_d upn5_d upn4_d upn3_d upn2_d upn1_d upn0_d
+       dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+       dnn8_d dnn7_d dnn6_d dnn5_d dnn4_d dnn3_d dnn2_d dnn1_d dnn0_d
+       move8_d move7_d move6_d move5_d move4_d move3_d move2_d move1_d move0_d]
+     [DONE DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2
+       DOUT1 DOUT0 en_a
+       up8_a up7_a up6_a up5_a up4_a up3_a up2_a up1_a up0_a
+       upn8_a upn7_a upn6_a upn5_a upn4_a upn3_a upn2_a upn1_a upn0_a
+       dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a
+       dnn8_a dnn7_a dnn6_a dnn5_a dnn4_a dnn3_a dnn2_a dnn1_a dnn0_a
+       move8_a move7_a move6_a move5_a move4_a move3_a move2_a move1_a move0_a] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+     t_rise=2n t_fall=2n

* output cells
* DOUT and DONE leave the macro for the host's logic and reach no analog
* block, so they are driven by the bridge itself. EN has a buffer. Every
* driver switch gate has one kit inverter, so each net is the complement of
* the vector whose bridge feeds it: UP from UP_N, UP_N from UP, and so on,
* and the VCM gate MID from MOVE. The smallest inverter serves: each net
* loads it with one or two switch gates and their wire, a few fF, against
* the 2 ns edges of the bridges. At bit 0 the N side has no driver, so UP0
* and DNN0 drive nothing.
xen_out    EN       en_a     VDDD VSSD sg13g2_buf_2
xup8_out   UP8      upn8_a   VDDD VSSD sg13g2_inv_1
xup7_out   UP7      upn7_a   VDDD VSSD sg13g2_inv_1
xup6_out   UP6      upn6_a   VDDD VSSD sg13g2_inv_1
xup5_out   UP5      upn5_a   VDDD VSSD sg13g2_inv_1
xup4_out   UP4      upn4_a   VDDD VSSD sg13g2_inv_1
xup3_out   UP3      upn3_a   VDDD VSSD sg13g2_inv_1
xup2_out   UP2      upn2_a   VDDD VSSD sg13g2_inv_1
xup1_out   UP1      upn1_a   VDDD VSSD sg13g2_inv_1
xup0_out   UP0      upn0_a   VDDD VSSD sg13g2_inv_1
xupn8_out  UPN8     up8_a    VDDD VSSD sg13g2_inv_1
xupn7_out  UPN7     up7_a    VDDD VSSD sg13g2_inv_1
xupn6_out  UPN6     up6_a    VDDD VSSD sg13g2_inv_1
xupn5_out  UPN5     up5_a    VDDD VSSD sg13g2_inv_1
xupn4_out  UPN4     up4_a    VDDD VSSD sg13g2_inv_1
xupn3_out  UPN3     up3_a    VDDD VSSD sg13g2_inv_1
xupn2_out  UPN2     up2_a    VDDD VSSD sg13g2_inv_1
xupn1_out  UPN1     up1_a    VDDD VSSD sg13g2_inv_1
xupn0_out  UPN0     up0_a    VDDD VSSD sg13g2_inv_1
xdn8_out   DN8      dnn8_a   VDDD VSSD sg13g2_inv_1
xdn7_out   DN7      dnn7_a   VDDD VSSD sg13g2_inv_1
xdn6_out   DN6      dnn6_a   VDDD VSSD sg13g2_inv_1
xdn5_out   DN5      dnn5_a   VDDD VSSD sg13g2_inv_1
xdn4_out   DN4      dnn4_a   VDDD VSSD sg13g2_inv_1
xdn3_out   DN3      dnn3_a   VDDD VSSD sg13g2_inv_1
xdn2_out   DN2      dnn2_a   VDDD VSSD sg13g2_inv_1
xdn1_out   DN1      dnn1_a   VDDD VSSD sg13g2_inv_1
xdn0_out   DN0      dnn0_a   VDDD VSSD sg13g2_inv_1
xdnn8_out  DNN8     dn8_a    VDDD VSSD sg13g2_inv_1
xdnn7_out  DNN7     dn7_a    VDDD VSSD sg13g2_inv_1
xdnn6_out  DNN6     dn6_a    VDDD VSSD sg13g2_inv_1
xdnn5_out  DNN5     dn5_a    VDDD VSSD sg13g2_inv_1
xdnn4_out  DNN4     dn4_a    VDDD VSSD sg13g2_inv_1
xdnn3_out  DNN3     dn3_a    VDDD VSSD sg13g2_inv_1
xdnn2_out  DNN2     dn2_a    VDDD VSSD sg13g2_inv_1
xdnn1_out  DNN1     dn1_a    VDDD VSSD sg13g2_inv_1
xdnn0_out  DNN0     dn0_a    VDDD VSSD sg13g2_inv_1
xmid8_out  MID8     move8_a  VDDD VSSD sg13g2_inv_1
xmid7_out  MID7     move7_a  VDDD VSSD sg13g2_inv_1
xmid6_out  MID6     move6_a  VDDD VSSD sg13g2_inv_1
xmid5_out  MID5     move5_a  VDDD VSSD sg13g2_inv_1
xmid4_out  MID4     move4_a  VDDD VSSD sg13g2_inv_1
xmid3_out  MID3     move3_a  VDDD VSSD sg13g2_inv_1
xmid2_out  MID2     move2_a  VDDD VSSD sg13g2_inv_1
xmid1_out  MID1     move1_a  VDDD VSSD sg13g2_inv_1
xmid0_out  MID0     move0_a  VDDD VSSD sg13g2_inv_1
.ends cassar_sar
