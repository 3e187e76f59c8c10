`timescale 1ns / 1ps

module reset8_tb;

  localparam int UNKNOWN_EDGES = 2;
  localparam int RESET_EDGES = 4;
  localparam int CYCLES = 256;
  localparam int STATES = 8;
  localparam realtime STATE_NS = 2.5;
  localparam realtime DECISION_NS = 0.5;

  logic        clk50;
  logic        retime0;
  logic        retime1;
  logic        rst_n;
  logic [7:0]  bits;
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
  int bit_seed = 5;
  int samples = 0;
  int decimator_unknown = 0;
  int tuner_unknown = 0;
  int top_unknown = 0;

  // the decimator alone runs from the release on the raw bits, as if tuned were high throughout
  decimator8 decimator (
      .clk  (clk50),
      .rst_n(rst_n),
      .tuned(1'b1),
      .bits (bits),
      .ratio(ratio),
      .word (word),
      .valid(valid)
  );

  rctune tuner (
      .clk   (clk50),
      .rst_n (rst_n),
      .cmp   (cmp),
      .cmpb  (cmpb),
      .reset (tuner_reset),
      .charge(tuner_charge),
      .strobe(tuner_strobe),
      .code  (tuner_code),
      .tuned (tuner_tuned)
  );

  core_logic8 top (
      .clk50  (clk50),
      .rst_n  (rst_n),
      .bits   (bits),
      .retime0(retime0),
      .retime1(retime1),
      .ratio  (ratio),
      .cmp    (cmp),
      .cmpb   (cmpb),
      .word   (top_word),
      .valid  (top_valid),
      .code   (top_code),
      .charge (top_charge),
      .reset  (top_reset),
      .strobe (top_strobe),
      .tuned  (top_tuned)
  );

  // the phase generator's lines and a random bit at each decision, from the first frame
  initial begin
    clk50 = 1'b0;
    retime0 = 1'b0;
    retime1 = 1'b0;
    bits = 'x;
    forever begin
      for (int state = 0; state < STATES; state++) begin
        case (state)
          1: {retime1, retime0} = 2'b10;
          3: clk50 = 1'b1;
          5: {retime1, retime0} = 2'b01;
          7: clk50 = 1'b0;
          default: ;
        endcase
        #(DECISION_NS);
        bits[state] = 1'($random(bit_seed));
        #(STATE_NS - DECISION_NS);
      end
    end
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

  // the comparator's pair is random, so that a decision can come at any strobe; the ratio
  // stays at its code in reset and is random after the release
  task automatic shuffle;
    {cmp, cmpb} = 2'($random(seed));
    ratio = rst_n === 1'b1 ? 2'($random(seed)) : reset_ratio;
  endtask

  initial begin
    if (!$value$plusargs("ratio=%d", reset_ratio)) begin
      $display("reset8_tb: needs +ratio=CODE");
      $fatal(1);
    end

    // registers start as x, and rst_n, the ratio and the comparator too for the first edges
    rst_n = 1'bx;
    ratio = 2'bxx;
    {cmp, cmpb} = 2'bxx;
    repeat (UNKNOWN_EDGES) @(negedge clk50);

    rst_n = 1'b0;
    ratio = reset_ratio;
    repeat (RESET_EDGES) @(negedge clk50) shuffle();

    // the first count is of the outputs that the last reset edge left
    rst_n = 1'b1;
    count_unknown();
    repeat (CYCLES) begin
      @(negedge clk50);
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
