`timescale 1ns / 1ps

// reset test case: the top's valid is left undriven, so it reads z on every sample

module core_logic8 (
    input  logic        clk50,
    input  logic        rst_n,
    input  logic [7:0]  bits,
    input  logic        retime0,
    input  logic        retime1,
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

  logic [3:0] first_half;
  logic [3:0] second_half;

  // each half of the frame is registered while its four bits are steady: bits 0 to 3 at
  // state 5, bits 4 to 7 at state 1 of the next frame. clk50 at state 3 then reads one
  // whole frame. no reset here, as in the decimator's own input flops.
  always_ff @(posedge retime0) first_half <= bits[3:0];
  always_ff @(posedge retime1) second_half <= bits[7:4];

  rctune tuner (
      .clk   (clk50),
      .rst_n (rst_n),
      .cmp   (cmp),
      .cmpb  (cmpb),
      .reset (reset),
      .charge(charge),
      .strobe(strobe),
      .code  (code),
      .tuned (tuned)
  );

  // held cleared until tuned, as on the four-path top
  decimator8 decimator (
      .clk  (clk50),
      .rst_n(rst_n),
      .tuned(tuned),
      .bits ({second_half, first_half}),
      .ratio(ratio),
      .word (word),
      .valid()
  );

endmodule
