// ----------------------------------------------------------------------------
// cassar_sar12_tb.sv  segment decoder of the 12-bit SAR control
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cassar_sar12_tb;

  logic        CLK   = 1'b1;
  logic        RST_N = 1'b0;
  logic        READY = 1'b0;
  logic        DEC   = 1'b0;
  logic        EN;
  logic [14:0] UP;
  logic [14:0] DN;
  logic [14:0] UP_N;
  logic [14:0] DN_N;
  logic [14:0] MOVE;
  logic [11:0] DOUT;
  logic        DONE;

  cassar_sar #(.BITS(12)) dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // ==========================================================================
  // Reference
  // ==========================================================================

  // Segments at VRT and VRB on the P side after the first `count` decisions
  // in `bits` (bit 2 is D1): a raise takes the lowest ranks still at VCM, a
  // lowering the highest.
  task automatic expected(input logic [2:0] bits, input int count,
                          output logic [7:1] up, output logic [7:1] dn);
    int low, high;
    low  = 1;
    high = 7;
    up   = '0;
    dn   = '0;
    for (int k = 1; k <= count; k++) begin
      int size;
      size = 4 >> (k - 1);
      for (int n = 0; n < size; n++)
        if (bits[3 - k]) begin
          dn[high] = 1'b1;
          high--;
        end else begin
          up[low] = 1'b1;
          low++;
        end
    end
  endtask

  // one decision: READY high, DEC settled, READY falls
  task automatic decide(input logic value);
    #200 READY = 1'b1;
    #2   DEC   = value;
    #4   READY = 1'b0;
  endtask

  // ==========================================================================
  // Every path of D1 to D3
  // ==========================================================================

  initial begin
    logic [7:1] up, dn;
    #100 RST_N = 1'b1;
    #100 RST_N = 1'b0;
    #800 RST_N = 1'b1;

    for (int bits = 0; bits < 8; bits++) begin
      #3000 CLK = 1'b0;
      for (int k = 1; k <= 12; k++) begin
        decide(k <= 3 ? bits[3 - k] : 1'b0);
        #1;
        if (k <= 3) begin
          expected(3'(bits), k, up, dn);
          check(UP[14:8] === up && DN[14:8] === dn,
                $sformatf("D1 to D3 %03b after D%0d: segments UP %b DN %b, expected %b %b",
                          3'(bits), k, UP[14:8], DN[14:8], up, dn));
        end
      end

      // thermometer: the segments at VRT are ranks 1 to k
      check(UP[8 +: 7] + DN[8 +: 7] == 7'h7f && ((UP[14:8] + 7'd1) & UP[14:8]) == 0,
            $sformatf("D1 to D3 %03b: final segments UP %b DN %b", 3'(bits), UP[14:8], DN[14:8]));
      check(DOUT[11:9] == 3'(bits), $sformatf("D1 to D3 %03b: DOUT %b", 3'(bits), DOUT));
      decide(1'b0);
      #1 check(DONE === 1'b1 && EN === 1'b0,
               $sformatf("D1 to D3 %03b: DONE %b EN %b after the last cycle", 3'(bits), DONE, EN));
      #100 CLK = 1'b1;
      #1 check(UP === '0 && DN === '0, "plates back at VCM with CLK");
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
