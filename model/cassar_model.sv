// ----------------------------------------------------------------------------
// cassar_model.sv  real-number model of the converter around its SAR control
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cassar_model (
  input  logic       CLK,
  input  logic       RST_N,
  input  real        VIN,
  input  logic [5:0] TRIM,
  input  logic       STALL,
  output logic [9:0] DOUT,
  output logic       DONE
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.14159265358979;

  // READY stays high while the StrongARM resets, the reset share of the
  // decision cycle budget
  localparam real RESET_S   = 20e-9;

  logic       READY   = 1'b0;
  logic       DEC     = 1'b0;
  logic       EN;
  logic [8:0] up, dn;
  real        sampled = 0.0;
  real        decided;

  // ==========================================================================
  // Parameters, read from a file by load()
  // ==========================================================================

  localparam int COUNT = 34;

  string names [0:COUNT-1] = '{
    "cap_p_8", "cap_p_7", "cap_p_6", "cap_p_5", "cap_p_4", "cap_p_3", "cap_p_2", "cap_p_1", "cap_p_0",
    "cap_n_8", "cap_n_7", "cap_n_6", "cap_n_5", "cap_n_4", "cap_n_3", "cap_n_2", "cap_n_1", "cap_n_0",
    "parasitic_p", "parasitic_n", "vrt", "vcm", "vrb",
    "frontend_gain", "frontend_offset_v", "frontend_cubic",
    "comparator_offset_v", "trim_step_v", "trim_code", "noise_v",
    "temperature_k", "seed", "settle_s", "decide_s"};
  real values [0:COUNT-1];
  bit  seen   [0:COUNT-1];

  // array groups C8 ... C0, index = group
  real cap_p [0:8];
  real cap_n [0:8];
  real parasitic_p, parasitic_n;
  real vrt, vcm, vrb;
  real frontend_gain, frontend_offset_v, frontend_cubic;
  real comparator_offset_v, trim_step_v, noise_v;
  real temperature_k, settle_s, decide_s;
  int  trim_code;
  int  noise_state;
  bit  loaded = 1'b0;

  function automatic real value(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name)
        return values[i];
    $fatal(1, "cassar_model: no parameter %s", name);
  endfunction

  task automatic load(input string path);
    int    file, index, count;
    string line, name, rest;
    real   number;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cassar_model: cannot open %s", path);
    foreach (seen[i]) seen[i] = 1'b0;

    while ($fgets(line, file)) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name  = "";
      count = $sscanf(line, "%s = %f %s", name, number, rest);
      if (count == 0 || name == "")
        continue;
      if (count != 2)
        $fatal(1, "cassar_model: %s: cannot read '%s'", path, line);
      index = -1;
      for (int i = 0; i < COUNT; i++)
        if (names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "cassar_model: %s: unknown parameter %s", path, name);
      values[index] = number;
      seen[index]   = 1'b1;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i])
        $fatal(1, "cassar_model: %s: parameter %s missing", path, names[i]);

    for (int group = 0; group <= 8; group++) begin
      cap_p[group] = value($sformatf("cap_p_%0d", group));
      cap_n[group] = value($sformatf("cap_n_%0d", group));
    end
    parasitic_p         = value("parasitic_p");
    parasitic_n         = value("parasitic_n");
    vrt                 = value("vrt");
    vcm                 = value("vcm");
    vrb                 = value("vrb");
    frontend_gain       = value("frontend_gain");
    frontend_offset_v   = value("frontend_offset_v");
    frontend_cubic      = value("frontend_cubic");
    comparator_offset_v = value("comparator_offset_v");
    trim_step_v         = value("trim_step_v");
    noise_v             = value("noise_v");
    temperature_k       = value("temperature_k");
    settle_s            = value("settle_s");
    decide_s            = value("decide_s");
    trim_code           = $rtoi(value("trim_code"));
    noise_state         = $rtoi(value("seed"));

    if (trim_code < -1 || trim_code > 63 || real'(trim_code) != value("trim_code"))
      $fatal(1, "cassar_model: trim_code %g is not -1 or a code from 0 to 63", value("trim_code"));
    if (settle_s <= 0.0 || decide_s <= 0.0 || noise_v < 0.0 || temperature_k <= 0.0)
      $fatal(1, "cassar_model: %s: a time, noise or temperature is out of range", path);
    if (trim_code == -1)
      trim_code = best_code();
    loaded = 1'b1;
  endtask

  // ==========================================================================
  // Noise
  // ==========================================================================

  // Gaussian draws from the seed (Box-Muller), so a record repeats exactly
  function automatic real uniform();
    int unsigned draw;
    draw = $random(noise_state);
    return (real'(draw) + 1.0) / 4294967296.0;
  endfunction

  function automatic real gaussian(input real sigma);
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // ==========================================================================
  // Array
  // ==========================================================================

  function automatic real total_p();
    total_p = parasitic_p;
    for (int group = 0; group <= 8; group++)
      total_p += cap_p[group];
  endfunction

  function automatic real total_n();
    total_n = parasitic_n;
    for (int group = 0; group <= 8; group++)
      total_n += cap_n[group];
  endfunction

  // Bottom-plate voltage of a group; the N side moves the other way and its
  // C0 stays at VCM
  function automatic real plate_p(input int group);
    return up[group] ? vrt : (dn[group] ? vrb : vcm);
  endfunction

  function automatic real plate_n(input int group);
    if (group == 0)
      return vcm;
    return dn[group] ? vrt : (up[group] ? vrb : vcm);
  endfunction

  // v(TOPP) - v(TOPN): the sampled charge plus every move made so far
  function automatic real top_difference();
    real moved_p, moved_n;
    moved_p = 0.0;
    moved_n = 0.0;
    for (int group = 0; group <= 8; group++) begin
      moved_p += cap_p[group] * (plate_p(group) - vcm);
      moved_n += cap_n[group] * (plate_n(group) - vcm);
    end
    return sampled + moved_p / total_p() - moved_n / total_n();
  endfunction

  // ==========================================================================
  // Comparator and trim
  // ==========================================================================

  function automatic real trip_point(input int code);
    return comparator_offset_v - (code - 32) * trim_step_v;
  endfunction

  // code of a perfect production trim: smallest trip point
  function automatic int best_code();
    best_code = 0;
    for (int code = 1; code < 64; code++)
      if ((trip_point(code) < 0.0 ? -trip_point(code) : trip_point(code))
          < (trip_point(best_code) < 0.0 ? -trip_point(best_code) : trip_point(best_code)))
        best_code = code;
  endfunction

  // ==========================================================================
  // Sampler
  // ==========================================================================

  // The sampling instant is the falling edge of CLK. kT/C of both arrays
  // is an estimate, added here as a Gaussian draw.
  always @(negedge CLK)
    if (loaded)
      sampled = frontend_gain * VIN + frontend_offset_v + frontend_cubic * VIN ** 3
              + gaussian($sqrt(BOLTZMANN * temperature_k * (1.0 / total_p() + 1.0 / total_n())));

  // ==========================================================================
  // Asynchronous loop
  // ==========================================================================


  // Each decision waits the settle delay after EN rises or READY falls, so
  // every move has settled when the comparator integrates. A comparator
  // stalled by STALL holds READY low until CLK ends the conversion.
  always @(posedge EN) begin : loop
    while (EN) begin
      #(settle_s * 1e9);
      if (!EN) disable loop;
      wait (!STALL || !EN);
      if (!EN) disable loop;

      decided = top_difference() + gaussian(noise_v);
      #(decide_s * 1e9);
      if (!EN) disable loop;
      DEC   = decided > trip_point(TRIM);
      READY = 1'b1;

      #(RESET_S * 1e9);
      READY = 1'b0;
    end
  end

  // ==========================================================================
  // SAR control
  // ==========================================================================

  cassar_sar sar (
    .CLK   (CLK),
    .RST_N (RST_N),
    .READY (READY),
    .DEC   (DEC),
    .EN    (EN),
    .UP    (up),
    .DN    (dn),
    .UP_N  (),
    .DN_N  (),
    .MOVE  (),
    .DOUT  (DOUT),
    .DONE  (DONE)
  );

endmodule
