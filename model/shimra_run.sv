// Runs the model over an input record and writes the code, v1 and v2 of every cycle.
module shimra_run;

  localparam int PARAMETERS = 42;
  localparam real SENTINEL = 271828.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real  x = 0.0;
  logic [3:0] code;
  real  v1, v2;

  shimra_model model (.clk, .rst_n, .x, .code, .v1, .v2);

  string parameters_path, input_path, output_path;
  int    parameters_file, input_file, output_file;
  real   value [PARAMETERS];
  real   check;
  int    cycles;
  bit    codes_only;
  int    got;
  logic [63:0] bits;

  // PARAMETERS
  // One number a line in the order below, then the sentinel; written by analysis/model_run.py.
  task automatic load();
    foreach (value[index]) begin
      got = $fscanf(parameters_file, "%f", value[index]);
      if (got != 1) $fatal(1, "model: parameter %0d of %0d missing in %s", index + 1, PARAMETERS, parameters_path);
    end
    got = $fscanf(parameters_file, "%f", check);
    if (got != 1 || check != SENTINEL) $fatal(1, "model: %s does not end with the sentinel after %0d parameters", parameters_path, PARAMETERS);
    model.settle_time = value[0];
    model.gain1 = value[1];
    model.ugb1 = value[2];
    model.slew1 = value[3];
    model.out_max1 = value[4];
    model.noise1 = value[5];
    model.gain2 = value[6];
    model.ugb2 = value[7];
    model.slew2 = value[8];
    model.out_max2 = value[9];
    model.noise2 = value[10];
    model.ktc = value[11];
    for (int k = 0; k < 8; k++) model.unit_cap[k] = value[12 + k];
    model.c_int1 = value[20];
    model.c_s2 = value[21];
    model.c_int2 = value[22];
    model.a1 = value[23];
    model.a2 = value[24];
    model.dither_amplitude = value[25];
    for (int k = 0; k < 8; k++) model.threshold_error[k] = value[26 + k];
    model.dwa_en = value[34] != 0.0;
    model.dither_en = value[35] != 0.0;
    model.rotate_en = value[36] != 0.0;
    model.settling_on = value[37] != 0.0;
    model.noise_on = value[38] != 0.0;
    model.seed = int'(value[39]);
    cycles = int'(value[40]);
    codes_only = value[41] != 0.0;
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
    // first, for each input, and hex in the output. With codes_only set the output is one hex digit
    // a cycle.
    for (int cycle = 0; cycle < cycles; cycle++) begin
      got = $fread(bits, input_file);
      if (got != 8) $fatal(1, "model: input %0d of %0d missing in %s", cycle + 1, cycles, input_path);
      x = $bitstoreal(bits);
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      if (codes_only) $fwrite(output_file, "%h", code);
      else $fwrite(output_file, "%h %h %h\n", code, $realtobits(v1), $realtobits(v2));
    end
    $fclose(input_file);
    $fclose(output_file);
    $finish;
  end

endmodule
