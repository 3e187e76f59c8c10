`timescale 1ns / 1ps

module decimator_tb #(
    parameter int PATHS = 4
);

  localparam int ROWS_MAX = 1 << 16;

  logic             clk;
  logic             rst_n;
  logic [PATHS-1:0] bits;
  logic [1:0]       ratio;
  logic [15:0]      word;
  logic             valid;

  logic [PATHS+2:0] stimulus[ROWS_MAX];
  logic [16:0]      expected[ROWS_MAX];

  string stimulus_file;
  string expected_file;
  int    rows;
  int    checked = 0;
  int    words = 0;
  int    mismatches = 0;

  // tuned is held high here; the logic top's bench covers the wait for it
  if (PATHS == 8) begin : eight_paths
    decimator8 dut (
        .clk  (clk),
        .rst_n(rst_n),
        .tuned(1'b1),
        .bits (bits),
        .ratio(ratio),
        .word (word),
        .valid(valid)
    );
  end else begin : four_paths
    decimator dut (
        .clk  (clk),
        .rst_n(rst_n),
        .tuned(1'b1),
        .bits (bits),
        .ratio(ratio),
        .word (word),
        .valid(valid)
    );
  end

  initial begin
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  // valid and the held word on every row, and words counted where valid is expected
  task automatic compare(input int row);
    logic        want_valid;
    logic [15:0] want_word;
    {want_valid, want_word} = expected[row];
    checked++;
    if (valid !== want_valid) begin
      mismatches++;
      if (mismatches <= 10) $display("row %0d: valid %b, expected %b", row, valid, want_valid);
    end else begin
      if (want_valid) words++;
      if (word !== want_word) begin
        mismatches++;
        if (mismatches <= 10) $display("row %0d: word %0d, expected %0d", row, word, want_word);
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("expected=%s", expected_file)
        || !$value$plusargs("rows=%d", rows) || rows < 1 || rows > ROWS_MAX) begin
      $display("decimator_tb: needs +stimulus=FILE +expected=FILE +rows=N");
      $fatal(1);
    end
    $readmemh(stimulus_file, stimulus, 0, rows - 1);
    $readmemh(expected_file, expected, 0, rows - 1);

    // inputs change at the falling edge, half a cycle from the edge that registers them
    {ratio, rst_n, bits} = stimulus[0];
    for (int row = 0; row < rows; row++) begin
      @(negedge clk);
      compare(row);
      if (row + 1 < rows) {ratio, rst_n, bits} = stimulus[row+1];
    end

    $display("checked = %0d", checked);
    $display("words = %0d", words);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
