`timescale 1ns / 1ps

module core_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bits,
    input  logic        cmp,
    input  logic        cmpb,
    output logic [12:0] word,
    output logic        valid,
    output logic [4:0]  code,
    output logic        charge,
    output logic        reset,
    output logic        strobe,
    output logic        tuned
);

  // the decimator is held in reset until tuned, because the loop's words mean nothing
  // before the code is set. the edge that raises tuned registers its first frame.
  logic decimator_rst_n;

  assign decimator_rst_n = rst_n & tuned;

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

  decimator decimator (
      .clk  (clk),
      .rst_n(decimator_rst_n),
      .bits (bits),
      .word (word),
      .valid(valid)
  );

endmodule
