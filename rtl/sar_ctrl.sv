`timescale 1ns / 1ps

module sar_ctrl #(
  parameter int VOTES = 9,
  parameter int HOLD = 23
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       cal_req,
  output logic       samp_top,
  output logic       samp_bot,
  output logic [9:0] code,
  output logic [7:0] trim,
  output logic       cal,
  output logic [9:0] dout,
  output logic       eoc,
  output logic       cal_done,
  output logic       cal_slot,
  output logic       busy
);

  typedef enum logic [2:0] {WAIT, TRIM, CONVERT, TRACK, PAD} state_t;

  localparam logic [3:0] LAST_WAIT = 4'd1;
  localparam logic [3:0] LAST_VOTE = 4'(VOTES);
  localparam logic [3:0] MAJORITY  = 4'(VOTES / 2 + 1);
  localparam logic [3:0] LAST_SLOT_CYCLE = 4'd10;
  localparam logic [4:0] HELD_FOR_SEARCH = 5'(HOLD);

  state_t      state;
  logic [3:0]  cycle;
  logic [2:0]  trim_bit;
  logic [3:0]  votes;
  logic [3:0]  bit_index;
  logic [3:0]  slot_cycle;
  logic        upper;
  logic        raised;
  logic        request;
  logic [4:0]  held;
  logic        track_pending;
  logic        search_pending;

  // majority over the votes already counted plus the one at this edge
  logic [3:0] votes_now;
  logic       keep_trim;
  assign votes_now = votes + {3'b0, cmp};
  assign keep_trim = votes_now >= MAJORITY;

  // requests
  logic accepting, rise, search_due, track_now, search_now, boundary;
  assign accepting  = cal_done && (state == CONVERT || state == TRACK);
  assign rise       = cal_req && !request;
  assign search_due = cal_req && held == HELD_FOR_SEARCH - 1'b1;
  assign track_now  = track_pending || (rise && accepting);
  assign search_now = search_pending || search_due;
  assign boundary   = cal_done && slot_cycle == LAST_SLOT_CYCLE
                      && (state == CONVERT || state == TRACK || state == PAD);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= WAIT;
      cycle          <= '0;
      trim_bit       <= 3'd7;
      votes          <= '0;
      bit_index      <= 4'd9;
      slot_cycle     <= '0;
      upper          <= 1'b1;
      raised         <= 1'b0;
      request        <= 1'b0;
      held           <= '0;
      track_pending  <= 1'b0;
      search_pending <= 1'b0;
      samp_top       <= 1'b0;
      samp_bot       <= 1'b0;
      code           <= 10'b10_0000_0000;
      trim           <= 8'b1000_0000;
      cal            <= 1'b1;
      dout           <= '0;
      eoc            <= 1'b0;
      cal_done       <= 1'b0;
      cal_slot       <= 1'b0;
      busy           <= 1'b1;
    end else begin
      eoc      <= 1'b0;
      cal_slot <= 1'b0;
      request  <= cal_req;

      // only a request that rises while converting or tracking is counted
      if (!cal_req)
        held <= '0;
      else if (rise)
        held <= {4'b0, accepting};
      else if (held != 0 && held != HELD_FOR_SEARCH)
        held <= held + 1'b1;
      if (rise && accepting)
        track_pending <= 1'b1;
      if (search_due)
        search_pending <= 1'b1;

      if (cal_done)
        slot_cycle <= slot_cycle == LAST_SLOT_CYCLE ? '0 : slot_cycle + 1'b1;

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
          if (cal_done && slot_cycle == LAST_SLOT_CYCLE)
            cal_slot <= 1'b1;

          if (cycle == LAST_VOTE) begin
            cycle    <= '0;
            votes    <= '0;
            samp_top <= 1'b1;
            trim[trim_bit] <= keep_trim;
            if (trim_bit != 0) begin
              trim[trim_bit - 1'b1] <= 1'b1;
              trim_bit <= trim_bit - 1'b1;
            end else if (cal_done) begin
              state    <= PAD;
              cal      <= 1'b0;
              samp_top <= 1'b0;
            end else begin
              state    <= CONVERT;
              cal      <= 1'b0;
              cal_done <= 1'b1;
              samp_bot <= 1'b1;
              busy     <= 1'b0;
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
            dout <= {code[9:1], cmp};
          end
        end

        // the tested code is kept on a majority, else the code below it; the last cycle
        // settles the trim DAC with the half-step cell off
        TRACK: begin
          samp_top <= 1'b0;
          if (slot_cycle != 0 && slot_cycle <= LAST_VOTE)
            votes <= votes_now;
          if (slot_cycle == LAST_VOTE) begin
            votes <= '0;
            cal   <= 1'b0;
            if (!keep_trim && trim != 0)
              trim <= trim - 1'b1;

            // a side that moved the code is tested again, so a steady drift is followed at a
            // step a request; a code that held turns to the other side
            if (upper)
              upper <= keep_trim && raised;
            else
              upper <= keep_trim || trim == 0;
          end
        end

        PAD: ;

        default: state <= WAIT;
      endcase

      // next slot: a search, a tracking step or a conversion
      if (boundary) begin
        eoc      <= state == CONVERT;
        cal_slot <= state != CONVERT;
        code     <= 10'b10_0000_0000;
        samp_top <= 1'b1;
        samp_bot <= 1'b0;
        busy     <= 1'b1;
        cal      <= 1'b1;
        if (search_now) begin
          state          <= TRIM;
          cycle          <= '0;
          trim_bit       <= 3'd7;
          trim           <= 8'b1000_0000;
          track_pending  <= 1'b0;
          search_pending <= 1'b0;
        end else if (track_now) begin
          // the half-step cell moves the threshold half a code down, so the band's upper
          // edge is tested one code up and its lower edge at the code itself
          state         <= TRACK;
          track_pending <= 1'b0;
          raised        <= upper && trim != 8'hff;
          if (upper && trim != 8'hff)
            trim <= trim + 1'b1;
        end else begin
          state    <= CONVERT;
          samp_bot <= 1'b1;
          busy     <= 1'b0;
          cal      <= 1'b0;
        end
      end
    end
  end

endmodule
