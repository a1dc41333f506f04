// Runs the model over an input record and writes the code, v1 and v2 of every cycle.
module shimra_run;

  localparam int PARAMETERS = 58;
  localparam real SENTINEL = 271828.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real  x = 0.0;
  logic replay = 1'b0;
  logic [3:0] replay_code = 4'd0;
  real  replay_v1 = 0.0;
  real  replay_v2 = 0.0;
  logic [3:0] code;
  real  v1, v2, quantizer_input, interval_low, interval_high;

  shimra_model model (.clk, .rst_n, .x, .replay, .replay_code, .replay_v1, .replay_v2, .code, .v1, .v2,
                      .quantizer_input, .interval_low, .interval_high);

  string parameters_path, input_path, output_path;
  int    parameters_file, input_file, output_file;
  real   value [PARAMETERS];
  real   check;
  int    cycles;
  bit    codes_only;
  int    got;
  int    taken;
  logic [63:0] bits, code_bits, v1_bits, v2_bits;

  // PARAMETERS
  // One number a line in the order below, then the sentinel; written by analysis/model_run.py.
  function automatic real take();
    taken++;
    return value[taken - 1];
  endfunction

  task automatic load();
    foreach (value[index]) begin
      got = $fscanf(parameters_file, "%f", value[index]);
      if (got != 1) $fatal(1, "model: parameter %0d of %0d missing in %s", index + 1, PARAMETERS, parameters_path);
    end
    got = $fscanf(parameters_file, "%f", check);
    if (got != 1 || check != SENTINEL) $fatal(1, "model: %s does not end with the sentinel after %0d parameters", parameters_path, PARAMETERS);
    taken = 0;
    model.settle_time = take();
    model.gain1 = take();
    model.ugb1 = take();
    model.slew1 = take();
    model.out_max1 = take();
    model.noise1 = take();
    model.gain2 = take();
    model.ugb2 = take();
    model.slew2 = take();
    model.out_max2 = take();
    model.noise2 = take();
    model.ktc = take();
    model.flicker_pole = take();
    model.flicker_step = take();
    for (int k = 0; k < 8; k++) model.unit_cap[k] = take();
    model.c_int1 = take();
    model.c_s2 = take();
    model.c_int2 = take();
    model.c1 = take();
    model.c2 = take();
    model.a1 = take();
    model.a2 = take();
    model.dither_amplitude = take();
    model.tap_scale = take();
    for (int j = 0; j < 8; j++) model.threshold_error[j] = take();
    for (int k = 0; k < 8; k++) model.comparator_error[k] = take();
    model.rotation_residual = take();
    model.dwa_en = take() != 0.0;
    model.dither_en = take() != 0.0;
    model.rotate_en = take() != 0.0;
    model.settling_on = take() != 0.0;
    model.noise_on = take() != 0.0;
    model.seed = int'(take());
    cycles = int'(take());
    codes_only = take() != 0.0;
    replay = take() != 0.0;
    model.reset_pointer = 3'(int'(take()));
    if (taken != PARAMETERS) $fatal(1, "model: %0d parameters taken, %0d read", taken, PARAMETERS);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameters_path)) $fatal(1, "model: +params=FILE is missing");
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "model: +input=FILE is missing");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model: +output=FILE is missing");
    parameters_file = $fopen(parameters_path, "r");
    if (parameters_file == 0) $fatal(1, "model: cannot open %s", parameters_path);
    load();
    $fclose(parameters_file);
    input_file = $fopen(input_path, "rb");
    if (input_file == 0) $fatal(1, "model: cannot open %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "model: cannot open %s", output_path);

    // a falling edge, not an initial value, so that every simulator runs the reset branch
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;

    // RECORDS
    // Reals pass as their IEEE bits, exact and quick to parse: eight bytes, most significant
    // first, for each input, and hex in the output. An input cycle is x, or in replay x, the code,
    // v1 and v2. With codes_only set the output is one hex digit a cycle.
    for (int cycle = 0; cycle < cycles; cycle++) begin
      got = $fread(bits, input_file);
      if (replay) got += $fread(code_bits, input_file) + $fread(v1_bits, input_file) + $fread(v2_bits, input_file);
      if (got != (replay ? 32 : 8)) $fatal(1, "model: input %0d of %0d missing in %s", cycle + 1, cycles, input_path);
      x = $bitstoreal(bits);
      if (replay) begin
        replay_code = 4'(int'($bitstoreal(code_bits)));
        replay_v1 = $bitstoreal(v1_bits);
        replay_v2 = $bitstoreal(v2_bits);
      end
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      if (codes_only) $fwrite(output_file, "%h", code);
      else if (replay) $fwrite(output_file, "%h %h %h %h %h %h\n", code, $realtobits(v1), $realtobits(v2),
                               $realtobits(quantizer_input), $realtobits(interval_low), $realtobits(interval_high));
      else $fwrite(output_file, "%h %h %h\n", code, $realtobits(v1), $realtobits(v2));
    end
    $fclose(input_file);
    $fclose(output_file);
    $finish;
  end

endmodule
