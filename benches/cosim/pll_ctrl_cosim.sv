`timescale 1ps/1ps

// d_cosim wrapper of pll_ctrl with one input and one output vector
// The Icarus shim maps the first node of an XSPICE vector to the most
// significant bit, so din[4] is the first input node and dout[18] the first
// output node of the A-instance.
module pll_ctrl_cosim #(
  parameter logic [3:0] BAND_PRESET = 4'd8,
  parameter logic [4:0] ICP_PRESET  = 5'd16,
  parameter logic [1:0] MSEL_PRESET = 2'd3
) (
  input  logic [4:0]  din,
  output logic [18:0] dout
);

  pll_ctrl #(
    .BAND_PRESET (BAND_PRESET),
    .ICP_PRESET  (ICP_PRESET),
    .MSEL_PRESET (MSEL_PRESET)
  ) logic_unit (
    .clk_ref  (din[4]),
    .ck_i     (din[3]),
    .rst_n    (din[2]),
    .si       (din[1]),
    .sq       (din[0]),
    .band     (dout[18:15]),
    .icp      (dout[14:10]),
    .msel     (dout[9:8]),
    .ring_en  (dout[7]),
    .div_rstn (dout[6]),
    .pd_en    (dout[5]),
    .fd_en    (dout[4]),
    .preset   (dout[3]),
    .locked   (dout[2]),
    .lol      (dout[1]),
    .cal_fail (dout[0])
  );

endmodule
