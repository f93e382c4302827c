`timescale 1ns / 1ps

module sar_ctrl #(
  parameter int VOTES = 9
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       samp_top,
  output logic       samp_bot,
  output logic [9:0] code,
  output logic [7:0] trim,
  output logic       cal,
  output logic [9:0] dout,
  output logic       eoc,
  output logic       cal_done
);

  typedef enum logic [1:0] {WAIT, TRIM, CONVERT} state_t;

  localparam logic [3:0] LAST_WAIT = 4'd1;
  localparam logic [3:0] LAST_VOTE = 4'(VOTES);
  localparam logic [3:0] MAJORITY  = 4'(VOTES / 2 + 1);

  state_t      state;
  logic [3:0]  cycle;
  logic [2:0]  trim_bit;
  logic [3:0]  votes;
  logic [3:0]  bit_index;

  // majority over the votes already counted plus the one at this edge
  logic [3:0] votes_now;
  logic       keep_trim;
  assign votes_now = votes + {3'b0, cmp};
  assign keep_trim = votes_now >= MAJORITY;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT;
      cycle     <= '0;
      trim_bit  <= 3'd7;
      votes     <= '0;
      bit_index <= 4'd9;
      samp_top  <= 1'b0;
      samp_bot  <= 1'b0;
      code      <= 10'b10_0000_0000;
      trim      <= 8'b1000_0000;
      cal       <= 1'b1;
      dout      <= '0;
      eoc       <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      eoc <= 1'b0;

      case (state)
        WAIT: begin
          cycle <= cycle + 1'b1;
          if (cycle == LAST_WAIT) begin
            state    <= TRIM;
            cycle    <= '0;
            samp_top <= 1'b1;
          end
        end

        // one sampling cycle, then VOTES comparisons with the switches open
        TRIM: begin
          cycle    <= cycle + 1'b1;
          samp_top <= 1'b0;
          if (cycle != 0)
            votes <= votes_now;

          if (cycle == LAST_VOTE) begin
            cycle    <= '0;
            votes    <= '0;
            samp_top <= 1'b1;
            trim[trim_bit] <= keep_trim;
            if (trim_bit != 0) begin
              trim[trim_bit - 1'b1] <= 1'b1;
              trim_bit <= trim_bit - 1'b1;
            end else begin
              state    <= CONVERT;
              cal      <= 1'b0;
              cal_done <= 1'b1;
              samp_bot <= 1'b1;
            end
          end
        end

        // cycle 0 samples, cycles 1 to 10 decide bits 9 to 0
        CONVERT: begin
          if (samp_top) begin
            samp_top  <= 1'b0;
            samp_bot  <= 1'b0;
            bit_index <= 4'd9;
          end else if (bit_index != 0) begin
            code[bit_index]        <= cmp;
            code[bit_index - 1'b1] <= 1'b1;
            bit_index              <= bit_index - 1'b1;
          end else begin
            dout      <= {code[9:1], cmp};
            eoc       <= 1'b1;
            code      <= 10'b10_0000_0000;
            samp_top  <= 1'b1;
            samp_bot  <= 1'b1;
          end
        end

        default: state <= WAIT;
      endcase
    end
  end

endmodule
