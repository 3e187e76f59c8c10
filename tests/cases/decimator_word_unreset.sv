`timescale 1ns / 1ps

// reset test case: the word register has no reset and loads only from its own value,
// so its 16 bits stay x
module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tuned,
    input  logic [3:0]  bits,
    input  logic [1:0]  ratio,
    output logic [15:0] word,
    output logic        valid
);

  always_ff @(posedge clk) begin
    word  <= word + 16'(bits);
    valid <= rst_n && tuned && ratio != 2'd3;
  end

endmodule
