`timescale 1ns / 1ps

// the eight-path variant's decimator, which is rtl/decimator.sv with eight integrator
// steps a cycle. it is a module of its own because any change to decimator.sv, a parameter
// alone included, moves the four-path flow's slacks.
module decimator8 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tuned,
    input  logic [7:0]  bits,
    input  logic [1:0]  ratio,
    output logic [15:0] word,
    output logic        valid
);

  // sinc3 over 32 samples has a gain of 32768, so 16 bits hold every result at each
  // ratio and modulo arithmetic in the integrators and combs is exact

  localparam logic [1:0] BY_16 = 2'd0;
  localparam logic [1:0] BY_8 = 2'd1;
  localparam logic [1:0] BY_32 = 2'd2;

  logic [7:0]  sample;
  logic [1:0]  held_ratio;
  logic        clear;
  logic        last;
  logic [15:0] integ1, integ2, integ3;
  logic [15:0] next1, next2, next3;
  logic [15:0] comb1, comb2, comb3;
  logic [15:0] diff1, diff2, diff3;
  logic [1:0]  phase;

  // the retimed bits go straight into flops, which take no reset, as on four paths
  always_ff @(posedge clk) sample <= bits;

  // ratio taken up while rst_n is low, so a later change waits for the next reset
  always_ff @(posedge clk) begin
    if (!rst_n) held_ratio <= ratio;
  end

  // the fourth code is refused: the filter stays cleared, valid low and the word 0
  assign clear = !rst_n || !tuned || held_ratio == 2'd3;

  // word boundary every 1, 2 or 4 cycles
  assign last = held_ratio == BY_16 ? phase[0] :
                held_ratio == BY_8  ? 1'b1 :
                held_ratio == BY_32 ? &phase : 1'b0;

  // eight integrator steps a cycle in closed form, sample[0] first. sample k adds 8 - k to
  // the second integrator and (8 - k) (9 - k) / 2 to the third, and the first integrator
  // adds 8 and 36 times itself.
  logic [15:0] weight1, weight2, weight3;

  assign weight1 = 16'(sample[0]) + 16'(sample[1]) + 16'(sample[2]) + 16'(sample[3])
                 + 16'(sample[4]) + 16'(sample[5]) + 16'(sample[6]) + 16'(sample[7]);
  assign weight2 = 16'(8 * sample[0]) + 16'(7 * sample[1]) + 16'(6 * sample[2]) + 16'(5 * sample[3])
                 + 16'(4 * sample[4]) + 16'(3 * sample[5]) + 16'(2 * sample[6]) + 16'(sample[7]);
  assign weight3 = 16'(36 * sample[0]) + 16'(28 * sample[1]) + 16'(21 * sample[2]) + 16'(15 * sample[3])
                 + 16'(10 * sample[4]) + 16'(6 * sample[5]) + 16'(3 * sample[6]) + 16'(sample[7]);

  assign next1 = integ1 + weight1;
  assign next2 = integ2 + (integ1 << 3) + weight2;
  assign next3 = integ3 + (integ2 << 3) + (integ1 << 5) + (integ1 << 2) + weight3;

  assign diff1 = next3 - comb1;
  assign diff2 = diff1 - comb2;
  assign diff3 = diff2 - comb3;

  always_ff @(posedge clk) begin
    if (clear) begin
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
      valid  <= last;
      if (last) begin
        comb1 <= next3;
        comb2 <= diff1;
        comb3 <= diff2;
        word  <= diff3;
      end
    end
  end

endmodule
