`timescale 1ns / 1ps

// one vector each way, because d_cosim maps ports in order and vlnggen reorders them
module rctune_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);

  rctune rctune (
      .clk   (din[3]),
      .rst_n (din[2]),
      .cmp   (din[1]),
      .cmpb  (din[0]),
      .reset (dout[0]),
      .charge(dout[1]),
      .strobe(dout[2]),
      .code  (dout[7:3]),
      .tuned (dout[8])
  );

endmodule
