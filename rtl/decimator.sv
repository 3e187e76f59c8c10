`timescale 1ns / 1ps

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bits,
    output logic [12:0] word,
    output logic        valid
);

  // sinc3 over 16 samples has a gain of 4096, so 13 bits hold every result and
  // modulo arithmetic in the integrators and combs is exact

  logic [3:0]  sample;
  logic [12:0] integ1, integ2, integ3;
  logic [12:0] next1, next2, next3;
  logic [12:0] comb1, comb2, comb3;
  logic [12:0] diff1, diff2, diff3;
  logic [1:0]  phase;

  // the bits arrive late in the cycle, so they go straight into flops; these take no
  // reset, which would put a gate ahead of them
  always_ff @(posedge clk) sample <= bits;

  // four integrator steps a cycle in closed form, sample[0] first
  logic [12:0] weight1, weight2, weight3;

  assign weight1 = 13'(sample[0]) + 13'(sample[1]) + 13'(sample[2]) + 13'(sample[3]);
  assign weight2 = 13'(4 * sample[0]) + 13'(3 * sample[1]) + 13'(2 * sample[2]) + 13'(sample[3]);
  assign weight3 = 13'(10 * sample[0]) + 13'(6 * sample[1]) + 13'(3 * sample[2]) + 13'(sample[3]);

  assign next1 = integ1 + weight1;
  assign next2 = integ2 + (integ1 << 2) + weight2;
  assign next3 = integ3 + (integ2 << 2) + (integ1 << 3) + (integ1 << 1) + weight3;

  assign diff1 = next3 - comb1;
  assign diff2 = diff1 - comb2;
  assign diff3 = diff2 - comb3;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      comb1  <= '0;
      comb2  <= '0;
      comb3  <= '0;
      phase  <= '0;
      word   <= '0;
      valid  <= 1'b0;
    end else begin
      integ1 <= next1;
      integ2 <= next2;
      integ3 <= next3;
      phase  <= phase + 2'd1;
      valid  <= (phase == 2'd3);
      if (phase == 2'd3) begin
        comb1 <= next3;
        comb2 <= diff1;
        comb3 <= diff2;
        word  <= diff3;
      end
    end
  end

endmodule
