`timescale 1ps/1ps

// d_cosim wrapper of pll_ctrl with one input and one output vector.
// The Icarus shim maps the first node of an XSPICE vector to the most
// significant bit, so din[4] is the first input node and dout[18] the first
// output node of the A-instance. On the first rising REF edge after rst_n
// rises, the wrapper writes CONFIG with start from preset, the band override
// BAND, nsel NSEL, and the trim override TRIM unless TRIM is negative.
module pll_ctrl_cosim #(
  parameter int NSEL = 3,
  parameter int BAND = 8,
  parameter int TRIM = -1
) (
  input  logic [4:0]  din,
  output logic [18:0] dout
);

  localparam logic        TRIM_OVERRIDE = TRIM >= 0;
  localparam logic [4:0]  TRIM_VALUE    = TRIM_OVERRIDE ? TRIM[4:0] : 5'd0;
  localparam logic [15:0] CONFIG_VALUE  = {2'b00, 1'b1, TRIM_OVERRIDE, 1'b1, TRIM_VALUE,
                                           BAND[3:0], NSEL[1:0]};

  logic written;

  // One CONFIG write
  always_ff @(posedge din[4] or negedge din[2])
    if (!din[2])
      written <= 1'b0;
    else
      written <= 1'b1;

  pll_ctrl logic_unit (
    .clk_ref   (din[4]),
    .ck_i      (din[3]),
    .rst_n     (din[2]),
    .si        (din[1]),
    .sq        (din[0]),
    .reg_we    (!written),
    .reg_addr  (3'd0),
    .reg_wdata (CONFIG_VALUE),
    // The deck has no use for register reads.
    /* verilator lint_off PINCONNECTEMPTY */
    .reg_rdata (),
    /* verilator lint_on PINCONNECTEMPTY */
    .band      (dout[18:15]),
    .icp       (dout[14:10]),
    .msel      (dout[9:8]),
    .ring_en   (dout[7]),
    .div_rstn  (dout[6]),
    .pd_en     (dout[5]),
    .fd_en     (dout[4]),
    .preset    (dout[3]),
    .locked    (dout[2]),
    .lol       (dout[1]),
    .cal_fail  (dout[0])
  );

endmodule
