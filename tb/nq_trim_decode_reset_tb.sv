// ==============================================================================
// nq_trim_decode_reset_tb.sv  decoder outputs from power-up
// ==============================================================================

`timescale 1ns / 1ps

module nq_trim_decode_reset_tb;

  // The decoder has no reset, so power-up is the code pins driven from time
  // zero. Every output must be known from the first sample on. A copy of the
  // decoder with one code pin undriven must show an unknown line at every
  // sample, which proves that the samples see X and Z at all.
  logic [4:0] code = 5'd0;
  logic [6:0] therm;
  logic [1:0] bin;

  wire  [8:0] floating_lines [5];

  int samples   = 0;
  int unknowns  = 0;
  int unflagged = 0;

  nq_trim_decode decode (
    .code  (code),
    .therm (therm),
    .bin   (bin)
  );

  // ----------------------------------------------------------------------------
  // Copies with one pin undriven
  // ----------------------------------------------------------------------------

  for (genvar pin = 0; pin < 5; pin++) begin : floating
    wire [4:0] pins;
    wire [6:0] lines;
    wire [1:0] weights;

    for (genvar other = 0; other < 5; other++) begin : driven
      if (other != pin)
        assign pins[other] = code[other];
    end

    nq_trim_decode decode (
      .code  (pins),
      .therm (lines),
      .bin   (weights)
    );

    assign floating_lines[pin] = {weights, lines};
  end

  // ----------------------------------------------------------------------------
  // Samples
  // ----------------------------------------------------------------------------

  // Icarus 13 reads $isunknown as true inside a condition, so an unknown bit
  // is found by the reduction XOR instead.
  function automatic bit unknown(input logic [8:0] lines);
    return (^lines) === 1'bx;
  endfunction

  task automatic sample();
    samples++;
    if (unknown({bin, therm})) begin
      unknowns++;
      $display("%0t ps, code %b: unknown output bin=%b therm=%b", $realtime, code, bin, therm);
    end
    for (int pin = 0; pin < 5; pin++) begin
      if (!unknown(floating_lines[pin])) begin
        unflagged++;
        $display("%0t ps, code %b: pin %0d undriven and every line known (%b)",
                 $realtime, code, pin, floating_lines[pin]);
      end
    end
  endtask

  // The first sample is 1 ps after time zero, then every 500 ps, which puts
  // one 1 ps after each code step.
  initial begin
    #0.001;
    forever begin
      sample();
      #0.5;
    end
  end

  // ----------------------------------------------------------------------------
  // Code steps
  // ----------------------------------------------------------------------------

  initial begin
    for (int value = 1; value < 32; value++) begin
      #10;
      code = 5'(value);
    end
    #10;

    $display("summary: samples=%0d unknowns=%0d unflagged=%0d", samples, unknowns, unflagged);
    if (unflagged != 0)
      $fatal(1, "an undriven code pin went unseen, so the unknown count cannot be trusted");
    $finish;
  end

endmodule
