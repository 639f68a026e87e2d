`timescale 1ps/1ps

// Pump trim code in use, from the trim table or the override
module pll_trim (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [3:0] band_code,
  input  logic [1:0] nsel_code,
  input  logic       trim_override,
  input  logic [4:0] trim_value,
  output logic [4:0] icp
);

  // The generated table names its arguments band and nsel, which Verilator
  // reports as hiding the nets of the same names in pll_ctrl.
  /* verilator lint_off VARHIDDEN */
  `include "pll_trim_table.svh"
  /* verilator lint_on VARHIDDEN */

  localparam logic [3:0] BAND_RESET = 4'd8;
  localparam logic [1:0] NSEL_RESET = 2'd3;

  // The code is registered so that the pump trim lines never see the table's
  // decode glitches when the band or N change.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      icp <= trim_table(BAND_RESET, NSEL_RESET);
    else
      icp <= trim_override ? trim_value : trim_table(band_code, nsel_code);

endmodule
