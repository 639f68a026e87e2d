`timescale 1ps/1ps

// Control logic of the PLL, clocked by REF, with a cycle count on CK_i.
// pll_seq runs the start-up, lock and standby sequence, pll_bandsearch picks the band
// from the count, pll_trim gives the pump code for the band and N, and
// pll_lockdet sets LOCKED and LOL. The register block takes writes from the
// first REF edge after rst_n rises; the rest waits two more edges for the
// reset synchroniser.
module pll_ctrl (
  input  logic        clk_ref,
  input  logic        ck_i,
  input  logic        rst_n,
  input  logic        si,
  input  logic        sq,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0]  band,
  output logic [4:0]  icp,
  output logic [1:0]  msel,
  output logic        ring_en,
  output logic        div_rstn,
  output logic        pd_en,
  output logic        fd_en,
  output logic        preset,
  output logic        locked,
  output logic        lol,
  output logic        cal_fail
);

  localparam logic [3:0] ACQUIRE    = 4'd4;

  logic [1:0] reset_pipe;
  logic       reset_n;
  logic [1:0] quadrant_meta;
  logic [1:0] quadrant_sync;
  logic [1:0] quadrant_last;
  logic       slip;
  logic       quiet;
  logic [2:0] fd_pipe;
  logic       fd_slip;
  logic       slip_seen;
  logic       slip_slow;
  logic       reversal;
  logic [5:0] cycles;

  logic [1:0] nsel;
  logic [3:0] band_value;
  logic [4:0] trim_value;
  logic       band_override;
  logic       trim_override;
  logic       start_preset;
  logic       standby;
  logic [1:0] nsel_last;
  logic [3:0] band_value_last;
  logic       band_override_last;
  logic       restart;

  logic [3:0] state;
  logic       search_run;
  logic       search_done;
  logic [3:0] search_band;
  logic       fd_armed;
  logic [3:0] band_last;
  logic [1:0] msel_last;
  logic       lock_clear;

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
      quadrant_last <= 2'b00;
    end else begin
      quadrant_meta <= {si, sq};
      quadrant_sync <= quadrant_meta;
      quadrant_last <= quadrant_sync;
    end

  // Slip and quiet cycles
  // A slip is SI changing while SQ stays high, the boundary opposite the lock
  // point. A quiet cycle has no slip and exactly one divided cycle.
  assign slip  = quadrant_sync[0] && quadrant_last[0] && quadrant_sync[1] != quadrant_last[1];
  assign quiet = !slip && cycles == 6'd1;

  // Slip direction in acquire
  // SI rising across that boundary means a slow ring and SI falling a fast one.
  // When a slip reverses the one before it, one FD step has carried the ring
  // across the target, so acquire hands over to the phase loop instead of
  // hunting on the slip edge until its time-out. A slip reaches us two REF
  // cycles after its sample, so only slips sampled while FD_EN was high count;
  // one left over from the last search trial would read as a reversal.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      fd_pipe <= 3'b000;
    else
      fd_pipe <= {fd_pipe[1:0], fd_en};

  assign fd_slip = slip && fd_pipe[2];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      slip_seen <= 1'b0;
      slip_slow <= 1'b0;
    end else if (state != ACQUIRE) begin
      slip_seen <= 1'b0;
    end else if (fd_slip) begin
      slip_seen <= 1'b1;
      slip_slow <= quadrant_sync[1];
    end

  assign reversal = fd_slip && slip_seen && quadrant_sync[1] != slip_slow;

  pll_regs register_unit (
    .clk_ref       (clk_ref),
    .rst_n         (rst_n),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .state         (state),
    .locked        (locked),
    .lol           (lol),
    .cal_fail      (cal_fail),
    .band          (band),
    .icp           (icp),
    .nsel          (nsel),
    .band_value    (band_value),
    .trim_value    (trim_value),
    .band_override (band_override),
    .trim_override (trim_override),
    .start_preset  (start_preset),
    .standby       (standby)
  );

  assign msel = nsel;

  // Restart on a change of N or of the band override
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      nsel_last          <= 2'd3;
      band_value_last    <= 4'd0;
      band_override_last <= 1'b0;
    end else begin
      nsel_last          <= nsel;
      band_value_last    <= band_value;
      band_override_last <= band_override;
    end

  assign restart = nsel != nsel_last || band_override != band_override_last
                   || (band_override && band_value != band_value_last);

  pll_seq sequencer (
    .clk_ref       (clk_ref),
    .rst_n         (reset_n),
    .start_preset  (start_preset),
    .restart       (restart),
    .band_override (band_override),
    .search_done   (search_done),
    .end_band      (band == 4'd0 || band == 4'd15),
    .quiet         (quiet),
    .reversal      (reversal),
    .locked        (locked),
    .standby       (standby),
    .state         (state),
    .search_run    (search_run),
    .ring_en       (ring_en),
    .div_rstn      (div_rstn),
    .preset        (preset),
    .pd_en         (pd_en),
    .fd_armed      (fd_armed),
    .cal_fail      (cal_fail)
  );

  assign fd_en = fd_armed && !locked;

  pll_bandsearch search_unit (
    .clk_ref (clk_ref),
    .rst_n   (reset_n),
    .run     (search_run),
    .cycles  (cycles),
    .band    (search_band),
    .done    (search_done)
  );

  // Band in use
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      band <= 4'd8;
    else
      band <= band_override ? band_value : search_band;

  pll_trim trim_unit (
    .clk_ref       (clk_ref),
    .rst_n         (reset_n),
    .band_code     (band),
    .nsel_code     (nsel),
    .trim_override (trim_override),
    .trim_value    (trim_value),
    .icp           (icp)
  );

  // Lock clear
  // The count is keyed on the enables and the codes, never on the state, so
  // every state that runs the detector (phase lock, locked, relock) can lock.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      band_last <= 4'd8;
      msel_last <= 2'd3;
    end else begin
      band_last <= band;
      msel_last <= msel;
    end

  assign lock_clear = !pd_en || !div_rstn || !ring_en || band != band_last || msel != msel_last;

  // The running count is not used; the search and lock detect take the
  // per-cycle difference.
  /* verilator lint_off PINCONNECTEMPTY */
  pll_count count_unit (
    .clk_ref (clk_ref),
    .ck_i    (ck_i),
    .rst_n   (reset_n),
    .count   (),
    .cycles  (cycles)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  pll_lockdet lock_unit (
    .clk_ref (clk_ref),
    .rst_n   (reset_n),
    .clear   (lock_clear),
    .sq      (quadrant_sync[0]),
    .cycles  (cycles),
    .locked  (locked),
    .lol     (lol)
  );

endmodule
