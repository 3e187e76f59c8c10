`timescale 1ns / 1ps

// one vector each way, because d_cosim maps ports in order and vlnggen reorders them
module core_logic_cosim (
    input  logic [7:0]  din,
    output logic [22:0] dout
);

  core_logic core_logic (
      .clk   (din[7]),
      .rst_n (din[6]),
      .cmp   (din[5]),
      .cmpb  (din[4]),
      .bits  (din[3:0]),
      .word  (dout[12:0]),
      .valid (dout[13]),
      .reset (dout[14]),
      .charge(dout[15]),
      .strobe(dout[16]),
      .code  (dout[21:17]),
      .tuned (dout[22])
  );

endmodule
