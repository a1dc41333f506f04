// Reset test of the synthesised DWA logic on the kit's cell models: no unknown output bit after reset.
`timescale 1ns / 1ps
module dwa_reset_tb;

  localparam int Rounds = 8;
  localparam int ResetClocks = 3;
  localparam int ClocksAfterRelease = 40;

  logic       clk = 1'b0;
  logic       strobe = 1'b0;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b0;
  logic       dither_en = 1'b0;
  logic [7:0] thermometer = 8'd0;
  wire  [7:0] select;
  wire  [3:0] code;
  wire  [1:0] dither_high;
  wire  [1:0] dither_low;
  wire  [7:0] rotation;

  dwa dut (
      .clk(clk),
      .strobe(strobe),
      .rst_n(rst_n),
      .dwa_en(dwa_en),
      .dither_en(dither_en),
      .thermometer(thermometer),
      .select(select),
      .code(code),
      .dither_high(dither_high),
      .dither_low(dither_low),
      .rotation(rotation)
  );

  int seed = 20260311;
  int unknowns = 0;
  int checks = 0;
  bit released = 1'b0;

  always #25 clk = ~clk;

  // STIMULUS
  // strobe in the middle of phase 1 in most cycles, the comparators' decision under 2 ns later;
  // the enables change at random too, as any known level must give known outputs
  always @(posedge clk) begin
    dwa_en    <= $unsigned($random(seed)) % 2;
    dither_en <= $unsigned($random(seed)) % 2;
    if ($unsigned($random(seed)) % 8 != 0) begin
      #12 strobe = 1'b1;
      #2 thermometer = $unsigned($random(seed));
      #9 strobe = 1'b0;
    end else begin
      #14 thermometer = $unsigned($random(seed));
    end
  end

  // SAMPLING
  // every output bit every nanosecond from the release on, half-way between the unit delays
  logic [31:0] outputs;
  assign outputs = {select, code, dither_high, dither_low, rotation};

  always begin
    #0.5;
    if (released) begin
      for (int bit_index = 0; bit_index < 32; bit_index++) begin
        checks++;
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknowns++;
          if (unknowns <= 10) $display("UNKNOWN output bit %0d = %b at %0t", bit_index, outputs[bit_index], $time);
        end
      end
    end
    #0.5;
  end

  // RESET ROUNDS
  // The first round starts from the models' unknown power-up state; later rounds assert rst_n
  // at a random time. Release falls at a random time at least 2 ns away from a clk edge.
  initial begin
    for (int round = 0; round < Rounds; round++) begin
      if (round > 0) begin
        #($unsigned($random(seed)) % 50);
        released = 1'b0;
        rst_n = 1'b0;
      end
      repeat (ResetClocks) @(posedge clk);
      #(2 + $unsigned($random(seed)) % 46);
      rst_n = 1'b1;
      released = 1'b1;
      repeat (ClocksAfterRelease) @(posedge clk);
    end
    $display("unknowns = %0d", unknowns);
    $display("checks = %0d", checks);
    if (unknowns > 0) $fatal(1, "unknown output bits after reset");
    $finish;
  end

endmodule
