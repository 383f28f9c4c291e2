// ----------------------------------------------------------------------------
// cassar_sar_cosim.sv  d_cosim wrapper of the SAR control
// ----------------------------------------------------------------------------
// vlnggen orders the ports of the top module by its own rules, so the wrapper
// has exactly one input and one output vector. d_cosim connects the first
// node of each bracket list to the highest bit.
module cassar_sar_cosim (
  input  logic [3:0]  din,
  output logic [29:0] dout
);

  cassar_sar sar (
    .CLK   (din[0]),
    .RST_N (din[1]),
    .READY (din[2]),
    .DEC   (din[3]),
    .EN    (dout[0]),
    .UP    (dout[9:1]),
    .DN    (dout[18:10]),
    .DOUT  (dout[28:19]),
    .DONE  (dout[29])
  );

endmodule
