`timescale 1ns / 1ps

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

  rctune tuner (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp   (cmp),
      .cmpb  (cmpb),
      .reset (reset),
      .charge(charge),
      .strobe(strobe),
      .code  (code),
      .tuned (tuned)
  );

  // the decimator is held cleared until tuned, because the loop's words mean nothing
  // before the code is set. the edge that raises tuned registers its first frame.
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
