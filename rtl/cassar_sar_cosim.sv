// ----------------------------------------------------------------------------
// cassar_sar_cosim.sv  d_cosim wrapper of the SAR control
// ----------------------------------------------------------------------------
// vlnggen orders the ports of the top module by its own rules, so the wrapper
// has one input vector and as few output vectors as it can. Its shim shifts
// an int to reach each bit, so no vector is wider than 32 bits, and the
// driver gates take a second output vector. d_cosim connects the first node
// of each bracket list to the highest bit.
module cassar_sar_cosim (
  input  logic [3:0]  din,
  output logic [29:0] dout,
  output logic [26:0] gates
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
    .DONE  (dout[29]),
    .UP_N  (gates[8:0]),
    .DN_N  (gates[17:9]),
    .MOVE  (gates[26:18])
  );

endmodule
