`timescale 1ns / 1ps

// one vector each way, because d_cosim maps ports in order and vlnggen reorders them;
// the ratio sits last so that a deck which leaves it unconnected divides by 16
module core_logic_cosim (
    input  logic [9:0]  din,
    output logic [25:0] dout
);

  core_logic core_logic (
      .clk   (din[9]),
      .rst_n (din[8]),
      .cmp   (din[7]),
      .cmpb  (din[6]),
      .bits  (din[5:2]),
      .ratio (din[1:0]),
      .word  (dout[15:0]),
      .valid (dout[16]),
      .reset (dout[17]),
      .charge(dout[18]),
      .strobe(dout[19]),
      .code  (dout[24:20]),
      .tuned (dout[25])
  );

endmodule
