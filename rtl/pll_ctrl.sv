`timescale 1ps/1ps

// Control logic of the PLL, clocked by REF, with a cycle count on CK_i.
// This version has no sequencer or band search yet and drives the band, pump
// current and divider codes from its parameters. DIV_RSTN rises on the third
// REF edge after rst_n rises, and both detectors are enabled on the falling REF
// edge one and a half cycles later. FD_EN is low while LOCKED is high.
module pll_ctrl #(
  parameter logic [3:0] BAND_PRESET = 4'd8,
  parameter logic [4:0] ICP_PRESET  = 5'd16,
  parameter logic [1:0] MSEL_PRESET = 2'd3
) (
  input  logic       clk_ref,
  input  logic       ck_i,
  input  logic       rst_n,
  input  logic       si,
  input  logic       sq,
  output logic [3:0] band,
  output logic [4:0] icp,
  output logic [1:0] msel,
  output logic       ring_en,
  output logic       div_rstn,
  output logic       pd_en,
  output logic       fd_en,
  output logic       preset,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  logic [1:0] reset_pipe;
  logic       reset_n;
  logic [1:0] quadrant_meta;
  logic [1:0] quadrant_sync;
  logic       sq_sync;
  logic       released;
  logic       fd_armed;
  logic [3:0] band_last;
  logic [1:0] msel_last;
  logic       lock_clear;
  logic [5:0] cycles;

  // Reset synchronizer
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      reset_pipe <= 2'b00;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // SI and SQ re-sampled
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      quadrant_meta <= 2'b00;
      quadrant_sync <= 2'b00;
    end else begin
      quadrant_meta <= {si, sq};
      quadrant_sync <= quadrant_meta;
    end

  assign sq_sync = quadrant_sync[0];

  // Preset codes
  // The codes are plain constants here. A flop that only loads its reset
  // value is folded to X by Yosys, which would leave these outputs undriven.
  assign band    = BAND_PRESET;
  assign icp     = ICP_PRESET;
  assign msel    = MSEL_PRESET;
  assign ring_en = 1'b1;

  // The filter preset belongs to the band search, which is not here yet, so
  // the whole-loop bench sets VCTRL itself and PRESET stays low.
  assign preset  = 1'b0;

  // Start-up
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      div_rstn <= 1'b0;
      released <= 1'b0;
    end else begin
      div_rstn <= 1'b1;
      released <= div_rstn;
    end

  // The detectors are enabled on a falling REF edge, between the CK_q edge that
  // ends a window and the next REF edge, so the first window has both its UP and
  // its DN half. Enabled on a rising edge, the first window is DN alone.
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      pd_en    <= 1'b0;
      fd_armed <= 1'b0;
    end else begin
      pd_en    <= released;
      fd_armed <= released;
    end

  assign fd_en    = fd_armed && !locked;
  assign cal_fail = 1'b0;

  // Lock clear on standby or code change
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      band_last <= BAND_PRESET;
      msel_last <= MSEL_PRESET;
    end else begin
      band_last <= band;
      msel_last <= msel;
    end

  assign lock_clear = !div_rstn || !ring_en || band != band_last || msel != msel_last;

  pll_count count_unit (
    .clk_ref (clk_ref),
    .ck_i    (ck_i),
    .rst_n   (reset_n),
    .count   (),
    .cycles  (cycles)
  );

  pll_lockdet lock_unit (
    .clk_ref (clk_ref),
    .rst_n   (reset_n),
    .clear   (lock_clear),
    .sq      (sq_sync),
    .cycles  (cycles),
    .locked  (locked),
    .lol     (lol)
  );

endmodule
