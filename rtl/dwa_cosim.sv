// The DWA logic behind one input vector and one output vector, for ngspice's d_cosim.
module dwa_cosim (
    input  logic [12:0] inputs,    // strobe dither_en dwa_en rst_n clk thermometer[7:0]
    output logic [23:0] outputs    // rotation[7:0] dither_low[1:0] dither_high[1:0] code[3:0] select[7:0]
);

  dwa core (
      .clk        (inputs[8]),
      .strobe     (inputs[12]),
      .rst_n      (inputs[9]),
      .dwa_en     (inputs[10]),
      .dither_en  (inputs[11]),
      .thermometer(inputs[7:0]),
      .select     (outputs[7:0]),
      .code       (outputs[11:8]),
      .dither_high(outputs[13:12]),
      .dither_low (outputs[15:14]),
      .rotation   (outputs[23:16])
  );

endmodule
