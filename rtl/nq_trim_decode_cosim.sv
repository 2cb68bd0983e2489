// ==============================================================================
// nq_trim_decode_cosim.sv  decoder wrapper for the mixed-signal runs
// ==============================================================================

// ngspice's d_cosim maps one input and one output vector, most significant
// bit first, and Icarus needs a timescale to run under it.
`timescale 1ns / 1ps

module nq_trim_decode_cosim (
  input  logic [4:0] code,
  output logic [8:0] lines
);

  nq_trim_decode decode (
    .code  (code),
    .therm (lines[6:0]),
    .bin   (lines[8:7])
  );

endmodule
