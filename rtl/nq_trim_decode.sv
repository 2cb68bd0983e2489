// ==============================================================================
// nq_trim_decode.sv  R3 trim code to segment enables
// ==============================================================================

module nq_trim_decode (
  input  logic [4:0] code,
  output logic [6:0] therm,
  output logic [1:0] bin
);

  // four-unit segments
  always_comb begin
    for (int segment = 0; segment < 7; segment++)
      therm[segment] = code[4:2] > 3'(segment);
  end

  // one- and two-unit segments
  assign bin = code[1:0];

endmodule
