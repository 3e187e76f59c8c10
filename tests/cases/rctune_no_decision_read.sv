`timescale 1ns / 1ps

// logic bench case: a strobe with no decision reads as a cleared bit, not as a repeat

module rctune (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       cmpb,
    output logic       reset,
    output logic       charge,
    output logic       strobe,
    output logic [4:0] code,
    output logic       tuned
);

  // one bit takes three clk frames: the replica is reset to vrefn, charged through the
  // replica resistor for exactly one frame, then held while the comparator decides

  typedef enum logic [1:0] {
    RESET,
    CHARGE,
    COMPARE,
    DONE
  } state_t;

  state_t     state;
  logic [2:0] bit_index;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state     <= RESET;
      bit_index <= 3'd4;
      code      <= 5'd16;
      reset     <= 1'b1;
      charge    <= 1'b0;
      strobe    <= 1'b0;
      tuned     <= 1'b0;
    end else begin
      case (state)
        RESET: begin
          state  <= CHARGE;
          reset  <= 1'b0;
          charge <= 1'b1;
        end
        CHARGE: begin
          state  <= COMPARE;
          charge <= 1'b0;
          strobe <= 1'b1;
        end
        COMPARE: begin
          strobe <= 1'b0;
          reset  <= 1'b1;
          state  <= RESET;
          if (1'b1) begin
            if (bit_index == 3'd0) begin
              code  <= cmp ? code : code & ~5'd1;
              state <= DONE;
              tuned <= 1'b1;
            end else begin
              code      <= (cmp ? code : code & ~(5'd1 << bit_index)) | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end
        end
        default: begin
          reset <= 1'b1;
        end
      endcase
    end
  end

endmodule
