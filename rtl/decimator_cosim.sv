`timescale 1ns / 1ps

// one vector each way, because d_cosim maps ports in order and vlnggen reorders them
module decimator_cosim (
    input  logic [8:0]  din,
    output logic [16:0] dout
);

  decimator decimator (
      .clk  (din[8]),
      .rst_n(din[7]),
      .tuned(din[6]),
      .bits (din[5:2]),
      .ratio(din[1:0]),
      .word (dout[15:0]),
      .valid(dout[16])
  );

endmodule
