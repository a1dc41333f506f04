// Self-checking bench of the DWA logic: pointer modulo eight, contiguous selection, balanced use,
// one-hot rotation that moves only with the strobe and visits every state alike.
`timescale 1ns / 1ps
module dwa_tb;

  localparam int RandomCodes = 65536;

  logic       clk = 1'b0;
  logic       strobe = 1'b0;
  logic       rst_n = 1'b1;
  logic       dwa_en = 1'b1;
  logic       dither_en = 1'b0;
  logic [7:0] thermometer = 8'd0;
  logic [7:0] select;
  logic [3:0] code;
  logic [1:0] dither_high, dither_low;
  logic [7:0] rotation;

  dwa dut (.*);

  int failures = 0;
  int codes = 0;
  int pointer = 0;
  int uses[8];
  int seed = 20261219;
  int last_count = 4;
  int dither_changes = 0;
  logic [1:0] last_dither = 2'b00;

  always #25 clk = ~clk;

  // strobe in the middle of the phase that clk starts, as phase_gen makes it
  always @(posedge clk) begin
    #12 strobe = 1'b1;
    #11 strobe = 1'b0;
  end

  // ROTATION
  // Each strobe must load the state from the LFSR bits {14, 9, 4}, and the lines may move only
  // while the strobe is high or rst_n is low. Over a full LFSR period each of the eight states
  // comes 8192 times (state 0 8191), and each of the 64 pairs of successive states 1024 times,
  // so the run must come within 2% of an even share of states and 10% of an even share of pairs.
  localparam real StateSpread = 0.02;
  localparam real PairSpread = 0.10;
  int states[8];
  int pairs[64];
  int strobes = 0;
  int last_state = -1;
  logic [7:0] expected_rotation = 8'h01;

  always @(rotation)
    if (rst_n === 1'b1 && strobe !== 1'b1) begin
      failures++;
      $display("FAIL rotation moved with the strobe low: %b at %0t", rotation, $time);
    end

  always @(posedge strobe) expected_rotation = rst_n ? 8'd1 << {dut.random[14], dut.random[9], dut.random[4]} : 8'h01;

  always @(negedge strobe) begin
    int state;
    state = -1;
    for (int line = 0; line < 8; line++) if (rotation === 8'd1 << line) state = line;
    if (state < 0 || rotation !== expected_rotation) begin
      failures++;
      $display("FAIL rotation: lines %b, expected %b at %0t", rotation, expected_rotation, $time);
    end else if (rst_n) begin
      strobes++;
      states[state]++;
      if (last_state >= 0) pairs[8 * last_state + state]++;
      last_state = state;
    end
  end

  function automatic logic [7:0] expected_select(int from, int count);
    logic [7:0] mask = 8'd0;
    for (int step = 0; step < count; step++) mask[(from + step) % 8] = 1'b1;
    return mask;
  endfunction

  function automatic int ones(logic [7:0] value);
    int total = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) total += value[bit_index];
    return total;
  endfunction

  task automatic fail(string what, int count);
    failures++;
    if (failures <= 20)
      $display("FAIL %s: code %0d, pointer %0d, select %b, output code %0d", what, count, pointer, select, code);
  endtask

  // one cycle: thermometer after the falling edge, checks, then the rising edge
  task automatic apply(int count, bit bubble, bit balanced);
    logic [7:0] value;
    int low, high, swap;
    value = 8'hff >> (8 - count);
    if (count == 0) value = 8'd0;
    if (bubble && count > 0 && count < 8) begin
      swap = count - 1;
      value[swap] = 1'b0;
      value[count] = 1'b1;
    end
    @(negedge clk);
    thermometer = value;
    #1;
    codes++;
    if (ones(select) != count) fail("unit count", count);
    if (select !== expected_select(dwa_en ? pointer : 0, count)) fail("selection", count);
    if (dwa_en && dut.pointer !== 3'(pointer)) fail("pointer", count);
    if (code !== 4'(last_count)) fail("registered code", count);
    for (int unit = 0; unit < 8; unit++) uses[unit] += select[unit];
    low = uses[0];
    high = uses[0];
    foreach (uses[unit]) begin
      low = uses[unit] < low ? uses[unit] : low;
      high = uses[unit] > high ? uses[unit] : high;
    end
    if (balanced && high - low > 1) fail("use counts", count);
    if (dither_en ? (dither_high !== ~dither_low) : (dither_high !== 2'b00 || dither_low !== 2'b00))
      fail("dither bits", count);
    if (dither_high !== last_dither) dither_changes++;
    last_dither = dither_high;
    @(posedge clk);
    pointer = dwa_en ? (pointer + count) % 8 : 0;
    last_count = count;
  endtask

  // RESET
  // four units from unit 0 whatever the thermometer, from reset until the first rising edge
  task automatic check_reset(logic [7:0] value);
    thermometer = value;
    #1;
    if (select !== 8'h0f || code !== 4'd4 || rotation !== 8'h01) begin
      failures++;
      $display("FAIL reset: thermometer %b, select %b, code %0d, rotation %b", value, select, code, rotation);
    end
  endtask

  initial begin
    foreach (uses[unit]) uses[unit] = 0;
    foreach (states[state]) states[state] = 0;
    foreach (pairs[pair]) pairs[pair] = 0;
    // a falling rst_n at time zero, so that the registers clocked by the strobe reset as well
    rst_n = 1'b0;
    #1 check_reset(8'hf0);
    @(posedge clk);
    check_reset(8'hff);
    @(posedge clk);
    check_reset(8'h00);
    #3 rst_n = 1'b1;
    check_reset(8'h01);
    @(posedge clk);
    pointer = 4;

    // EVERY CODE, TWICE ROUND
    for (int round = 0; round < 2; round++)
      for (int count = 0; count <= 8; count++) apply(count, 1'b0, 1'b1);

    // RANDOM CODES, SOME WITH BUBBLES, DITHER ON
    dither_en = 1'b1;
    for (int index = 0; index < RandomCodes; index++)
      apply($unsigned($random(seed)) % 9, ($unsigned($random(seed)) % 16) == 0, 1'b1);

    if (dither_changes < RandomCodes / 2) begin
      failures++;
      $display("FAIL dither sequence: %0d changes in %0d cycles", dither_changes, RandomCodes);
    end

    // PLAIN THERMOMETER SELECTION
    dwa_en = 1'b0;
    dither_en = 1'b0;
    for (int index = 0; index < 256; index++) apply($unsigned($random(seed)) % 9, 1'b0, 1'b0);

    foreach (states[state])
      if (states[state] < (1.0 - StateSpread) * strobes / 8 || states[state] > (1.0 + StateSpread) * strobes / 8) begin
        failures++;
        $display("FAIL rotation state %0d: %0d of %0d strobes", state, states[state], strobes);
      end
    foreach (pairs[pair])
      if (pairs[pair] < (1.0 - PairSpread) * (strobes - 1) / 64 || pairs[pair] > (1.0 + PairSpread) * (strobes - 1) / 64) begin
        failures++;
        $display("FAIL rotation pair %0d to %0d: %0d of %0d", pair / 8, pair % 8, pairs[pair], strobes - 1);
      end

    $display("strobes = %0d", strobes);
    $display("codes = %0d", codes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
