`timescale 1ns / 1ps

module replica_comparator (
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [4:0] code,
    input  int         target,
    input  int         skip_at,
    input  int         skip_count,
    output logic       cmp,
    output logic       cmpb
);

  int   strobes;
  logic last_strobe;

  // one process drives the outputs: a decision 1 ns after strobe rises, both low again
  // 0.5 ns after it falls, and strobes count from the release
  initial begin
    cmp = 1'b0;
    cmpb = 1'b0;
    strobes = 0;
    last_strobe = 1'b0;
    forever begin
      @(strobe or rst_n);
      if (rst_n !== 1'b1) strobes = 0;
      if (strobe !== last_strobe) begin
        last_strobe = strobe;
        if (strobe === 1'b1) begin
          #1;
          if (strobes >= skip_at && strobes - skip_at < skip_count) begin
            cmp  = 1'b0;
            cmpb = 1'b0;
          end else begin
            // target in eighths of a code, and the replica half a step below the loop's capacitors
            cmp  = 8 * int'(code) - 4 < target;
            cmpb = !cmp;
          end
          strobes++;
        end else begin
          #0.5;
          cmp  = 1'b0;
          cmpb = 1'b0;
        end
      end
    end
  end

endmodule
