`timescale 1ns / 1ps

module reset_tb;

  localparam int UNKNOWN_EDGES = 2;
  localparam int RESET_EDGES = 4;
  localparam int CYCLES = 256;

  logic        clk;
  logic        rst_n;
  logic [3:0]  bits;
  logic [1:0]  ratio;
  logic [1:0]  reset_ratio;
  logic        cmp;
  logic        cmpb;

  logic [15:0] word;
  logic        valid;

  logic        tuner_reset;
  logic        tuner_charge;
  logic        tuner_strobe;
  logic [4:0]  tuner_code;
  logic        tuner_tuned;

  logic [15:0] top_word;
  logic        top_valid;
  logic        top_reset;
  logic        top_charge;
  logic        top_strobe;
  logic [4:0]  top_code;
  logic        top_tuned;

  int seed = 7;
  int samples = 0;
  int decimator_unknown = 0;
  int tuner_unknown = 0;
  int top_unknown = 0;

  // the decimator alone runs from the release, as if tuned were high throughout
  decimator decimator (
      .clk  (clk),
      .rst_n(rst_n),
      .tuned(1'b1),
      .bits (bits),
      .ratio(ratio),
      .word (word),
      .valid(valid)
  );

  rctune tuner (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp   (cmp),
      .cmpb  (cmpb),
      .reset (tuner_reset),
      .charge(tuner_charge),
      .strobe(tuner_strobe),
      .code  (tuner_code),
      .tuned (tuner_tuned)
  );

  core_logic top (
      .clk   (clk),
      .rst_n (rst_n),
      .bits  (bits),
      .ratio (ratio),
      .cmp   (cmp),
      .cmpb  (cmpb),
      .word  (top_word),
      .valid (top_valid),
      .code  (top_code),
      .charge(top_charge),
      .reset (top_reset),
      .strobe(top_strobe),
      .tuned (top_tuned)
  );

  initial begin
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  function automatic int unknown(input logic [31:0] value, input int width);
    int count = 0;
    for (int index = 0; index < width; index++) begin
      if (value[index] === 1'bx || value[index] === 1'bz) count++;
    end
    return count;
  endfunction

  task automatic count_unknown;
    decimator_unknown += unknown(32'({valid, word}), 17);
    tuner_unknown += unknown(32'({tuner_tuned, tuner_code, tuner_strobe, tuner_charge, tuner_reset}), 9);
    top_unknown += unknown(32'({top_tuned, top_code, top_strobe, top_charge, top_reset, top_valid, top_word}), 26);
    samples++;
  endtask

  // random inputs, the comparator's pair included, so that a decision can come at any strobe;
  // the ratio stays at its code in reset and is random after the release
  task automatic shuffle;
    bits = 4'($random(seed));
    {cmp, cmpb} = 2'($random(seed));
    ratio = rst_n === 1'b1 ? 2'($random(seed)) : reset_ratio;
  endtask

  initial begin
    if (!$value$plusargs("ratio=%d", reset_ratio)) begin
      $display("reset_tb: needs +ratio=CODE");
      $fatal(1);
    end

    // registers start as x, and rst_n, the ratio and the comparator too for the first edges
    rst_n = 1'bx;
    ratio = 2'bxx;
    bits = 4'($random(seed));
    {cmp, cmpb} = 2'bxx;
    repeat (UNKNOWN_EDGES) @(negedge clk) bits = 4'($random(seed));

    rst_n = 1'b0;
    ratio = reset_ratio;
    repeat (RESET_EDGES) @(negedge clk) shuffle();

    // the first count is of the outputs that the last reset edge left
    rst_n = 1'b1;
    count_unknown();
    repeat (CYCLES) begin
      @(negedge clk);
      count_unknown();
      shuffle();
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknown_decimator = %0d", decimator_unknown);
    $display("reset_unknown_tuner = %0d", tuner_unknown);
    $display("reset_unknown_top = %0d", top_unknown);
    $display("reset_unknown = %0d", decimator_unknown + tuner_unknown + top_unknown);
    $finish;
  end

endmodule
