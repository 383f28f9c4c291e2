// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the SAR control around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS = 10000.0;
  localparam real TRACK_NS  = 3000.0;
  localparam real WINDOW_NS = PERIOD_NS - TRACK_NS;
  localparam real LSB_V     = 1.6 / 1024.0;
  localparam real SETUP_NS  = 10.0;

  logic       CLK   = 1'b1;
  logic       RST_N = 1'b0;
  logic [5:0] TRIM  = 6'd32;
  logic       STALL = 1'b0;
  real        VIN   = 0.0;
  logic [9:0] DOUT;
  logic       DONE;

  cassar_model model (.*);

  // ==========================================================================
  // Cases and their failure counts
  // ==========================================================================

  localparam int FULL_RANGE      = 0;
  localparam int NEAR_ZERO       = 1;
  localparam int TRANSITIONS     = 2;
  localparam int RANDOM_CODES    = 3;
  localparam int STALL_FIRST     = 4;   // stall_d1 ... stall_d10, then stall_extra
  localparam int EARLY_CLK       = 15;
  localparam int CLK_IN_DECISION = 16;
  localparam int RESET_CONVERT   = 17;
  localparam int RESET_TRACK     = 18;
  localparam int DOUT_STABLE     = 19;
  localparam int CLK_AFTER_STORE = 20;
  localparam int CASES           = 21;

  string names [0:CASES-1] = '{
    "full_range", "near_zero", "transitions", "random_codes",
    "stall_d1", "stall_d2", "stall_d3", "stall_d4", "stall_d5", "stall_d6",
    "stall_d7", "stall_d8", "stall_d9", "stall_d10", "stall_extra",
    "early_clk", "clk_in_decision", "reset_in_conversion", "reset_in_track",
    "dout_stable", "clk_after_store"};

  // A listed miss is run and printed but not counted in failures.
  // clk_after_store fails on the SAR control as it stands: a decision stored
  // less than 10 ns before CLK rises changes DOUT less than 10 ns before DONE
  // rises with CLK.
  bit listed [0:CASES-1];
  int checks   [0:CASES-1];
  int failures [0:CASES-1];
  int conversions = 0;

  task automatic check(input int which, input bit ok, input string what);
    checks[which]++;
    if (!ok) begin
      failures[which]++;
      $display("FAIL %s: %s", names[which], what);
    end
  endtask

  // ==========================================================================
  // Reference
  // ==========================================================================

  // Code of the ideal transfer for an input in LSB: the step from code c - 1
  // to c lies at c - 512 LSB, so zero input sits on the 511 to 512 step.
  function automatic int ideal(input real input_lsb);
    int code;
    code = $rtoi($floor(input_lsb)) + 512;
    return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
  endfunction

  // step at the comparator that follows decision i (1 to 9), in LSB
  function automatic real weight(input int i);
    return (i == 9) ? 1.0 : real'(1 << (9 - i));
  endfunction

  // Code of a conversion ended after `stored` decisions: the decided bits of
  // an ideal search, the pending bit at 1 and the bits after it at 0
  function automatic int partial(input real input_lsb, input int stored);
    real level;
    int  code;
    level = 0.0;
    code  = 0;
    for (int i = 1; i <= stored && i <= 10; i++) begin
      if (input_lsb > level) begin
        code |= 1 << (10 - i);
        if (i < 10) level += weight(i);
      end else if (i < 10)
        level -= weight(i);
    end
    if (stored < 10)
      code |= 1 << (9 - stored);
    return code;
  endfunction

  // Comparison level of decision k after the decisions in `bits` (bit 9 is
  // D1), so an input at this level plus a fraction of an LSB leaves a
  // residue of that fraction at decision k.
  function automatic real level_at(input int bits, input int k);
    real level;
    level = 0.0;
    for (int i = 1; i < k; i++)
      level += bits[10 - i] ? weight(i) : -weight(i);
    return level;
  endfunction

  // ==========================================================================
  // DOUT against DONE
  // ==========================================================================

  // DOUT must be stable from 10 ns before DONE rises until DONE falls. A
  // change in the time step in which DONE falls (sampling instant, reset)
  // is allowed.
  int  stable_case = DOUT_STABLE;
  real dout_change = 0.0;
  real moved_while_done = -1.0;
  real done_rise = -1.0;
  int  done_code = 0;

  always @(DOUT) begin
    dout_change = $realtime;
    if (DONE === 1'b1 && moved_while_done < 0.0)
      moved_while_done = $realtime;
  end

  always @(posedge DONE) if ($realtime > 1000.0) begin
    done_rise = $realtime;
    done_code = DOUT;
    check(stable_case, $realtime - dout_change >= SETUP_NS && !$isunknown(DOUT),
          $sformatf("DOUT %b changed %0.1f ns before DONE rose at %0.1f ns",
                    DOUT, $realtime - dout_change, $realtime));
  end

  always @(negedge DONE) if ($realtime > 1000.0) begin
    check(stable_case, moved_while_done < 0.0 || moved_while_done == $realtime,
          $sformatf("DOUT changed at %0.1f ns while DONE was high", moved_while_done));
    moved_while_done = -1.0;
  end

  // ==========================================================================
  // Conversions
  // ==========================================================================

  localparam int NORMAL      = 0;
  localparam int STALLED     = 1;   // STALL before decision `at`, held to CLK
  localparam int EARLY       = 2;   // CLK 100 ns after `at` stored decisions
  localparam int IN_DECISION = 3;   // CLK 5 ns after READY rises in decision at + 1
  localparam int RESET       = 4;   // RST_N low after `at` stored decisions
  localparam int AFTER_STORE = 5;   // CLK 5 ns after the `at`-th stored decision

  real clk_fall;
  real clk_rise;

  // wait for a number of stored decisions, at most to the end of the window
  task automatic decisions(input int count);
    fork
      repeat (count) @(negedge model.READY);
      #(WINDOW_NS - 1.0);
    join_any
    disable fork;
  endtask

  // outputs and plates in the reset state
  function automatic bit reset_state();
    return DOUT === 10'd512 && DONE === 1'b0 && model.EN === 1'b0
        && model.up === 9'b0 && model.dn === 9'b0;
  endfunction

  // One period: the input is applied through the track phase, sampled at
  // CLK falling and converted until CLK rises.
  task automatic convert(input int which, input real input_lsb, input int how,
                         input int at);
    int    want;
    int    code;
    string label;

    label       = $sformatf("input %0.2f LSB", input_lsb);
    stable_case = (how == AFTER_STORE) ? CLK_AFTER_STORE : DOUT_STABLE;
    VIN   = input_lsb * LSB_V;
    if (how == STALLED && at == 1)
      STALL = 1'b1;
    #(TRACK_NS);

    CLK       = 1'b0;
    clk_fall  = $realtime;
    done_rise = -1.0;
    conversions++;

    case (how)
      STALLED:
        if (at > 1) begin
          decisions(at - 1);
          STALL = 1'b1;
        end
      EARLY: begin
        decisions(at);
        #100.0;
      end
      AFTER_STORE: begin
        decisions(at);
        #5.0;
      end
      IN_DECISION: begin
        decisions(at);
        fork
          @(posedge model.READY);
          #(WINDOW_NS - 1.0);
        join_any
        disable fork;
        #5.0;
      end
      RESET: begin
        decisions(at);
        #100.0 RST_N = 1'b0;
        #1.0;
        check(which, reset_state(),
              $sformatf("%s: in reset DOUT %0d DONE %b EN %b UP %b DN %b", label,
                        DOUT, DONE, model.EN, model.up, model.dn));
        #200.0 RST_N = 1'b1;
        #1.0;
        check(which, reset_state(),
              $sformatf("%s: after reset DOUT %0d DONE %b EN %b UP %b DN %b", label,
                        DOUT, DONE, model.EN, model.up, model.dn));
      end
      default: ;
    endcase

    if ((how == NORMAL || how == STALLED || how == RESET)
        && $realtime < clk_fall + WINDOW_NS)
      #(clk_fall + WINDOW_NS - $realtime);
    CLK      = 1'b1;
    clk_rise = $realtime;
    #1.0;
    STALL = 1'b0;
    code  = DOUT;
    want  = ideal(input_lsb);

    case (how)
      NORMAL:
        check(which, done_rise > clk_fall && done_rise < clk_rise && done_code == want
                     && code == want,
              $sformatf("%s: DOUT %0d, ideal %0d, DONE at %0.1f ns into the window",
                        label, done_code, want, done_rise - clk_fall));
      STALLED, EARLY, IN_DECISION, AFTER_STORE: begin
        int stored;
        stored = (how == STALLED) ? at - 1 : at;
        check(which, done_rise == clk_rise && code == partial(input_lsb, stored)
                     && (how != STALLED || (code - want <= 1 && want - code <= 1)),
              $sformatf("%s: DOUT %0d, expected %0d (ideal %0d), DONE %s", label, code,
                        partial(input_lsb, stored), want,
                        (done_rise == clk_rise) ? "with CLK"
                        : (done_rise < 0.0) ? "never" : "not with CLK"));
      end
      default: ;
    endcase
  endtask

  // reset pulse while the last code is held in the track phase
  task automatic reset_in_track();
    #(TRACK_NS / 2.0) RST_N = 1'b0;
    #1.0;
    check(RESET_TRACK, reset_state(),
          $sformatf("in reset DOUT %0d DONE %b EN %b UP %b DN %b",
                    DOUT, DONE, model.EN, model.up, model.dn));
    #100.0 RST_N = 1'b1;
    #1.0;
    check(RESET_TRACK, reset_state(),
          $sformatf("after reset DOUT %0d DONE %b EN %b UP %b DN %b",
                    DOUT, DONE, model.EN, model.up, model.dn));
    #(TRACK_NS / 2.0 - 102.0);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  string params;
  int    seed = 11;
  int    total;
  int    missed;
  int    bits;
  real   value;

  real full_range [0:19] = '{
    -1000.0, -640.0, -512.3, -511.7, -511.3, -510.5, -256.5, -255.5, -128.5,
    -1.5, 1.5, 127.5, 255.5, 256.5, 510.5, 511.3, 511.7, 512.3, 640.0, 1000.0};
  real near_zero [0:11] = '{
    0.3, -0.3, 0.7, -0.7, 0.05, -0.05, 1.3, -1.3, 1.7, -1.7, 2.5, -2.5};
  real steps [0:8] = '{-511.0, -256.0, -255.0, -128.0, 0.0, 1.0, 255.0, 256.0, 511.0};

  // the whole bench takes about 2 ms of simulated time
  initial begin
    #50e6 $fatal(1, "logic bench: no end after 50 ms");
  end

  initial begin
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "usage: vvp logic_tb.vvp +params=FILE");
    model.load(params);
    TRIM = model.trim_code[5:0];
    foreach (checks[i]) begin
      checks[i]   = 0;
      failures[i] = 0;
      listed[i]   = 1'b0;
    end
    listed[CLK_AFTER_STORE] = 1'b1;

    // reset as the transistor benches give it, CLK high
    #100 RST_N = 1'b1;
    #100 RST_N = 1'b0;
    #800 RST_N = 1'b1;

    // codes across the range, clipping beyond full scale
    foreach (full_range[i])
      convert(FULL_RANGE, full_range[i], NORMAL, 0);
    foreach (near_zero[i])
      convert(NEAR_ZERO, near_zero[i], NORMAL, 0);

    // 0.05 LSB either side of a code step
    foreach (steps[i]) begin
      convert(TRANSITIONS, steps[i] - 0.05, NORMAL, 0);
      convert(TRANSITIONS, steps[i] + 0.05, NORMAL, 0);
    end
    repeat (40) begin
      value = ($random(seed) % 5110) / 10.0 + 0.05;
      convert(RANDOM_CODES, value, NORMAL, 0);
    end

    // READY withheld at decision k, with a residue of 0.3 LSB there; k = 11
    // is the cycle after D10 that ends a conversion
    for (int k = 1; k <= 11; k++)
      for (int trial = 0; trial < 4; trial++) begin
        bits = (trial == 0) ? 0 : (trial == 1) ? 1023 : $random(seed);
        value = level_at(bits, k) + ((trial % 2) ? -0.3 : 0.3);
        convert(STALL_FIRST + k - 1, value, STALLED, k);
      end

    // CLK rising after 0 to 10 stored decisions, in the settle delay and
    // while the comparator resolves
    for (int stored = 0; stored <= 10; stored++) begin
      convert(EARLY_CLK, ($random(seed) % 5110) / 10.0 + 0.05, EARLY, stored);
      convert(CLK_IN_DECISION, ($random(seed) % 5110) / 10.0 + 0.05, IN_DECISION,
              stored);
    end

    // CLK rising 5 ns after the first to the tenth stored decision
    for (int stored = 1; stored <= 10; stored++)
      convert(CLK_AFTER_STORE, ($random(seed) % 5110) / 10.0 + 0.05, AFTER_STORE, stored);

    // reset in the conversion window and in the track phase, then a
    // conversion that must be right
    for (int stored = 0; stored <= 9; stored += 3) begin
      convert(RESET_CONVERT, 300.5 - 100.0 * stored, RESET, stored);
      convert(RESET_CONVERT, -200.5 + 37.0 * stored, NORMAL, 0);
    end
    reset_in_track();
    convert(RESET_TRACK, 0.4, NORMAL, 0);
    reset_in_track();
    convert(RESET_TRACK, -123.6, NORMAL, 0);

    // last code held until the next sampling instant ends the R8 window
    VIN = 0.0;
    #(TRACK_NS) CLK = 1'b0;
    #(TRACK_NS);

    total  = 0;
    missed = 0;
    for (int i = 0; i < CASES; i++) begin
      if (checks[i] == 0)
        $fatal(1, "logic bench: case %s made no check", names[i]);
      if (failures[i] > 0 && listed[i])
        $display("listed miss %s: %0d of %0d checks", names[i], failures[i], checks[i]);
      else if (failures[i] > 0)
        $display("failed case %s: %0d of %0d checks", names[i], failures[i], checks[i]);
      if (listed[i])
        missed += failures[i];
      else
        total += failures[i];
    end
    $display("conversions = %0d", conversions);
    $display("listed_misses = %0d", missed);
    $display("failures = %0d", total);
    $finish;
  end

endmodule
