// ----------------------------------------------------------------------------
// cassar_sar.sv  SAR control of the cassar converter
// ----------------------------------------------------------------------------
module cassar_sar (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       READY,
  input  logic       DEC,
  output logic       EN,
  output logic [8:0] UP,
  output logic [8:0] DN,
  output logic [8:0] UP_N,
  output logic [8:0] DN_N,
  output logic [8:0] MOVE,
  output logic [9:0] DOUT,
  output logic       DONE
);

  localparam logic [9:0] MIDSCALE = 10'd512;
  localparam logic [3:0] LAST     = 4'd10;

  logic       armed;
  logic       start_id;
  logic       ack_id;
  logic       clear_n;
  logic       fresh;
  logic [3:0] step;
  logic       fin;
  logic [9:0] result;

  // ==========================================================================
  // Conversion start
  // ==========================================================================

  // The start id is loaded from the acknowledged id rather than toggled, so
  // any number of conversions with no decision at all still reads as fresh.
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      armed    <= 1'b0;
      start_id <= 1'b0;
    end else begin
      armed    <= 1'b1;
      start_id <= ~ack_id;
    end

  assign fresh = start_id ^ ack_id;

  // ==========================================================================
  // Decision sequence
  // ==========================================================================

  // Cleared while CLK is high, so every plate is at VCM before the sampling
  // instant and a late READY edge in the track phase is ignored. CLK joins
  // the clear only once armed, so a reset pulse given while CLK is high still
  // reaches these flops as an edge in simulation.
  assign clear_n = RST_N & ~(CLK & armed);

  // step counts the decisions stored in this conversion
  always_ff @(negedge READY or negedge clear_n)
    if (!clear_n) begin
      step <= '0;
      fin  <= 1'b0;
    end else if (armed) begin
      if (step == LAST)
        fin  <= 1'b1;
      else
        step <= step + 4'd1;
    end

  // bottom-plate moves
  always_ff @(negedge READY or negedge clear_n)
    if (!clear_n) begin
      UP <= '0;
      DN <= '0;
    end else if (armed) begin
      for (int j = 0; j < 9; j++)
        if (int'(step) == 8 - j) begin
          DN[j] <= DEC;
          UP[j] <= ~DEC;
        end
    end

  // ==========================================================================
  // Result
  // ==========================================================================

  // Trial register: decided bits, the pending bit at 1, the rest at 0. It has
  // no CLK reset because it must hold the code through the track phase, and
  // CLK gates the write instead.
  always_ff @(negedge READY or negedge RST_N)
    if (!RST_N) begin
      result <= MIDSCALE;
      ack_id <= 1'b0;
    end else if (armed && !CLK) begin
      if (step == 4'd0) begin
        result <= {DEC, 1'b1, 8'b0};
        ack_id <= start_id;
      end else begin
        for (int i = 0; i < 9; i++) begin
          if (int'(step) == 9 - i)
            result[i] <= DEC;
          if (int'(step) == 8 - i)
            result[i] <= 1'b1;
        end
      end
    end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  // Each driver's switch gates come from here through one kit inverter a
  // net: UP_N and DN_N drive the inverters of UP and DN, UP and DN those of
  // UP_N and DN_N, and MOVE, high once a plate has left VCM, that of the VCM
  // switch gate. The drivers then need no decode of their own.
  assign UP_N = ~UP;
  assign DN_N = ~DN;
  assign MOVE = UP | DN;

  assign EN   = armed & ~CLK & ~fin;
  assign DONE = armed & (fin | CLK);
  assign DOUT = fresh ? MIDSCALE : result;

endmodule
