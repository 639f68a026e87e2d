`timescale 1ps/1ps

// Binary band search on the count of divided cycles over 64 REF cycles.
// Each trial band runs SETTLE cycles for the count pipeline, then sums the
// per-cycle counts over 64 cycles; a sum below the target of 64 keeps the
// trial bit, since a higher band is faster. The last kept and last refused
// trials bracket the target, and the search ends on whichever of the two has
// the count nearer to 64. When no bit is kept, band 0 is measured in a fifth
// step so that it can be compared with band 1.
module pll_bandsearch (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       run,
  input  logic [5:0] cycles,
  output logic [3:0] band,
  output logic       done
);

  localparam logic [3:0]  BAND_RESET = 4'd8;
  localparam logic [11:0] TARGET     = 12'd64;

  // The cycles input at an edge covers the REF period that ended three edges
  // earlier, and the band output register of pll_ctrl adds one, so four cycles
  // after a trial starts the count is clean. One more gives the band bank and
  // the dividers a full period to settle.
  localparam logic [6:0] SETTLE = 7'd5;
  localparam logic [6:0] LAST   = SETTLE + 7'd63;

  logic        active;
  logic        extra;
  logic [3:0]  bit_mask;
  logic [3:0]  result;
  logic [6:0]  step_cycle;
  logic [11:0] sum;
  logic [11:0] total;
  logic        slow;
  logic [11:0] below_count;
  logic [11:0] above_count;
  logic        below_valid;
  logic [3:0]  kept;

  assign total = sum + {6'd0, cycles};
  assign slow  = total < TARGET;
  assign kept  = slow ? band : result;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      active      <= 1'b0;
      extra       <= 1'b0;
      done        <= 1'b0;
      band        <= BAND_RESET;
      bit_mask    <= 4'b1000;
      result      <= 4'd0;
      step_cycle  <= '0;
      sum         <= '0;
      below_count <= '0;
      above_count <= '0;
      below_valid <= 1'b0;
    end else if (!run) begin
      active <= 1'b0;
      done   <= 1'b0;
    end else if (!active) begin
      active      <= 1'b1;
      extra       <= 1'b0;
      done        <= 1'b0;
      band        <= BAND_RESET;
      bit_mask    <= 4'b1000;
      result      <= 4'd0;
      step_cycle  <= '0;
      sum         <= '0;
      below_valid <= 1'b0;
    end else if (!done) begin
      step_cycle <= step_cycle + 7'd1;
      if (step_cycle > SETTLE - 7'd1 && step_cycle < LAST)
        sum <= total;

      // End of a trial
      if (step_cycle == LAST) begin
        step_cycle <= '0;
        sum        <= '0;
        if (slow) begin
          below_count <= total;
          below_valid <= 1'b1;
        end else begin
          above_count <= total;
        end

        if (extra) begin
          done <= 1'b1;
          band <= slow && above_count - TARGET <= TARGET - total ? 4'd1 : 4'd0;
        end else if (bit_mask != 4'b0001) begin
          result   <= kept;
          band     <= kept | (bit_mask >> 1);
          bit_mask <= bit_mask >> 1;
        end else if (!slow && !below_valid) begin
          // No bit kept: band 1 was refused, measure band 0 as well
          extra <= 1'b1;
          band  <= 4'd0;
        end else begin
          done <= 1'b1;
          if (slow && kept == 4'd15)
            band <= 4'd15;
          else if (slow)
            band <= above_count - TARGET <= TARGET - total ? kept + 4'd1 : kept;
          else
            band <= TARGET - below_count < total - TARGET ? result : band;
        end
      end
    end

endmodule
