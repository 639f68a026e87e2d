`timescale 1ps/1ps

// Lock and loss-of-lock detection on REF.
// A reference cycle is good when the re-sampled SQ is low and exactly one
// divided cycle came in that period. LOCKED sets after 64 good cycles in a
// row, and two failing cycles in a row while locked clear it and set LOL,
// which stays set until LOCKED sets again. CLEAR drops LOCKED and the run
// count without setting LOL.
module pll_lockdet (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sq,
  input  logic [5:0] cycles,
  output logic       locked,
  output logic       lol
);

  localparam logic [5:0] LAST_GOOD = 6'd63;

  logic [5:0] run;
  logic       missed;
  logic       good;

  assign good = !sq && cycles == 6'd1;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      run    <= '0;
      missed <= 1'b0;
      locked <= 1'b0;
      lol    <= 1'b0;
    end else if (clear) begin
      run    <= '0;
      missed <= 1'b0;
      locked <= 1'b0;
    end else if (good) begin
      missed <= 1'b0;
      if (run == LAST_GOOD) begin
        locked <= 1'b1;
        lol    <= 1'b0;
      end else begin
        run <= run + 6'd1;
      end
    end else begin
      run    <= '0;
      missed <= 1'b1;
      if (missed && locked) begin
        locked <= 1'b0;
        lol    <= 1'b1;
      end
    end

endmodule
