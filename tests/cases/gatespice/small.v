// small routed netlist for tests/test_gatespice.py
module cassar_sar (CLK,
    DEC,
    DONE,
    READY,
    RST_N,
    DOUT);
 input CLK;
 input DEC;
 output DONE;
 input READY;
 input RST_N;
 output [1:0] DOUT;

 wire net1;
 wire net2;
 wire tie;
 wire \step[0] ;

 sg13g2_buf_1 input1 (.A(CLK),
    .X(net1));
 sg13g2_dfrbpq_1 \step[0]$_DFF_NN0_  (.RESET_B(RST_N),
    .D(DEC),
    .Q(\step[0] ),
    .CLK(net1));
 sg13g2_dfrbp_1 done_reg (.CLK(READY),
    .D(tie),
    .Q(net2),
    .Q_N(),
    .RESET_B(RST_N));
 sg13g2_tiehi tie_cell (.L_HI(tie));
 sg13g2_inv_1 output2 (.A(net2),
    .Y(DONE));
 sg13g2_buf_1 output3 (.A(\step[0] ),
    .X(DOUT[0]));
 sg13g2_fill_2 FILLER_0_0 ();
 assign DOUT[1] = \step[0] ;
endmodule
