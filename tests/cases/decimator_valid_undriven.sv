`timescale 1ns / 1ps

// reset test case: valid is left undriven, so it reads z on every sample
module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tuned,
    input  logic [3:0]  bits,
    input  logic [1:0]  ratio,
    output logic [15:0] word,
    output tri          valid
);

  always_ff @(posedge clk) word <= rst_n && tuned ? {10'd0, ratio, bits} : '0;

endmodule
