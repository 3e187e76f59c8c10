`timescale 1ns / 1ps

// one vector each way, because d_cosim maps ports in order and vlnggen reorders them;
// the ratio sits last, as on the four-path wrapper
module core_logic8_cosim (
    input  logic [15:0] din,
    output logic [25:0] dout
);

  core_logic8 core_logic8 (
      .clk50  (din[15]),
      .rst_n  (din[14]),
      .cmp    (din[13]),
      .cmpb   (din[12]),
      .retime0(din[11]),
      .retime1(din[10]),
      .bits   (din[9:2]),
      .ratio  (din[1:0]),
      .word   (dout[15:0]),
      .valid  (dout[16]),
      .reset  (dout[17]),
      .charge (dout[18]),
      .strobe (dout[19]),
      .code   (dout[24:20]),
      .tuned  (dout[25])
  );

endmodule
