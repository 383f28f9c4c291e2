// ----------------------------------------------------------------------------
// logic_reset_tb.sv  unknown outputs of the SAR control after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

  logic       CLK   = 1'bx;
  logic       RST_N = 1'bx;
  logic       READY = 1'bx;
  logic       DEC   = 1'bx;
  logic       EN;
  logic [8:0] UP;
  logic [8:0] DN;
  logic [8:0] UP_N;
  logic [8:0] DN_N;
  logic [8:0] MOVE;
  logic [9:0] DOUT;
  logic       DONE;

  cassar_sar dut (.*);

  int unknown = 0;
  int checks  = 0;

  // Each output bit is tested alone, because Icarus reports a whole
  // concatenation as unknown in $isunknown.
  task automatic count_unknown(input string moment);
    logic [56:0] outputs;
    outputs = {MOVE, DN_N, UP_N, DONE, DOUT, DN, UP, EN};
    for (int i = 0; i < 57; i++) begin
      checks++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d %s", i, moment);
      end
    end
  endtask

  initial begin
    // inputs from unknown, reset pulse as the benches give it
    #200  CLK = 1'b1; READY = 1'b0; DEC = 1'b0; RST_N = 1'b0;
    #100  RST_N = 1'b1;
    #100  RST_N = 1'b0;
    #600  count_unknown("in reset, CLK high");
    RST_N = 1'b1;
    #100  count_unknown("after reset, CLK high");
    CLK = 1'b0;
    #100  count_unknown("after the first sampling instant");

    // reset again with CLK low
    RST_N = 1'b0;
    #100  count_unknown("in reset, CLK low");
    RST_N = 1'b1;
    #100  count_unknown("after reset, CLK low");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
