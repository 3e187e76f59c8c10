`timescale 1ns / 1ps

module reset_tb;

  localparam int UNKNOWN_EDGES = 2;
  localparam int RESET_EDGES = 4;
  localparam int CYCLES = 256;

  logic        clk;
  logic        rst_n;
  logic [3:0]  bits;
  logic [12:0] word;
  logic        valid;

  int seed = 7;
  int unknown = 0;
  int samples = 0;

  decimator dut (
      .clk  (clk),
      .rst_n(rst_n),
      .bits (bits),
      .word (word),
      .valid(valid)
  );

  initial begin
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  task automatic count_unknown;
    logic [13:0] outputs;
    outputs = {valid, word};
    for (int index = 0; index < 14; index++) begin
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
    end
    samples++;
  endtask

  initial begin
    // registers start as x, and rst_n too for the first edges
    rst_n = 1'bx;
    bits = 4'($random(seed));
    repeat (UNKNOWN_EDGES) @(negedge clk) bits = 4'($random(seed));

    rst_n = 1'b0;
    repeat (RESET_EDGES) @(negedge clk) bits = 4'($random(seed));

    // the first count is of the outputs that the last reset edge left
    rst_n = 1'b1;
    count_unknown();
    repeat (CYCLES) begin
      @(negedge clk);
      count_unknown();
      bits = 4'($random(seed));
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
