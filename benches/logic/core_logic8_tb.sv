`timescale 1ns / 1ps

module core_logic8_tb;

  localparam int ROWS_MAX = 1 << 16;
  localparam int STATES = 8;
  localparam realtime STATE_NS = 2.5;

  logic        clk50;
  logic        retime0;
  logic        retime1;
  logic        rst_n;
  logic [7:0]  bits;
  logic [1:0]  ratio;
  logic        cmp;
  logic        cmpb;
  logic [15:0] word;
  logic        valid;
  logic [4:0]  code;
  logic        charge;
  logic        reset;
  logic        strobe;
  logic        tuned;

  logic [10:0] stimulus[ROWS_MAX];
  logic [25:0] expected[ROWS_MAX];

  int target;
  int skip_at;
  int skip_count;

  string   stimulus_file;
  string   expected_file;
  string   cases_file;
  realtime decision_ns;
  int      rows;
  int      row = 0;
  int      cases = 0;
  int      checked = 0;
  int      mismatches = 0;
  logic    ready = 1'b0;

  core_logic8 dut (
      .clk50  (clk50),
      .rst_n  (rst_n),
      .bits   (bits),
      .retime0(retime0),
      .retime1(retime1),
      .ratio  (ratio),
      .word   (word),
      .valid  (valid),
      .cmp    (cmp),
      .cmpb   (cmpb),
      .reset  (reset),
      .charge (charge),
      .strobe (strobe),
      .code   (code),
      .tuned  (tuned)
  );

  replica_comparator comparator (
      .rst_n     (rst_n),
      .strobe    (strobe),
      .code      (code),
      .target    (target),
      .skip_at   (skip_at),
      .skip_count(skip_count),
      .cmp       (cmp),
      .cmpb      (cmpb)
  );

  // the phase generator's lines: frame f holds the bits of row f, bit k changing at its
  // comparator's decision in state k. clk50 rises at state 3, retime0 at state 5 and
  // retime1 at state 1. clk50 starts in frame 1, so that its first edge reads frame 0.
  initial begin
    clk50 = 1'b0;
    retime0 = 1'b0;
    retime1 = 1'b0;
    bits = 'x;
    wait (ready);
    for (int frame = 0; ; frame++) begin
      for (int state = 0; state < STATES; state++) begin
        case (state)
          1: {retime1, retime0} = 2'b10;
          3: clk50 = frame > 0;
          5: {retime1, retime0} = 2'b01;
          7: clk50 = 1'b0;
          default: ;
        endcase
        // both delays are checked nonzero at the start
        /* verilator lint_off ZERODLY */
        #(decision_ns);
        if (frame < rows) bits[state] = stimulus[frame][state];
        #(STATE_NS - decision_ns);
        /* verilator lint_on ZERODLY */
      end
    end
  end

  task automatic compare(input int index);
    logic [25:0] outputs;
    outputs = {tuned, code, strobe, charge, reset, valid, word};
    checked++;
    if (outputs !== expected[index]) begin
      mismatches++;
      if (mismatches <= 10)
        $display("row %0d target %0d skip %0d+%0d ratio %0d: tuned %b code %0d valid %b word %0d, expected %h",
                 index, target, skip_at, skip_count, ratio, tuned, code, valid, word, expected[index]);
    end
  endtask

  initial begin
    int handle;
    int length;
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("expected=%s", expected_file)
        || !$value$plusargs("cases=%s", cases_file) || !$value$plusargs("rows=%d", rows)
        || !$value$plusargs("decision_ns=%f", decision_ns)
        || rows < 1 || rows > ROWS_MAX || decision_ns <= 0 || decision_ns >= STATE_NS / 2) begin
      $display("core_logic8_tb: needs +stimulus=FILE +expected=FILE +cases=FILE +rows=N +decision_ns=T, T within 1.25 ns");
      $fatal(1);
    end
    $readmemh(stimulus_file, stimulus, 0, rows - 1);
    $readmemh(expected_file, expected, 0, rows - 1);
    handle = $fopen(cases_file, "r");
    if (handle == 0) begin
      $display("core_logic8_tb: can't open %s", cases_file);
      $fatal(1);
    end

    // each case line: target skip_at skip_count rows, its rows starting in reset; a row's
    // rst_n and ratio change at the clk50 falling edge ahead of the edge that reads its frame
    rst_n = 1'b0;
    target = 0;
    skip_at = 0;
    skip_count = 0;
    ready = 1'b1;
    while ($fscanf(handle, "%d %d %d %d\n", target, skip_at, skip_count, length) == 4) begin
      if (length < 1 || row + length > rows) begin
        $display("core_logic8_tb: case %0d runs past the rows", cases);
        $fatal(1);
      end
      cases++;
      repeat (length) begin
        {ratio, rst_n} = stimulus[row][10:8];
        @(negedge clk50);
        compare(row);
        row++;
      end
    end
    $fclose(handle);

    $display("cases = %0d", cases);
    $display("checked = %0d", checked);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
