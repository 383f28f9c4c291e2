// ----------------------------------------------------------------------------
// cassar_sar12_cosim.sv  d_cosim wrapper of the 12-bit SAR control
// ----------------------------------------------------------------------------
// As the 10-bit wrapper, with four output vectors of at most 32 bits.
// vlnggen lists the vectors of 16 bits or less before the wider ones, so
// they are declared in that order: dout, moves, gates, steer.
module cassar_sar12_cosim (
  input  logic [3:0]  din,
  output logic [13:0] dout,
  output logic [14:0] moves,
  output logic [29:0] gates,
  output logic [29:0] steer
);

  cassar_sar #(.BITS(12)) sar (
    .CLK   (din[0]),
    .RST_N (din[1]),
    .READY (din[2]),
    .DEC   (din[3]),
    .EN    (dout[0]),
    .DOUT  (dout[12:1]),
    .DONE  (dout[13]),
    .UP_N  (gates[14:0]),
    .DN_N  (gates[29:15]),
    .MOVE  (moves),
    .UP    (steer[14:0]),
    .DN    (steer[29:15])
  );

endmodule
