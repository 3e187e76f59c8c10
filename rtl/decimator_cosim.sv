`timescale 1ns / 1ps

// one vector each way, because d_cosim maps ports in order and vlnggen reorders them
module decimator_cosim (
    input  logic [5:0]  din,
    output logic [13:0] dout
);

  decimator decimator (
      .clk  (din[5]),
      .rst_n(din[4]),
      .bits (din[3:0]),
      .word (dout[12:0]),
      .valid(dout[13])
  );

endmodule
