// ----------------------------------------------------------------------------
// cassar_model_tb.sv  record harness of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cassar_model_tb;

  localparam real PERIOD_NS = 10000.0;
  localparam real TRACK_NS  = 3000.0;
  localparam real START_NS  = 1000.0;

  logic       CLK   = 1'b0;
  logic       RST_N = 1'b0;
  logic [5:0] TRIM  = 6'd32;
  logic       STALL = 1'b0;
  real        VIN   = 0.0;
  logic [9:0] DOUT;
  logic       DONE;

  cassar_model model (.*);

  string params, inputs, codes;
  int    input_file, code_file, count;
  string line, rest;
  real   level;

  // reset as the transistor benches give it: high for 100 ns once the
  // supplies settle, then low until 1 us
  initial begin
    #100 RST_N = 1'b1;
    #100 RST_N = 1'b0;
    #800 RST_N = 1'b1;
  end

  initial begin
    if (!$value$plusargs("params=%s", params) || !$value$plusargs("inputs=%s", inputs)
        || !$value$plusargs("codes=%s", codes))
      $fatal(1, "usage: vvp cassar_model.vvp +params=FILE +inputs=FILE +codes=FILE");
    model.load(params);
    TRIM = model.trim_code[5:0];

    input_file = $fopen(inputs, "r");
    if (input_file == 0)
      $fatal(1, "cannot open %s", inputs);
    code_file = $fopen(codes, "w");
    if (code_file == 0)
      $fatal(1, "cannot write %s", codes);

    // one conversion a line: track, sample at CLK falling, code at DONE
    count = 0;
    #(START_NS);
    while ($fgets(line, input_file)) begin
      if ($sscanf(line, "%f %s", level, rest) != 1)
        $fatal(1, "%s: cannot read '%s'", inputs, line);
      VIN = level;
      CLK = 1'b1;
      #(TRACK_NS) CLK = 1'b0;
      @(posedge DONE);
      if ($isunknown(DOUT))
        $fatal(1, "unknown code in conversion %0d", count);
      $fdisplay(code_file, "%0d", DOUT);
      count++;
      #(START_NS + count * PERIOD_NS - $realtime);
    end
    $fclose(input_file);
    $fclose(code_file);
    if (count == 0)
      $fatal(1, "%s holds no input", inputs);
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
