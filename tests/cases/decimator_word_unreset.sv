`timescale 1ns / 1ps

// reset test case: the word register has no reset and loads only from its own value,
// so its 13 bits stay x
module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bits,
    output logic [12:0] word,
    output logic        valid
);

  always_ff @(posedge clk) begin
    word  <= word + 13'(bits);
    valid <= rst_n;
  end

endmodule
