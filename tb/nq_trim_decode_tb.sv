// ==============================================================================
// nq_trim_decode_tb.sv  trim decoder against its own model
// ==============================================================================

`timescale 1ns / 1ps

module nq_trim_decode_tb;

  logic [4:0] code;
  logic [6:0] therm;
  logic [1:0] bin;

  int checked  = 0;
  int failures = 0;
  int unknowns = 0;

  nq_trim_decode decode (
    .code  (code),
    .therm (therm),
    .bin   (bin)
  );

  // ----------------------------------------------------------------------------
  // Model
  // ----------------------------------------------------------------------------

  // Four units for each step of the upper three bits, one line a step, then
  // the lower two bits as binary weights.
  function automatic logic [8:0] model(input int value);
    int         fours = value / 4;
    logic [6:0] lines = '0;

    for (int line = 0; line < fours; line++)
      lines[line] = 1'b1;
    return {2'(value % 4), lines};
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic check(input int value);
    logic [8:0] expected;

    code = 5'(value);
    #1;
    expected = model(value);
    checked++;

    // Icarus 13 reads $isunknown as true inside a condition, so an unknown bit
    // is found by the reduction XOR instead.
    if ((^{bin, therm}) === 1'bx) begin
      unknowns++;
      $display("code %0d: unknown output bin=%b therm=%b", value, bin, therm);
    end
    if ({bin, therm} !== expected) begin
      failures++;
      $display("code %0d: bin=%b therm=%b, expected bin=%b therm=%b",
               value, bin, therm, expected[8:7], expected[6:0]);
    end
  endtask

  // Every code rising, then falling, so each line is seen to switch both ways.
  initial begin
    for (int value = 0; value < 32; value++)
      check(value);
    for (int value = 31; value >= 0; value--)
      check(value);

    $display("summary: checked=%0d failures=%0d unknowns=%0d", checked, failures, unknowns);
    $finish;
  end

endmodule
