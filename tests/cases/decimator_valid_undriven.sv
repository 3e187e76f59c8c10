`timescale 1ns / 1ps

// reset test case: valid is left undriven, so it reads z on every sample
module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bits,
    output logic [12:0] word,
    output tri          valid
);

  always_ff @(posedge clk) word <= rst_n ? {9'd0, bits} : '0;

endmodule
