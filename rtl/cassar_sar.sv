// ----------------------------------------------------------------------------
// cassar_sar.sv  SAR control of the cassar converter
// ----------------------------------------------------------------------------
// BITS = 12 gives the variant whose three top decisions move seven equal
// segments, decoded into a thermometer code.
module cassar_sar #(
  parameter int BITS   = 10,
  parameter int GROUPS = (BITS == 12) ? 15 : 9
) (
  input  logic              CLK,
  input  logic              RST_N,
  input  logic              READY,
  input  logic              DEC,
  output logic              EN,
  output logic [GROUPS-1:0] UP,
  output logic [GROUPS-1:0] DN,
  output logic [GROUPS-1:0] UP_N,
  output logic [GROUPS-1:0] DN_N,
  output logic [GROUPS-1:0] MOVE,
  output logic [BITS-1:0]   DOUT,
  output logic              DONE
);

  localparam int SEGMENT_BITS = (BITS == 12) ? 3 : 0;
  localparam int SEGMENTS     = (1 << SEGMENT_BITS) - 1;
  localparam int BINARY       = GROUPS - SEGMENTS;

  // state k holds k stored decisions; the last state ends the conversion
  localparam int STATES = BITS + 2;
  localparam int FIN    = STATES - 1;

  // Cyclic Gray code of STATES codes: the reflected code with its middle
  // removed, so the last code is one bit away from the first.
  function automatic logic [3:0] code(input int state);
    int index;
    index = (state < STATES / 2) ? state : state + 16 - STATES;
    return 4'(index ^ (index >> 1));
  endfunction

  localparam logic [3:0] START = code(0);

  logic               armed;
  logic               run;
  logic               run_clock;
  logic               run_clear;
  logic               sequence_clear;
  logic [3:0]         position;
  logic [3:0]         flip;
  logic [BITS:1]      open;
  logic [BITS:1]      stored;
  logic [BITS:1]      decision;
  logic               fin;

  // ==========================================================================
  // Conversion start
  // ==========================================================================

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N)
      armed <= 1'b0;
    else
      armed <= 1'b1;

  // run rises with the first READY of a conversion and falls with CLK, so
  // no plate leaves VCM in the track phase or before the sequence is clear.
  // Its clock is READY gated by the cleared sequence, which changes only
  // while READY is low, so the flop sees one edge a conversion. CLK joins
  // the clear only once armed, so a reset pulse given while CLK is high
  // still reaches the flop as an edge in simulation.
  assign run_clock = READY & (position == code(0));
  assign run_clear = ~RST_N | (CLK & armed);

  always_ff @(posedge run_clock or posedge run_clear)
    if (run_clear)
      run <= 1'b0;
    else
      run <= armed;

  // ==========================================================================
  // Decision sequence
  // ==========================================================================

  // The sequence keeps its last state through the track phase, where it
  // marks the pending bit of a conversion that CLK ended, and is cleared
  // from the sampling instant until the first READY rises.
  assign sequence_clear = ~RST_N | (armed & ~CLK & ~run);

  // Each READY fall changes one bit of the Gray-coded position, so each
  // bit is a toggle flop clocked only at its own changes. Its clock is
  // READY gated by that bit's next change, which is decoded from the
  // position alone and so moves only while READY is low. run, which CLK
  // clears at any time, acts on the data instead: a READY fall after CLK
  // has risen reaches the flop and leaves it as it was.
  always_comb begin
    flip = '0;
    for (int state = 0; state < FIN; state++)
      if (position == code(state))
        flip = code(state) ^ code(state + 1);
  end

  for (genvar i = 0; i < 4; i++) begin : sequence_bit
    logic bit_clock_n;
    logic state;

    assign bit_clock_n = ~(READY & flip[i]);

    always_ff @(posedge bit_clock_n or posedge sequence_clear)
      if (sequence_clear)
        state <= START[i];
      else
        state <= state ^ run;

    assign position[i] = state;
  end

  always_comb
    for (int k = 1; k <= BITS; k++) begin
      open[k]   = position == code(k - 1);
      stored[k] = 1'b0;
      for (int state = 1; state < STATES; state++)
        if (state >= k)
          stored[k] |= position == code(state);
    end

  assign fin = run & (position == code(FIN));

  // ==========================================================================
  // Decision storage
  // ==========================================================================

  // One latch a decision, open while its decision is pending and closed by
  // the READY fall that ends it. Every READY fall changes one bit of the
  // Gray-coded position, so no other latch opens on the way, and the latch
  // output has settled to DEC before the plates that it steers are moved.
  always_latch
    for (int k = 1; k <= BITS; k++)
      if (open[k])
        decision[k] = DEC;

  // ==========================================================================
  // Bottom-plate moves
  // ==========================================================================

  logic [SEGMENTS:0] segment_moved;
  logic [SEGMENTS:0] segment_down;

  // A move that raises the P side takes the lowest-ranked segments still at
  // VCM, one that lowers it the highest-ranked, so the segments at VRT are
  // always ranks 1 to k.
  always_comb begin : segment_decoder
    int remaining;
    int pick;
    remaining     = 0;
    pick          = 0;
    segment_moved = '0;
    segment_down  = '0;
    for (int k = 1; k <= SEGMENT_BITS; k++)
      if (stored[k]) begin
        remaining = 1 << (SEGMENT_BITS - k);
        for (int rank = 1; rank <= SEGMENTS; rank++) begin
          pick = decision[k] ? SEGMENTS + 1 - rank : rank;
          if (!segment_moved[pick] && remaining > 0) begin
            segment_moved[pick] = 1'b1;
            segment_down[pick]  = decision[k];
            remaining--;
          end
        end
      end
  end

  // A decision of 1 lowers the P side. Binary group j follows decision
  // BITS - 1 - j, and the segments sit above the binary groups by rank.
  logic [GROUPS-1:0] moved;
  logic [GROUPS-1:0] down;

  always_comb
    for (int j = 0; j < GROUPS; j++)
      if (j < BINARY) begin
        moved[j] = stored[BITS - 1 - j];
        down[j]  = decision[BITS - 1 - j];
      end else begin
        moved[j] = segment_moved[j - BINARY + 1];
        down[j]  = segment_down[j - BINARY + 1];
      end

  assign UP = {GROUPS{run}} & moved & ~down;
  assign DN = {GROUPS{run}} & moved & down;

  // Each driver's switch gates come from here through one kit inverter a
  // net: UP_N and DN_N drive the inverters of UP and DN, UP and DN those of
  // UP_N and DN_N, and MOVE, high once a plate has left VCM, that of the VCM
  // switch gate. The drivers then need no decode of their own.
  assign UP_N = ~UP;
  assign DN_N = ~DN;
  assign MOVE = UP | DN;

  // ==========================================================================
  // Result and handshake
  // ==========================================================================

  // Decided bits, the pending bit at 1 and the bits after it at 0
  always_comb
    for (int k = 1; k <= BITS; k++)
      DOUT[BITS - k] = (stored[k] & decision[k]) | open[k];

  assign EN   = armed & ~CLK & ~fin;
  assign DONE = armed & (fin | CLK);

endmodule
