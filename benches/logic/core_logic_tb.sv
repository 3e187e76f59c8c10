`timescale 1ns / 1ps

module core_logic_tb;

  localparam int ROWS_MAX = 1 << 16;

  logic        clk;
  logic        rst_n;
  logic [3:0]  bits;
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

  logic [6:0]  stimulus[ROWS_MAX];
  logic [25:0] expected[ROWS_MAX];

  int target;
  int skip_at;
  int skip_count;

  string stimulus_file;
  string expected_file;
  string cases_file;
  int    rows;
  int    row = 0;
  int    cases = 0;
  int    checked = 0;
  int    mismatches = 0;

  core_logic dut (
      .clk   (clk),
      .rst_n (rst_n),
      .bits  (bits),
      .ratio (ratio),
      .word  (word),
      .valid (valid),
      .cmp   (cmp),
      .cmpb  (cmpb),
      .reset (reset),
      .charge(charge),
      .strobe(strobe),
      .code  (code),
      .tuned (tuned)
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

  initial begin
    clk = 1'b0;
    forever #10 clk = ~clk;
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
        || rows < 1 || rows > ROWS_MAX) begin
      $display("core_logic_tb: needs +stimulus=FILE +expected=FILE +cases=FILE +rows=N");
      $fatal(1);
    end
    $readmemh(stimulus_file, stimulus, 0, rows - 1);
    $readmemh(expected_file, expected, 0, rows - 1);
    handle = $fopen(cases_file, "r");
    if (handle == 0) begin
      $display("core_logic_tb: can't open %s", cases_file);
      $fatal(1);
    end

    // each case line: target skip_at skip_count rows, its rows starting in reset
    rst_n = 1'b0;
    target = 0;
    skip_at = 0;
    skip_count = 0;
    while ($fscanf(handle, "%d %d %d %d\n", target, skip_at, skip_count, length) == 4) begin
      if (length < 1 || row + length > rows) begin
        $display("core_logic_tb: case %0d runs past the rows", cases);
        $fatal(1);
      end
      cases++;
      repeat (length) begin
        {ratio, rst_n, bits} = stimulus[row];
        @(negedge clk);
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
