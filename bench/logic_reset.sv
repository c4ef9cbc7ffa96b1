// ==============================================================================
// logic_reset.sv  Reset test of the notch tuner in Icarus
// ==============================================================================

`timescale 1ns / 1ps

module logic_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       bit_in = 1'b0;
  logic [6:0] code_start = 7'd85;
  logic [6:0] code;
  logic       settled, dither, dither_en;
  integer     unknowns = 0;
  integer     seed = 11;

  always #31.25 clk = ~clk;

  notch_tuner dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .bit_in(bit_in),
    .code_start(code_start), .code(code), .settled(settled),
    .dither(dither), .dither_en(dither_en)
  );

  function automatic integer unknown_bits();
    unknown_bits = 0;
    for (integer k = 0; k < 7; k = k + 1)
      unknown_bits = unknown_bits + (code[k] !== 1'b0 && code[k] !== 1'b1);
    unknown_bits = unknown_bits + (settled !== 1'b0 && settled !== 1'b1);
    unknown_bits = unknown_bits + (dither !== 1'b0 && dither !== 1'b1);
    unknown_bits = unknown_bits + (dither_en !== 1'b0 && dither_en !== 1'b1);
  endfunction

  // Registers start unknown in Icarus; every output must be known from the
  // first clock in reset to the end of a run with random bits.
  initial begin
    repeat (2) @(posedge clk);
    #1 unknowns = unknown_bits();
    rst_n = 1'b1;
    @(posedge clk);
    enable = 1'b1;
    repeat (6000) begin
      @(negedge clk);
      bit_in = $random(seed);
      if (unknown_bits() > unknowns)
        unknowns = unknown_bits();
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
