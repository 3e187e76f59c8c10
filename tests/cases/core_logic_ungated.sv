`timescale 1ns / 1ps

// logic bench case: the decimator leaves reset with rst_n, so valid comes before tuned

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

  logic decimator_rst_n;

  assign decimator_rst_n = rst_n;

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
