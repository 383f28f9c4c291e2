// ----------------------------------------------------------------------------
// cassar_sar_tb.sv  Icarus testbench of the SAR control
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cassar_sar_tb;

  localparam real PERIOD = 10000.0;
  localparam real TRACK  = 3000.0;
  localparam real SETTLE = 300.0;
  localparam real SEPARATION = 10.0;

  logic       CLK   = 1'b0;
  logic       RST_N = 1'b0;
  logic       READY = 1'b0;
  logic       DEC   = 1'b0;
  logic       EN;
  logic [8:0] UP;
  logic [8:0] DN;
  logic [8:0] UP_N;
  logic [8:0] DN_N;
  logic [8:0] MOVE;
  logic [9:0] DOUT;
  logic       DONE;

  cassar_sar dut (.*);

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
  // Comparator model
  // ==========================================================================

  // Each decision sees the input x (in LSB) less the level set by the moves.
  // hang_at stops READY at that decision (11 is the extra cycle, 0 never);
  // with late set, the hung decision completes 20 ns into the track phase.
  real x       = 0.0;
  int  hang_at = 0;
  bit  late    = 1'b0;
  real clk_rise;

  function automatic real level(input logic [8:0] up, input logic [8:0] dn);
    real sum = 0.0;
    for (int j = 0; j < 9; j++) begin
      real weight = (j == 0) ? 1.0 : real'(1 << j);
      if (dn[j]) sum += weight;
      if (up[j]) sum -= weight;
    end
    return sum;
  endfunction

  initial forever begin
    int decision;
    @(posedge EN);
    decision = 0;
    while (EN) begin
      #(SETTLE);
      if (!EN) break;
      decision++;
      if (decision == hang_at) begin
        if (late) begin
          #(clk_rise - $realtime + 20.0);
          READY = 1'b1;
          #5 DEC = (x - level(UP, DN)) > 0.0;
          #25 READY = 1'b0;
        end
        wait (!EN);
        break;
      end
      // DEC follows 5 ns after READY rises, so a capture on the rising edge
      // reads the previous decision
      READY = 1'b1;
      #5 DEC = (x - level(UP, DN)) > 0.0;
      #25 READY = 1'b0;
    end
  end

  // ==========================================================================
  // Reference
  // ==========================================================================

  function automatic int ideal(input real value);
    int code = $rtoi($ceil(value)) + 511;
    return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
  endfunction

  // level seen by decision k for input value, with ideal earlier decisions
  function automatic real level_before(input real value, input int k);
    real sum = 0.0;
    for (int i = 1; i < k; i++) begin
      real weight = (i == 9) ? 1.0 : real'(1 << (9 - i));
      if (value - sum > 0.0) sum += weight;
      else sum -= weight;
    end
    return sum;
  endfunction

  // ==========================================================================
  // Output monitors
  // ==========================================================================

  real dout_change = 0.0;
  real done_rise   = 0.0;
  real clk_fall    = 0.0;

  always @(DOUT) begin
    dout_change = $realtime;
    if (DONE === 1'b1 && $realtime != clk_fall) begin
      failed++;
      $display("FAIL DOUT moved at %0.1f ns while DONE was high", $realtime);
    end
  end

  always @(posedge DONE) begin
    done_rise = $realtime;
    check($realtime - dout_change >= SEPARATION,
          $sformatf("DONE at %0.1f ns only %0.1f ns after DOUT", $realtime,
                    $realtime - dout_change));
  end

  always @(negedge DONE) if ($realtime > 1000.0)
    check($realtime == clk_fall,
          $sformatf("DONE fell at %0.1f ns, not at the sampling instant",
                    $realtime));

  always @(posedge CLK) if ($realtime > 1000.0) begin
    #1;
    check(UP === 9'b0 && DN === 9'b0 && EN === 1'b0,
          $sformatf("plates or EN active after CLK rose at %0.1f ns", $realtime));
  end

  always @(EN, UP, DN, DOUT, DONE)
    if ($realtime > 200.0 && (^{EN, UP, DN, DOUT, DONE} === 1'bx)) begin
      failed++;
      $display("FAIL unknown output at %0.1f ns: %b", $realtime, {EN, UP, DN, DOUT, DONE});
    end

  // The driver gate outputs follow UP and DN in the same time step
  always @(UP, DN, UP_N, DN_N, MOVE)
    if ($realtime > 200.0) begin
      #0;
      if (UP_N !== ~UP || DN_N !== ~DN || MOVE !== (UP | DN)) begin
        failed++;
        $display("FAIL driver gates at %0.1f ns: UP %b DN %b UP_N %b DN_N %b MOVE %b",
                 $realtime, UP, DN, UP_N, DN_N, MOVE);
      end
    end

  // ==========================================================================
  // Conversions
  // ==========================================================================

  // One conversion: sampling instant, 7 us of conversion, 3 us of tracking.
  // The code is read at the end of the track phase and compared with the
  // ideal one, within tolerance LSB.
  task automatic convert(input real value, input int hang, input bit hang_late,
                         input int tolerance);
    int  want;
    real rise;
    x       = value;
    hang_at = hang;
    late    = hang_late;
    clk_fall = $realtime;
    clk_rise = $realtime + PERIOD - TRACK;
    CLK = 1'b0;
    #(PERIOD - TRACK);
    CLK = 1'b1;
    rise = $realtime;
    #1;
    want = ideal(value);
    if (hang == 0)
      check(DONE === 1'b1 && done_rise < rise - SEPARATION,
            $sformatf("x %0.2f: DONE not raised before CLK", value));
    else
      check(DONE === 1'b1 && done_rise == rise,
            $sformatf("x %0.2f hang %0d: DONE not raised with CLK", value, hang));
    #(TRACK - 2);
    check(DONE === 1'b1 && (int'(DOUT) - want <= tolerance)
          && (want - int'(DOUT) <= tolerance),
          $sformatf("x %0.2f hang %0d late %0d: DOUT %0d, ideal %0d",
                    value, hang, hang_late, DOUT, want));
    #1;
  endtask

  int  seed = 7;
  real base;
  real epsilon;
  real value_list [16] = '{0.25, -0.25, 0.75, -0.75, 1.25, -1.25, 255.5,
                           -255.5, 256.5, -256.5, 511.5, -511.5, 600.0,
                           -600.0, 3.3, -100.9};

  initial begin
    // reset: high 100 ns, low until 1 us, with CLK high
    CLK = 1'b1;
    #100 RST_N = 1'b1;
    #100 RST_N = 1'b0;
    #800 RST_N = 1'b1;
    #500;
    check(!(^{EN, UP, DN, DOUT, DONE} === 1'bx), "unknown output after reset");
    check(EN === 1'b0 && UP === 9'b0 && DN === 9'b0 && DONE === 1'b0
          && DOUT === 10'd512, "reset values");
    #(TRACK - 1500);

    // full conversions, end points and codes next to mid-scale
    for (int i = 0; i < 16; i++)
      convert(value_list[i], 0, 1'b0, 0);

    // comparator hung at each decision with a residue near zero
    for (int k = 1; k <= 11; k++)
      for (int trial = 0; trial < 6; trial++) begin
        base    = ($random(seed) % 51100) / 100.0;
        epsilon = (trial % 2) ? 0.25 : -0.25;
        convert(level_before(base, k) + epsilon, k, 1'b0, (k == 11) ? 0 : 1);
      end

    // decision completing after CLK rose is ignored
    for (int k = 1; k <= 10; k += 3) begin
      convert(level_before(123.4, k) + 0.25, k, 1'b1, 1);
      convert(level_before(-77.7, k) - 0.25, k, 1'b1, 1);
    end

    // random full conversions
    for (int trial = 0; trial < 40; trial++)
      convert(($random(seed) % 51200) / 100.0, 0, 1'b0, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
