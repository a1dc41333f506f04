// Data weighted averaging of the eight DAC units, with the output code, the dither bits and the
// comparators' threshold rotation.
module dwa (
    input  logic       clk,           // clk_out, rises at the start of phase 1
    input  logic       strobe,        // comparators evaluate while high
    input  logic       rst_n,
    input  logic       dwa_en,
    input  logic       dither_en,
    input  logic [7:0] thermometer,   // comparator k high above threshold k
    output logic [7:0] select,        // unit k to refp in phase 2
    output logic [3:0] code,          // y[n] during cycle n + 1
    output logic [1:0] dither_high,
    output logic [1:0] dither_low,
    output logic [7:0] rotation       // line r high: comparator k on threshold (k + r) mod 8
);

  logic [3:0]  count;
  logic [3:0]  level;
  logic [7:0]  ordered;
  logic [7:0]  held;
  logic [15:0] rotated;
  logic        started;
  logic [2:0]  pointer;
  logic [2:0]  start;
  logic [15:0] random;
  logic        feedback;
  logic [2:0]  turn;

  // count rather than decode the thermometer code, so a bubble cannot break the pointer's step
  always_comb begin
    count = 4'd0;
    for (int unit = 0; unit < 8; unit++) count = count + {3'd0, thermometer[unit]};
  end

  // Hold four units (no differential charge) from reset until the first clk edge: reset holds
  // phase 2, and the comparators' latches are stale until the first strobe.
  assign level = started ? count : 4'd4;

  // ORDERED DECISIONS
  // Sort the decisions for the selection: ordered[j] is high while more than j comparators fired,
  // a code with no bubble, six AND-OR levels deep. Selecting from the count instead took 7.0 ns
  // of the 5 ns from decision to DAC (slow corner, routed). Batcher's odd-even merge, a level a line.
  function automatic logic [7:0] exchange(input logic [7:0] bits, input int lower, input int upper);
    exchange = bits;
    exchange[lower] = bits[lower] | bits[upper];
    exchange[upper] = bits[lower] & bits[upper];
  endfunction

  always_comb begin
    ordered = thermometer;
    ordered = exchange(ordered, 0, 1); ordered = exchange(ordered, 2, 3); ordered = exchange(ordered, 4, 5); ordered = exchange(ordered, 6, 7);
    ordered = exchange(ordered, 0, 2); ordered = exchange(ordered, 1, 3); ordered = exchange(ordered, 4, 6); ordered = exchange(ordered, 5, 7);
    ordered = exchange(ordered, 1, 2); ordered = exchange(ordered, 5, 6);
    ordered = exchange(ordered, 0, 4); ordered = exchange(ordered, 1, 5); ordered = exchange(ordered, 2, 6); ordered = exchange(ordered, 3, 7);
    ordered = exchange(ordered, 2, 4); ordered = exchange(ordered, 3, 5);
    ordered = exchange(ordered, 1, 2); ordered = exchange(ordered, 3, 4); ordered = exchange(ordered, 5, 6);
  end

  // UNIT SELECTION
  // rotate the level's units up from the pointer: unit k takes held[(k - start) mod 8]
  assign held    = started ? ordered : 8'h0f;
  assign start   = dwa_en ? pointer : 3'd0;
  assign rotated = {held, held} << start;
  assign select  = rotated[15:8];

  // DITHER SEQUENCE
  // leave the all-zero state too: an unreset register (d_cosim sees no reset edge at time zero) would lock there
  assign feedback = random[15] ^ random[13] ^ random[12] ^ random[10] ^ (random == 16'd0);

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= 1'b0;
      pointer <= 3'd0;
      code    <= 4'd4;
      random  <= 16'hace1;
    end else begin
      started <= 1'b1;
      pointer <= dwa_en ? pointer + level[2:0] : 3'd0;
      code    <= level;
      random  <= {random[14:0], feedback};
    end
  end

  assign dither_high = dither_en ? {random[7], random[0]} : 2'b00;
  assign dither_low  = dither_en ? ~{random[7], random[0]} : 2'b00;

  // THRESHOLD ROTATION
  // Move on the strobe's rising edge, while every reference gate is held by its sampling switch.
  // Bits five apart share none with the previous state's, nor with the dither bits of the same cycle.
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) turn <= 3'd0;
    else turn <= {random[14], random[9], random[4]};
  end

  // decoded from three bits, so one-hot from any state
  assign rotation = 8'd1 << turn;

endmodule
