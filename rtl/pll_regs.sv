`timescale 1ps/1ps

// Register block on REF with refused-write flagging
module pll_regs (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [3:0]  band,
  input  logic [4:0]  icp,
  output logic [1:0]  nsel,
  output logic [3:0]  band_value,
  output logic [4:0]  trim_value,
  output logic        band_override,
  output logic        trim_override,
  output logic        start_preset,
  output logic        standby
);

  localparam logic [2:0] CONFIG = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] CODES  = 3'd2;
  localparam logic [2:0] CLEAR  = 3'd3;

  logic [14:0] config_bits;
  logic        refused;
  logic        accept_config;
  logic        accept_clear;

  assign accept_config = reg_addr == CONFIG && !reg_wdata[15];
  assign accept_clear  = reg_addr == CLEAR && reg_wdata == 16'h0001;

  // Writes
  // These flops take the raw rst_n so that a write on the first REF edge after
  // its release is kept. A write strobe must stay low over the release edge.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      config_bits <= 15'd3;
      refused     <= 1'b0;
    end else if (reg_we) begin
      if (accept_config)
        config_bits <= reg_wdata[14:0];
      if (accept_clear)
        refused <= 1'b0;
      else if (!accept_config)
        refused <= 1'b1;
    end

  assign nsel          = config_bits[1:0];
  assign band_value    = config_bits[5:2];
  assign trim_value    = config_bits[10:6];
  assign band_override = config_bits[11];
  assign trim_override = config_bits[12];
  assign start_preset  = config_bits[13];
  assign standby       = config_bits[14];

  // Reads
  always_comb
    case (reg_addr)
      CONFIG:  reg_rdata = {1'b0, config_bits};
      STATUS:  reg_rdata = {8'h00, refused, cal_fail, lol, locked, state};
      CODES:   reg_rdata = {5'd0, nsel, icp, band};
      default: reg_rdata = 16'h0000;
    endcase

endmodule
