// ----------------------------------------------------------------------------
// power_tb.sv  routed SAR control replaying the power deck's inputs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module power_tb;

  logic CLK, RST_N, READY, DEC;
  logic finished = 1'b0;

  wire       gate_en,   rtl_en;
  wire       gate_done, rtl_done;
  wire [8:0] gate_up,   rtl_up;
  wire [8:0] gate_dn,   rtl_dn;
  wire [8:0] gate_up_n, rtl_up_n;
  wire [8:0] gate_dn_n, rtl_dn_n;
  wire [8:0] gate_move, rtl_move;
  wire [9:0] gate_dout, rtl_dout;

  // ==========================================================================
  // Routed netlist and RTL side by side
  // ==========================================================================

  cassar_sar_routed routed (
    .CLK(CLK), .RST_N(RST_N), .READY(READY), .DEC(DEC),
    .EN(gate_en), .UP(gate_up), .DN(gate_dn), .UP_N(gate_up_n), .DN_N(gate_dn_n),
    .MOVE(gate_move), .DOUT(gate_dout), .DONE(gate_done));

  cassar_sar rtl (
    .CLK(CLK), .RST_N(RST_N), .READY(READY), .DEC(DEC),
    .EN(rtl_en), .UP(rtl_up), .DN(rtl_dn), .UP_N(rtl_up_n), .DN_N(rtl_dn_n),
    .MOVE(rtl_move), .DOUT(rtl_dout), .DONE(rtl_done));

  // ==========================================================================
  // Recorded inputs
  // ==========================================================================

  `include "stimulus.svh"

  // ==========================================================================
  // Activity window
  // ==========================================================================

  // The window is that of the power deck's own integrals
  initial begin
    #(`WINDOW_START);
    $dumpfile("activity.vcd");
    $dumpvars(0, routed);
    #(`WINDOW_STOP - `WINDOW_START);
    $dumpoff;
  end

  // ==========================================================================
  // Agreement with the RTL
  // ==========================================================================

  // Both are zero-delay models, so they are compared 1 ns after every input
  // edge, once the reset has been released.
  int checks     = 0;
  int mismatches = 0;
  int edges      = 0;

  always @(CLK or RST_N or READY or DEC) begin
    edges++;
    #1;
    if (RST_N === 1'b1) begin
      checks++;
      if ({gate_en, gate_done, gate_up, gate_dn, gate_up_n, gate_dn_n, gate_move, gate_dout}
          !== {rtl_en, rtl_done, rtl_up, rtl_dn, rtl_up_n, rtl_dn_n, rtl_move, rtl_dout}) begin
        mismatches++;
        if (mismatches <= 5)
          $display("mismatch at %0.3f ns: routed %b %b %h %h, RTL %b %b %h %h", $realtime,
                   gate_en, gate_done, gate_move, gate_dout, rtl_en, rtl_done, rtl_move, rtl_dout);
      end
    end
  end

  initial begin
    wait (finished);
    #2;
    $display("input_edges = %0d", edges);
    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
