`timescale 1ns / 1ps

// reset test case: the code register copy that drives code takes no reset and loads only
// from itself, so its five bits stay x

module core_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bits,
    input  logic [1:0]  ratio,
    input  logic        cmp,
    input  logic        cmpb,
    output logic [15:0] word,
    output logic        valid,
    output logic [4:0]  code,
    output logic        charge,
    output logic        reset,
    output logic        strobe,
    output logic        tuned
);

  always_ff @(posedge clk) code <= code;

  rctune tuner (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp   (cmp),
      .cmpb  (cmpb),
      .reset (reset),
      .charge(charge),
      .strobe(strobe),
      .code  (),
      .tuned (tuned)
  );

  decimator decimator (
      .clk  (clk),
      .rst_n(rst_n),
      .tuned(tuned),
      .bits (bits),
      .ratio(ratio),
      .word (word),
      .valid(valid)
  );

endmodule
